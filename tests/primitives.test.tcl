source [file join [file dirname [info script]] lib.tcl]

proc reference {primitive cell} {
    return [source [file join $::root primitives $primitive $cell.params.tcl]]
}

# PARAMS OF EACH PRIMITIVE
foreach {primitive cell} {mirror mirror cascode cascode crosspair crosspair_n crosspair crosspair_p decap decap dummy dummy switch switch} {
    set params [reference $primitive $cell]
    gives params/${cell}_reference ok {stenmag::check_params $primitive $cell $params; set ok ok}
    set key [lindex [dict keys $params] 0]
    refuses params/${cell}_missing "$primitive $cell: missing key '$key'" {stenmag::check_params $primitive $cell [dict remove $params $key]}
    refuses params/${cell}_unknown "$primitive $cell: unknown key 'colour'*" {stenmag::check_params $primitive $cell [dict merge $params {colour red}]}
}
refuses params/switch_ring "switch s: ring 'p' is not one of none" {stenmag::check_params switch s [dict merge [reference switch switch] {ring p}]}
refuses params/switch_wp "switch s: wp '0' is not a size*" {stenmag::check_params switch s [dict merge [reference switch switch] {wp 0}]}
refuses params/decap_two_counts "decap d: units '4 4' needs one count" {stenmag::check_params decap d [dict merge [reference decap decap] {units {4 4}}]}
refuses params/dummy_fingers "dummy d: unknown key 'fingers'*" {stenmag::check_params dummy d [dict merge [reference dummy dummy] {fingers 2}]}
refuses params/crosspair_p_ring_p "crosspair c: ring p does not tie the body of pfet_01v8" {
    stenmag::check_params crosspair c [dict merge [reference crosspair crosspair_p] {ring p}]
}
gives params/mirror_ratio {1 4} {dict get [stenmag::check_params mirror m [reference mirror mirror]] units}
refuses params/by_name_unknown "nokit m: no such primitive" {stenmag::primitive nokit m {} {}}

# TOPOLOGY, REFUSED BEFORE ANYTHING IS DRAWN
refuses topology/mirror_diode_second "mirror mirror: the first device must be the diode*" {
    stenmag::mirror mirror [dict merge [reference mirror mirror] {units {2 2}}] [file join $cases mirror_no_diode.spice]
}
refuses topology/cascode_unstacked "cascode cascode: the drain of the first device must be the source of the second" {
    stenmag::cascode cascode [dict merge [reference cascode cascode] {units 1}] [file join $cases cascode_unstacked.spice]
}
refuses topology/crosspair_uncrossed "crosspair crosspair: the gate of each device must be the drain of the other" {
    stenmag::crosspair crosspair [dict merge [reference crosspair crosspair_n] {units 1}] [file join $cases crosspair_uncrossed.spice]
}
refuses topology/decap_shorted "decap decap: the gate is on the body net*" {
    stenmag::decap decap [reference decap decap] [file join $cases decap_shorted.spice]
}
refuses topology/switch_width "switch switch: XN1 has w 0.84, the params ask for 0.42" {
    stenmag::switch_row switch [reference switch switch] [file join $cases switch_wrong_width.spice]
}
refuses topology/wrong_name "mirror other: the subcircuit is named mirror" {
    stenmag::mirror other [reference mirror mirror] [file join $root primitives mirror mirror.spice]
}
refuses topology/finger_count "mirror mirror: device OUT has 8 fingers, the params give 4" {
    stenmag::mirror mirror [dict merge [reference mirror mirror] {units {1 2}}] [file join $root primitives mirror mirror.spice]
}

# SHARED DIFFUSION
gives chain/shared {{{VSS IN X XN1} {X EN OUT XN2}}} {
    stenmag::switch_chain {{XN1 X IN VSS} {XN2 OUT EN X}}
}
gives chain/shared_other_order {{{OUT EN X XN2} {X IN VSS XN1}}} {
    stenmag::switch_chain {{XN2 OUT EN X} {XN1 X IN VSS}}
}
gives chain/broken {{{VSS EN ENB XN1}} {{B EN A XN2}}} {
    stenmag::switch_chain {{XN1 ENB EN VSS} {XN2 A EN B}}
}
gives chain/fingers_of_one_device {{{B G A X1} {A G B X2} {B G A X3}}} {
    stenmag::switch_chain {{X1 B G A} {X2 B G A} {X3 B G A}}
}
# The first real finger holds both nets of the dummy before it, and the finger after them decides.
gives chain/next_holds_both {{{VSS VSS INB XD} {INB IN VSS XI} {VSS INB INP XJ}}} {
    stenmag::switch_chain {{XD INB VSS VSS} {XI INB IN VSS} {XJ INP INB VSS}}
}
gives chain/next_holds_both_swapped {{{VSS VSS INB XD} {INB IN VSS XI} {VSS INB INP XJ}}} {
    stenmag::switch_chain {{XD VSS VSS INB} {XI VSS IN INB} {XJ VSS INB INP}}
}
gives chain/empty {} {stenmag::switch_chain {}}


# WIDTH FOR EACH DEVICE
gives params/diffpair_two_widths {2.0 4.0} {dict get [stenmag::check_params diffpair d [dict merge [reference diffpair diffpair] {w {2.0 4.0}}]] w}
refuses params/diffpair_three_widths "diffpair d: w '1.0 2.0 3.0' needs one size or one for each of the 2 devices" {
    stenmag::check_params diffpair d [dict merge [reference diffpair diffpair] {w {1.0 2.0 3.0}}]
}
refuses params/decap_two_widths "decap d: w '1.0 2.0' needs one size" {stenmag::check_params decap d [dict merge [reference decap decap] {w {1.0 2.0}}]}

# Units of different W centre their gates on one line only where the widths differ by whole pairs of steps
refuses topology/mirror_widths_off_step "mirror mirror: w 0.5 and 4.0 um differ by 3.500 um, not a multiple of 0.680 um, so *" {
    stenmag::mirror mirror [dict merge [reference mirror mirror] {w {0.5 4.0}}] [file join $cases mirror_wide_output.spice]
}

# NAMED SUBCIRCUITS
set block [file join $root blocks column16 strongarm.spice]
gives subckt/named_ports {XN XP P Q VSS} {dict get [stenmag::read_subckt $block sa_ncross] ports}
gives subckt/named_devices 8 {llength [dict get [stenmag::read_subckt $block sa_ncross] devices]}
refuses subckt/named_missing "stenmag: * has no complete subcircuit sa_nokit" {stenmag::read_subckt $block sa_nokit}
refuses subckt/unnamed_of_many "stenmag: * line *: a second .subckt" {stenmag::read_subckt $block}
puts done
