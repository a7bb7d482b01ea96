set folder [file dirname [info script]]
set schematic [file join $folder strongarm.spice]

# PRIMITIVES
set primitives {
    sa_pair    {diffpair  {device nfet_01v8 w 2.0 l 0.5 units 2 fingers 2 pattern cc dummies 1 ring none}}
    sa_ncross  {crosspair {device nfet_01v8 w 1.0 l 0.15 units 2 fingers 2 pattern ABBA dummies 1 ring none}}
    sa_pcross  {crosspair {device pfet_01v8 w 1.0 l 0.15 units 2 fingers 2 pattern ABBA dummies 1 ring none}}
    sa_tail    {mirror    {device nfet_01v8 w {0.5 3.9} l 0.5 units {1 4} fingers 2 pattern ABBA dummies 1 ring none}}
    sa_switch  {switch    {wn 0.84 wp 0.42 l 0.15 dummies 1 ring none}}
    sa_latch   {switch    {wn 0.42 wp 0.42 l 0.15 dummies 1 ring none}}
}
dict for {cell spec} $primitives {
    lassign $spec primitive params
    stenmag::primitive $primitive $cell $params [list $schematic $cell]
}

# BLOCK
set rows {
    {{tail sa_tail}}
    {{pair sa_pair} {switch sa_switch}}
    {{ncross sa_ncross} {pcross sa_pcross}}
    {{latch sa_latch}}
}
set nets {
    INP    {{pair INP}}
    INN    {{pair INN}}
    P      {{pair P} {ncross P} {switch P}}
    Q      {{pair Q} {ncross Q} {switch Q}}
    S      {{pair S} {switch S}}
    T      {{tail T} {switch T}}
    BIAS   {{tail BIAS} {switch BIAS}}
    XN     {{ncross XN} {pcross XN} {switch XN} {latch XN}}
    XP     {{ncross XP} {pcross XP} {switch XP} {latch XP}}
    EVAL   {{switch EVAL}}
    PD     {{switch PD}}
    OUT    {{latch OUT}}
    VDD    {{pcross VDD} {switch VDD} {latch VDD}}
    VSS    {{pair VSS} {ncross VSS} {tail VSS} {switch VSS} {latch VSS}}
}
set ports {
    {INP input signal} {INN input signal} {EVAL input signal} {PD input signal} {OUT output signal}
    {VDD inout power} {VSS inout ground}
}
stenmag::block strongarm $rows $nets $ports
