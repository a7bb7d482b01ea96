namespace eval stenmag {}
namespace eval checks {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cells [dict create]
    variable files [dict create]
}
source [file join $checks::root lib stenmag grid.tcl]
source [file join $checks::root lib stenmag table.tcl]
source [file join $checks::root lib stenmag leaf.tcl]

# RUNNING
# Any error while reading or judging a cell, a crash included, is reported as such and fails the run.
proc checks::main {check judge paths} {
    if {[llength $paths] == 0} {
        puts "$check: no cell given (usage: tclsh checks/$check.tcl CELL.mag ...)"
        exit 2
    }
    set status 0
    foreach path $paths {
        set checks::files [dict create]
        set name [file rootname [file tail $path]]
        if {[catch {
            set top [load $path]
            hierarchy $top
            $judge $top
        } problems]} {
            puts "$check: $name: cannot judge: $problems"
            set status 1
        } elseif {[llength $problems]} {
            foreach problem $problems {
                puts "$check: $name: $problem"
            }
            set status 1
        } else {
            puts "$check: $name clean"
        }
    }
    exit $status
}

proc checks::rules {} {
    stenmag::rule grid x
    return $stenmag::rules
}

# READING
proc checks::load {path} {
    variable cells
    set path [file normalize $path]
    if {[dict exists $cells $path]} {
        return [dict get $cells $path]
    }
    set cell [stenmag::mag_read $path]
    dict set cell name [file rootname [file tail $path]]
    lassign [dict get $cell scale] a b
    dict set cell magscale [dict get $cell scale]
    dict set cell nm [expr {10.0 * $a / $b}]

    set properties [dict get $cell properties]
    if {[dict exists $properties FIXED_BBOX]} {
        set bbox [dict get $properties FIXED_BBOX]
        lassign $bbox x1 y1 x2 y2
        if {![integers $bbox 4] || $x2 <= $x1 || $y2 <= $y1} {
            error "$path: unreadable FIXED_BBOX '$bbox'"
        }
    }
    dict set cells $path $cell
    return $cell
}

proc checks::integers {values count} {
    if {[llength $values] != $count} {
        return 0
    }
    foreach value $values {
        if {![string is integer -strict $value]} {
            return 0
        }
    }
    return 1
}

# SUBCELLS
# As Magic does, a use with a folder reads the cell from that folder, taken from the parent's folder when
# relative, and a use without one from the parent's folder or the kit's leaves. A cell name stands for
# one file in the whole hierarchy.
proc checks::subcell {parent instance} {
    variable root
    variable files
    set use [dict get $parent uses $instance]
    set name [dict get $use cell]
    set here [file dirname [dict get $parent path]]
    if {[dict get $use folder] ne {}} {
        set path [file normalize [file join $here [dict get $use folder] $name.mag]]
        if {![file exists $path]} {
            error "instance $instance: no file for subcell $name at $path"
        }
    } elseif {[dict exists $files $name]} {
        set path [dict get $files $name]
    } else {
        set path {}
        foreach folder [list $here [file join $root tech $stenmag::kit leaf]] {
            if {[file exists [file join $folder $name.mag]]} {
                set path [file normalize [file join $folder $name.mag]]
                break
            }
        }
        if {$path eq {}} {
            error "no file for subcell $name in $here or [file join $root tech $stenmag::kit leaf]"
        }
    }
    if {[dict exists $files $name] && [dict get $files $name] ne $path} {
        error "instance $instance: subcell $name is read from [dict get $files $name] and also named at $path"
    }
    dict set files $name $path
    set cell [load $path]
    if {[dict get $cell magscale] ne [dict get $parent magscale]} {
        error "subcell $name has magscale [dict get $cell magscale], [dict get $parent name] has [dict get $parent magscale]"
    }
    return $cell
}

# Every cell under top, top first, each once
proc checks::hierarchy {top} {
    set found [list $top]
    set seen [list [dict get $top path]]
    for {set i 0} {$i < [llength $found]} {incr i} {
        foreach instance [dict keys [dict get [lindex $found $i] uses]] {
            set cell [subcell [lindex $found $i] $instance]
            if {[dict get $cell path] ni $seen} {
                lappend seen [dict get $cell path]
                lappend found $cell
            }
        }
    }
    return $found
}

# BLOCKS
# A block is judged through the primitives it places, each once, by the judge command prefix, with the
# subcell's name on each problem.
proc checks::each_primitive {top judge} {
    set problems {}
    set found 0
    foreach cell [lrange [hierarchy $top] 1 end] {
        if {![dict exists [dict get $cell properties] stenmag_primitive]} {
            continue
        }
        incr found
        foreach problem [{*}$judge $cell] {
            lappend problems "subcell [dict get $cell name]: $problem"
        }
    }
    if {!$found} {
        lappend problems "block [dict get $top properties stenmag_block] places no primitive"
    }
    return $problems
}

# GEOMETRY
# A transform a b c d e f maps x y to a x + b y + c, d x + e y + f.
proc checks::place {transform rect} {
    lassign $transform a b c d e f
    lassign $rect x1 y1 x2 y2
    set xa [expr {$a * $x1 + $b * $y1 + $c}]
    set xb [expr {$a * $x2 + $b * $y2 + $c}]
    set ya [expr {$d * $x1 + $e * $y1 + $f}]
    set yb [expr {$d * $x2 + $e * $y2 + $f}]
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

# The subcell's FIXED_BBOX in the parent's coordinates
proc checks::outline {parent instance} {
    set use [dict get $parent uses $instance]
    set cell [subcell $parent $instance]
    set properties [dict get $cell properties]
    if {![dict exists $properties FIXED_BBOX]} {
        error "subcell [dict get $cell name] has no FIXED_BBOX"
    }
    return [place [dict get $use transform] [dict get $properties FIXED_BBOX]]
}

# Shapes of the given types through the hierarchy, in the cell's coordinates, as {type x1 y1 x2 y2 instance}
# with the cell's own instance that holds each shape, or {} for the cell's own shapes.
proc checks::flat {cell types {transform {1 0 0 0 1 0}} {instance {}}} {
    set found {}
    dict for {type rects} [dict get $cell layers] {
        if {$type in $types} {
            foreach rect $rects {
                lappend found [list $type {*}[place $transform $rect] $instance]
            }
        }
    }
    dict for {name use} [dict get $cell uses] {
        set child [subcell $cell $name]
        lappend found {*}[flat $child $types [compose $transform [dict get $use transform]] \
                              [expr {$instance eq {} ? $name : $instance}]]
    }
    return $found
}

proc checks::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    return [list [expr {$a * $p + $b * $s}] [expr {$a * $q + $b * $t}] [expr {$a * $r + $b * $u + $c}] \
                [expr {$d * $p + $e * $s}] [expr {$d * $q + $e * $t}] [expr {$d * $r + $e * $u + $f}]]
}

# CONNECTIVITY
# Shapes are {planes x1 y1 x2 y2 ...}. Two shapes join when they share a plane and overlap or share an
# edge of some length; shapes that meet only at a corner stay apart, as in Magic. Returns a component
# number for each shape.
proc checks::components {shapes} {
    set bin 2000
    set parent {}
    set bins [dict create]
    set index 0
    foreach shape $shapes {
        lappend parent $index
        lassign $shape - x1 - x2
        for {set b [expr {int(floor(double($x1) / $bin))}]} {$b <= int(floor(double($x2) / $bin))} {incr b} {
            dict lappend bins $b $index
        }
        incr index
    }
    dict for {b members} $bins {
        foreach i $members {
            lassign [lindex $shapes $i] planes x1 y1 x2 y2
            foreach j $members {
                if {$j <= $i} {
                    continue
                }
                lassign [lindex $shapes $j] other ox1 oy1 ox2 oy2
                set dx [expr {min($x2, $ox2) - max($x1, $ox1)}]
                set dy [expr {min($y2, $oy2) - max($y1, $oy1)}]
                if {$dx < 0 || $dy < 0 || $dx + $dy == 0} {
                    continue
                }
                set shared 0
                foreach plane $planes {
                    if {$plane in $other} {
                        set shared 1
                        break
                    }
                }
                if {$shared} {
                    set ri [root_of parent $i]
                    set rj [root_of parent $j]
                    if {$ri != $rj} {
                        lset parent $ri $rj
                    }
                }
            }
        }
    }
    return [lmap i [range [llength $shapes]] {root_of parent $i}]
}

proc checks::root_of {parent_name i} {
    upvar 1 $parent_name parent
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

proc checks::range {n} {
    set list {}
    for {set i 0} {$i < $n} {incr i} {
        lappend list $i
    }
    return $list
}

# Whether a label touches a shape on one of the planes: a point label on its edge or corner, a label
# with extent on shared length or area
proc checks::touches {shape planes x1 y1 x2 y2} {
    lassign $shape shape_planes ox1 oy1 ox2 oy2
    set point [expr {$x1 == $x2 && $y1 == $y2}]
    set dx [expr {min($x2, $ox2) - max($x1, $ox1)}]
    set dy [expr {min($y2, $oy2) - max($y1, $oy1)}]
    if {$dx < 0 || $dy < 0 || (!$point && $dx + $dy == 0)} {
        return 0
    }
    foreach plane $planes {
        if {$plane in $shape_planes} {
            return 1
        }
    }
    return 0
}

# NETS
# The nets of a cell's own conductors, with the port labels of its instances one level down.
# Returns a dict: shapes (planes x1 y1 x2 y2), net (one number for each shape), names (net -> labels
# of the cell that touch it), pins (instance,port -> list of nets its labels touch).
proc checks::nets {cell} {
    set planes [stenmag::kit planes]
    set shapes {}
    dict for {type rects} [dict get $cell layers] {
        if {[dict exists $planes $type]} {
            foreach rect $rects {
                lappend shapes [list [dict get $planes $type] {*}$rect]
            }
        }
    }
    set net [components $shapes]
    set names [dict create]
    foreach label [dict get $cell labels] {
        lassign $label layer x1 y1 x2 y2 text
        if {![dict exists $planes $layer]} {
            continue
        }
        foreach shape $shapes id $net {
            if {[touches $shape [dict get $planes $layer] $x1 $y1 $x2 $y2]} {
                dict set names $id [lsort -unique [concat [expr {[dict exists $names $id] ? [dict get $names $id] : {}}] [list $text]]]
            }
        }
    }
    # A port label stands on the leaf's own shapes under it, as Magic attaches a label to its material, so
    # the leaf's shapes and not the label's point meet the cell's wires.
    set pins [dict create]
    dict for {instance use} [dict get $cell uses] {
        set child [subcell $cell $instance]
        foreach label [dict get $child labels] {
            lassign $label layer x1 y1 x2 y2 text
            if {![dict exists $planes $layer]} {
                continue
            }
            set key $instance,$text
            if {![dict exists $pins $key]} {
                dict set pins $key {}
            }
            foreach piece [label_pieces $child $label] {
                set placed [list [lindex $piece 0] {*}[place [dict get $use transform] [lrange $piece 1 4]]]
                foreach shape $shapes id $net {
                    if {[meet $placed $shape]} {
                        dict set pins $key [lsort -unique [concat [dict get $pins $key] [list $id]]]
                    }
                }
            }
        }
    }
    return [dict create shapes $shapes net $net names $names pins $pins]
}

# A port label stands on the leaf's own shapes under it, or on itself where no shape lies under it
proc checks::label_pieces {leaf label} {
    set planes [stenmag::kit planes]
    lassign $label layer x1 y1 x2 y2 text
    set label_planes [dict get $planes $layer]
    set under {}
    dict for {type rects} [dict get $leaf layers] {
        if {![dict exists $planes $type]} {
            continue
        }
        foreach rect $rects {
            set shape [list [dict get $planes $type] {*}$rect]
            if {[touches $shape $label_planes $x1 $y1 $x2 $y2]} {
                lappend under $shape
            }
        }
    }
    if {$under eq {}} {
        set under [list [list $label_planes $x1 $y1 $x2 $y2]]
    }
    return $under
}

# Whether two shapes share a plane and an edge of some length or an area
proc checks::meet {a b} {
    lassign $a planes x1 y1 x2 y2
    lassign $b other ox1 oy1 ox2 oy2
    set dx [expr {min($x2, $ox2) - max($x1, $ox1)}]
    set dy [expr {min($y2, $oy2) - max($y1, $oy1)}]
    if {$dx < 0 || $dy < 0 || ($dx + $dy == 0 && !($x1 == $x2 && $y1 == $y2))} {
        return 0
    }
    foreach plane $planes {
        if {$plane in $other} {
            return 1
        }
    }
    return 0
}

# A net's name for messages: its labels, or its number
proc checks::net_name {nets id} {
    if {[dict exists $nets names $id]} {
        return [join [dict get $nets names $id] /]
    }
    return "net $id"
}

# NETS THROUGH THE HIERARCHY
# Every placement of a cell under top, as the transform from the cell's coordinates into top's
proc checks::placements {top cell {transform {1 0 0 0 1 0}}} {
    set found {}
    dict for {instance use} [dict get $top uses] {
        set child [subcell $top $instance]
        set placed [compose $transform [dict get $use transform]]
        if {[dict get $child path] eq [dict get $cell path]} {
            lappend found $placed
        } else {
            lappend found {*}[placements $child $cell $placed]
        }
    }
    return $found
}

# The nets of all conductors of a cell and its subcells, flattened into the cell's coordinates. Returns a
# dict: shapes (planes x1 y1 x2 y2), types (the Magic type of each shape), net (one number for each shape).
proc checks::flat_nets {cell} {
    set planes [stenmag::kit planes]
    set shapes {}
    set types {}
    foreach shape [flat $cell [dict keys $planes]] {
        lassign $shape type x1 y1 x2 y2
        lappend shapes [list [dict get $planes $type] $x1 $y1 $x2 $y2]
        lappend types $type
    }
    return [dict create shapes $shapes types $types net [components $shapes]]
}

# The nets of flat_nets that a leaf's port reaches, the leaf placed by transform. As in checks::nets, the
# port is the leaf's shapes under its label, or the label itself where no shape lies under it.
proc checks::port_nets {flat leaf port transform} {
    set planes [stenmag::kit planes]
    set found {}
    foreach label [dict get $leaf labels] {
        lassign $label layer x1 y1 x2 y2 text
        if {$text ne $port || ![dict exists $planes $layer]} {
            continue
        }
        foreach piece [label_pieces $leaf $label] {
            set placed [list [lindex $piece 0] {*}[place $transform [lrange $piece 1 4]]]
            foreach shape [dict get $flat shapes] id [dict get $flat net] {
                if {[meet $placed $shape]} {
                    lappend found $id
                }
            }
        }
    }
    return [lsort -unique $found]
}

# UNITS
# Lengths in the cell's own units, which are 10 nm x a / b for magscale a b.
proc checks::length {cell um} {
    return [expr {$um * 1000.0 / [dict get $cell nm]}]
}

proc checks::on_step {value step} {
    set n [expr {double($value) / $step}]
    return [expr {abs($n - round($n)) < 1e-6}]
}

proc checks::um {cell args} {
    set text {}
    foreach value $args {
        set um [format %.4f [expr {$value * [dict get $cell nm] / 1000.0}]]
        regsub {(\.\d\d\d)0$} $um {\1} um
        if {$um eq "-0.000"} {
            set um 0.000
        }
        lappend text $um
    }
    return [join $text]
}
