set folder [file dirname [info script]]
set schematic [file join $folder cim_row.spice]
if {![info exists variant]} {
    set variant plain
}
set cellname [expr {$variant eq "mirror" ? "cim_row_mirror" : "cim_row"}]
set who $cellname
set px [stenmag::pitch x]
set py [stenmag::pitch y]

# The row is 20 columns by 19 tracks. The latch leaf takes columns 0 to 9 and the driver rows start at
# column 11, which puts BP's diffusion on column 13 and BPR's on column 15, under the pads of the units
# above. VSS runs on track 0 and VDD on track 19, each shared with the neighbouring row.
set columns 20
set tracks 19
set driver_column 11
set n_track 2
set p_track 10

# DRIVER ROWS
# Both rows come from the switch primitive with its end dummies. The latch leaf carries the row's taps,
# so the rows' own tap and the free step after it are left out.
set netlist [stenmag::read_subckt $schematic cim_drive]
set fingers [dict create nfet_01v8 {} pfet_01v8 {}]
foreach device [dict get $netlist devices] {
    set type [string map [list [stenmag::kit model_prefix] {}] [dict get $device model]]
    lassign [dict get $device nets] drain gate source body
    dict lappend fingers $type [list [dict get $device name] $drain $gate $source $body]
}
set bands {}
foreach type {nfet_01v8 pfet_01v8} w {0.42 0.84} invert {1 0} track [list $n_track $p_track] {
    set band [stenmag::switch_band $type $w 0.15 1 [dict get $fingers $type] $who $invert]
    set items [lrange [dict get $band items] 2 end]
    lassign [stenmag::band_contacts $items [expr {$driver_column * $px}]] placed contacts
    lappend bands [list $type $placed $contacts [expr {$track * $py}]]
}

# Each contact the routing below uses, as column, side and net, must be where the rows put it.
set expected {
    nfet_01v8 {11 below VSS 11 above VSS 12 above IN 12 below W 13 below BP 13 above WB 14 above VSS 14 below THB
               15 below BPR 15 above TH 16 above EN 16 below VSS 17 below VSS}
    pfet_01v8 {11 above VDD 11 below VDD 12 below IN 12 above WB 13 above BP 13 below W 14 below VSS 14 above TH
               15 above BPR 15 below THB 16 below EN 16 above VDD 17 above VDD}
}
foreach band $bands {
    lassign $band type placed contacts
    set found [dict create]
    foreach contact $contacts {
        dict set found [expr {[dict get $contact x] / $px}],[dict get $contact side] [dict get $contact net]
    }
    foreach {column side net} [dict get $expected $type] {
        if {![dict exists $found $column,$side] || [dict get $found $column,$side] ne $net} {
            error "$who: the $type row has no $net contact $side column $column"
        }
    }
}

# ROUTING
# Contacts as column, track, net and the y in the leaf's li1 that the wire to the track starts from.
# The li1 pieces of the n row reach 136 to 352 below and 260 to 476 above, the gate pieces 136 to 226
# and 386 to 476; those of the p row 680 to 846 and 990 to 1156, the gate pieces 680 to 770 and 1066 to 1156.
set mcons {
    {11 0 VSS 200} {16 0 VSS 180} {17 0 VSS 200} {4 0 VSS 0}
    {11 19 VDD 1100} {16 19 VDD 1110} {17 19 VDD 1100} {4 19 VDD 1292}
    {14 5 VSS 400} {17 5 VSS 200}
    {12 5 IN 340}
    {12 2 W 180} {13 11 W 720} {3 11 W 748}
    {13 8 WB 430} {12 16 WB 1110} {5 8 WB 544}
    {13 2 BP 200} {13 16 BP 1100}
    {15 2 BPR 200} {15 16 BPR 1100}
    {14 2 THB 180} {15 11 THB 720}
    {15 9 TH 430} {14 18 TH 1110}
    {16 7 EN 476}
    {2 3 WWL 204} {6 3 WWL 204} {2 7 WBL 476} {6 6 WBLB 408}
}
# Columns where the n and p rows share a net between them, joined straight on li1
set bridges {12 14 16}
# Column 11 holds only the end dummies' body contacts, the gate above or below the diffusion and the
# outer diffusion on the other side, so li1 joins each pair down the column: VSS in the n row and VDD
# in the p row.
set bodies {{11 136 476} {11 680 1156}}
# Met1 runs as track, first and last column; met2 runs as column, first and last track, which end in vias
set met1 {
    {0 0 20} {19 0 20}
    {5 14 17} {7 16 17}
    {5 10 12}
    {8 5 13} {16 11 12}
    {11 3 13} {11 14 15}
    {9 7 15} {18 7 14}
    {16 0 10}
    {3 0 6}
}
set met2 {
    {10 5 16}
    {11 8 16}
    {12 2 11}
    {13 2 16}
    {15 2 16}
    {5 2 13}
}
set via1 {
    {10 5} {10 16}
    {11 8} {11 16}
    {12 2} {12 11}
    {13 2} {13 16} {5 13}
    {15 2} {15 16}
    {14 2} {14 11}
    {7 9} {7 18}
    {17 7}
    {2 7} {6 6}
}
# The plain row sits under a TOP unit on the left, whose pad is on column 5, and a REF unit on the right,
# whose pad is on column 15, the BPR strap's. The mirrored row sits under REF on the left and TOP on the
# right, whose pad the array puts on column 13, the BP strap's. The plate that meets no pad of its own
# crosses to column 5 on track 13.
if {$variant eq "mirror"} {
    lappend met1 {13 5 15}
    lappend via1 {15 13}
    set pads {BP 13 BPR 5}
} else {
    lappend met1 {13 5 13}
    lappend via1 {13 13}
    set pads {BP 5 BPR 15}
}

# Lines that cross the row full height on met2, as column and net
set lines {2 WBL 6 WBLB 17 EN 7 TH 14 THB}

# DRIVER CELL
# The two rows stand in a switch primitive of their own, so that the layout checks judge them as one.
set origin [expr {$driver_column * $px}]
stenmag::fresh_cell ${cellname}_drive
set row 0
foreach band $bands {
    lassign $band type placed contacts y
    incr row
    set index 0
    foreach item $placed {
        incr index
        if {[dict get $item kind] eq "space"} {
            continue
        }
        stenmag::place_cell [dict get $item name] r${row}_${index}_[dict get $item label] [expr {[dict get $item x] - $origin}] $y
        if {[dict get $item flip]} {
            upsidedown
        }
        select clear
    }
}
property stenmag_primitive switch
property stenmag_matched {}
property stenmag_ring none
stenmag::set_bbox [list 0 0 [expr {($columns - $driver_column) * $px}] [expr {$tracks * $py}]]
select clear
stenmag::save_cell ${cellname}_drive

# DRAWING
stenmag::fresh_cell $cellname
stenmag::place_cell latch6t latch 0 0
select clear
stenmag::place_cell ${cellname}_drive drive $origin 0
select clear
set half [expr {[stenmag::db [stenmag::rule mcon size]] / 2}]
foreach column $bridges {
    stenmag::wire li1 [expr {$column * $px}] 400 760
}
foreach piece $bodies {
    lassign $piece column low high
    stenmag::wire li1 [expr {$column * $px}] $low $high
}
foreach contact $mcons {
    lassign $contact column track net anchor
    set x [expr {$column * $px}]
    set y [expr {$track * $py}]
    stenmag::wire li1 $x [expr {min($anchor, $y - $half)}] [expr {max($anchor, $y + $half)}]
    stenmag::via mcon $x $y
}
foreach run $met1 {
    lassign $run track first last
    stenmag::wire met1 [expr {$track * $py}] [expr {$first * $px}] [expr {$last * $px}]
}
set strap_end [expr {[stenmag::db [stenmag::rule via1 size]] / 2 + [stenmag::db [lindex [stenmag::rule via1 enclosure above] 1]]}]
foreach run $met2 {
    lassign $run column first last
    stenmag::wire met2 [expr {$column * $px}] [expr {$first * $py - $strap_end}] [expr {$last * $py + $strap_end}]
}
foreach {column net} $lines {
    stenmag::wire met2 [expr {$column * $px}] 0 [expr {$tracks * $py}]
}
foreach place $via1 {
    lassign $place column track
    stenmag::via via1 [expr {$column * $px}] [expr {$track * $py}]
}
stenmag::paint_box nwell 0 766 [expr {$columns * $px}] [expr {$tracks * $py}]

# PINS
set pins {}
set top [expr {$tracks * $py - [stenmag::half_width met2]}]
set index 0
foreach {name layer x y direction use} [list \
        WWL met1 0 [expr {3 * $py}] input signal \
        WBL met2 [expr {2 * $px}] $top inout signal \
        WBLB met2 [expr {6 * $px}] $top inout signal \
        IN met1 0 [expr {16 * $py}] input signal \
        EN met2 [expr {17 * $px}] $top input signal \
        TH met2 [expr {7 * $px}] $top input signal \
        THB met2 [expr {14 * $px}] $top input signal \
        BP met2 [expr {[dict get $pads BP] * $px}] [expr {2 * $py}] output signal \
        BPR met2 [expr {[dict get $pads BPR] * $px}] [expr {2 * $py}] output signal \
        W met1 [expr {3 * $px}] [expr {11 * $py}] output signal \
        WB met1 [expr {5 * $px}] [expr {8 * $py}] output signal \
        VDD met1 0 [expr {$tracks * $py}] inout power \
        VSS met1 0 0 inout ground] {
    incr index
    stenmag::pin $layer $name $index $x $y $direction $use
    lappend pins [list $name $direction $use [expr {$layer eq "met1" ? "left" : "top"}]]
}

property stenmag_block $cellname
property stenmag_ring none
stenmag::set_bbox [list 0 0 [expr {$columns * $px}] [expr {$tracks * $py}]]
select clear
stenmag::save_cell $cellname
return $pins
