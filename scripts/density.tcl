# GENERATOR
namespace eval density {
    variable generated [dict create]
}

# Area in um2 of one generated device; each set of parameters is drawn once.
proc density::generated {model w l nf guard} {
    variable generated
    set key [list $model $w $l $nf $guard]
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    set who "$model w $w l $l nf $nf guard $guard"
    if {$model ni {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}} {
        error "density: no generator is measured for $model"
    }

    # Generate into a scratch cell, so that no instance lands in a cell still to be measured.
    load density_scratch -silent
    set before [cellname list allcells]
    if {[catch {magic::gencell sky130::$model density_device w $w l $l nf $nf guard $guard} problem]} {
        error "density: the generator failed on $who: [lindex [split $problem \n] 0]"
    }
    set made {}
    foreach cell [cellname list allcells] {
        if {$cell ni $before && [string match ${model}_* $cell]} {
            lappend made $cell
        }
    }
    if {[llength $made] != 1} {
        error "density: the generator made [llength $made] cells for $who"
    }
    set cell [lindex $made 0]

    # The generator's check clamps a value it refuses and carries on, so compare what it drew.
    set drawn [cellname list property $cell parameters]
    foreach {name value} [list w $w l $l nf $nf guard $guard] {
        set got [expr {[dict exists $drawn $name] ? [dict get $drawn $name] : {}}]
        if {![string is double -strict $got] || abs($got - $value) > 1e-9} {
            error "density: the generator drew $who with $name '$got'"
        }
    }

    load $cell -silent
    select top cell
    set saved [units]
    units microns
    lassign [box values] x1 y1 x2 y2
    units {*}$saved
    select clear

    # Delete each device once measured. The generator names its cells by a short hash, and a later
    # device whose hash collides would be drawn on top of this one (nf 8 with a ring and nf 4 bare do).
    load density_scratch -silent
    cellname delete $cell
    set area [expr {[nanometres [expr {$x2 - $x1}]] * [nanometres [expr {$y2 - $y1}]] / 1e6}]
    if {$area <= 0} {
        error "density: the generator drew an empty cell for $who"
    }
    dict set generated $key $area
    return $area
}

proc density::generated_sum {devices guard} {
    set area 0
    foreach device $devices {
        dict with device {
            set area [expr {$area + [generated $model $w $l $nf $guard]}]
        }
    }
    return $area
}

# CELLS
set status 0
if {[catch {
    set root [pwd]
    lappend auto_path [file join $root lib]
    package require stenmag
    source [file join $root scripts density_lib.tcl]

    foreach name {PDK_ROOT STENMAG_REFERENCES} {
        if {![info exists env($name)] || $env($name) eq {}} {
            error "density: $name is not set"
        }
    }
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set lef [density::lef_read [file join $env(PDK_ROOT) $pdk libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]]

    set rows {}
    foreach reference $env(STENMAG_REFERENCES) {
        if {![regexp {^(\w+):(\w+)$} $reference -> cell primitive]} {
            error "density: reference '$reference' is not cell:primitive"
        }
        set ours [density::our_area [file join $root build mag $cell.mag]]
        set folder [file join $root primitives $primitive]
        set params_path [file join $folder $cell.params.tcl]
        if {![file readable $params_path]} {
            error "density: cannot read $params_path"
        }
        set params [source $params_path]

        set fingers [density::subckt_fingers [stenmag::read_subckt [file join $folder $cell.spice]]]
        set devices [density::devices [density::working_fingers $fingers] $cell]

        set bare [density::generated_sum $devices 0]
        set ring {}
        if {[dict exists $params ring] && [dict get $params ring] in {p n}} {
            set ring [density::generated_sum $devices 1]
        }
        set standard {}
        if {[dict exists $density::standard_jobs $cell]} {
            set standard [density::standard_area $lef [dict get $density::standard_jobs $cell]]
        }
        lappend rows [dict create cell $cell ours $ours bare $bare ring $ring standard $standard]
    }
    puts [density::table $rows]
} problem]} {
    set problem [lindex [split $problem \n] 0]
    if {![string match "density: *" $problem]} {
        set problem "density: $problem"
    }
    puts stderr $problem
    set status 1
}
exit $status
