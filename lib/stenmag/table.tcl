# PRIMITIVES
# Each primitive with its procedure, its params keys, its device count (0 where the subcircuit sets it)
# and whether its devices are matched. The switch primitive's procedure is switch_row, since a procedure
# named switch would hide Tcl's switch inside the namespace.

namespace eval stenmag {
    variable primitives [dict create \
        diffpair  {proc diffpair   keys {device w l units fingers pattern dummies ring} devices 2 matched 1} \
        mirror    {proc mirror     keys {device w l units fingers pattern dummies ring} devices 2 matched 1} \
        cascode   {proc cascode    keys {device w l units fingers pattern dummies ring} devices 2 matched 1} \
        crosspair {proc crosspair  keys {device w l units fingers pattern dummies ring} devices 2 matched 1} \
        decap     {proc decap      keys {device w l units fingers dummies ring}         devices 1 matched 0} \
        dummy     {proc dummy      keys {device w l units ring}                         devices 1 matched 0} \
        switch    {proc switch_row keys {wn wp l dummies ring}                          devices 0 matched 0} \
        mimarray  {proc mimarray keys {device w l groups rows columns placement pads row_pitch dummies ring} devices 0 matched 0}]
}

proc stenmag::primitive_fact {name key} {
    variable primitives
    if {![dict exists $primitives $name]} {
        error "stenmag: no primitive '$name'"
    }
    return [dict get $primitives $name $key]
}
