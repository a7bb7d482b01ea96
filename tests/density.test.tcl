source [file join [file dirname [info script]] lib.tcl]
source [file join $root scripts density_lib.tcl]
set here [file join $cases density]
set lef [density::lef_read [file join $here three.lef]]
set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set kit [density::lef_read [file join $env(PDK_ROOT) $pdk libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]]

# LEF
gives density/macro_size {460 2720} {density::macro_size $lef narrow}
gives density/macro_area 1.2512 {density::macro_area $lef narrow}
refuses density/lef_garbled "density: *three.lef line 22: unreadable SIZE line 'SIZE 1.380 BY ;'" {density::macro_size $lef garbled}
refuses density/lef_missing "density: cannot read LEF *no_such.lef" {density::lef_read [file join $here no_such.lef]}
refuses density/macro_missing "density: no macro sky130_fd_sc_hd__nothing in *three.lef" {density::macro_size $lef sky130_fd_sc_hd__nothing}
gives density/kit_inv_1 {1380 2720} {density::macro_size $kit sky130_fd_sc_hd__inv_1}
dict for {role macro} $density::standard_cells {
    gives density/kit_has_$role 1 {expr {[lindex [density::macro_size $kit $macro] 0] > 0}}
}

# One inverter and one pass pair: 1.38 um and 1.84 um by 2.72 um
gives density/switch_standard_area 8.7584 {density::standard_area $kit [dict get $density::standard_jobs switch]}

# OUR CELLS
gives density/our_area 1.2512 {density::our_area [file join $here small.mag]}
gives density/our_area_magscale 1.2512 {density::our_area [file join $here small_lambda.mag]}
refuses density/built_cell_missing "density: no built cell *no_such.mag (make views builds it)" {density::our_area [file join $here no_such.mag]}

# DEVICES
proc device_counts {fingers} {
    lmap device [density::devices $fingers test] {
        list [dict get $device model] [dict get $device w] [dict get $device nf]
    }
}
proc subckt_of {primitive cell} {
    global root
    density::subckt_fingers [stenmag::read_subckt [file join $root primitives $primitive $cell.spice]]
}
gives density/diffpair_devices {{sky130_fd_pr__nfet_01v8 0.5 8} {sky130_fd_pr__nfet_01v8 0.5 8}} {device_counts [subckt_of diffpair diffpair]}
gives density/decap_devices {{sky130_fd_pr__nfet_01v8 1.0 8}} {device_counts [subckt_of decap decap]}

# The end dummies of a switch row are left out, and a row of dummies keeps them
gives density/switch_devices {{sky130_fd_pr__nfet_01v8 0.42 1} {sky130_fd_pr__nfet_01v8 0.42 1} {sky130_fd_pr__pfet_01v8 0.84 1} {sky130_fd_pr__pfet_01v8 0.84 1}} {
    device_counts [density::working_fingers [density::subckt_fingers [stenmag::read_subckt [file join $here switch_dummies.spice]]]]
}
gives density/dummy_devices {{sky130_fd_pr__nfet_01v8 0.5 8}} {device_counts [density::working_fingers [subckt_of dummy dummy]]}
gives density/rowdrive_devices 12 {llength [density::devices [density::working_fingers [subckt_of switch rowdrive]] rowdrive]}
refuses density/mixed_widths "density: test: XA2 has w 1.0, unlike the other fingers of its device" {
    device_counts [density::subckt_fingers [stenmag::read_subckt [file join $here mixed_widths.spice]]]
}

# TABLE
gives density/table_ring "| `pair` | 170.79 | 18.24 | 41.55 |  | 4.11 |  |" {
    lindex [split [density::table [list [dict create cell pair ours 170.7888 bare 18.24 ring 41.55 standard {}]]] \n] 2
}
gives density/table_standard "| `switch` | 61.93 | 5.91 |  | 8.76 | 10.48 | 7.07 |" {
    lindex [split [density::table [list [dict create cell switch ours 61.9344 bare 5.9092 ring {} standard 8.7584]]] \n] 2
}
refuses density/ratio_to_nothing "density: ratio to an area of 0 um2" {density::ratio 1.0 0}
puts done
