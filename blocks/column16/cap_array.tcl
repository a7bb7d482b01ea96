set folder [file dirname [info script]]

# Row i holds one TOP and one REF unit. TOP takes the left column in rows 0 to 3 and 12 to 15 and the
# right one in rows 4 to 11, so that each plate changes column in two gaps only, and a gradient along x,
# along y or along their product leaves TOP and REF equal. Reference group j takes rows j, 7 - j, 8 + j
# and 15 - j, two in each column, so that every group centres on the array.
set map {
    {TOP REF0}
    {TOP REF1}
    {TOP REF2}
    {TOP REF3}
    {REF3 TOP}
    {REF2 TOP}
    {REF1 TOP}
    {REF0 TOP}
    {REF0 TOP}
    {REF1 TOP}
    {REF2 TOP}
    {REF3 TOP}
    {TOP REF3}
    {TOP REF2}
    {TOP REF1}
    {TOP REF0}
}
# Each unit's bottom plate reaches down to its row's strap for that plate. The mirrored row carries BP on
# the column three steps into the right unit, and the plain row both plates on the units' centre columns.
set pads [lmap row $map {expr {[lindex $row 1] eq "TOP" ? {5 3} : {5 5}}}]
set params [dict create device cap_mim_m3_1 w 3.0 l 3.0 groups {TOP 16 REF0 4 REF1 4 REF2 4 REF3 4} \
                rows 16 columns 2 placement $map pads $pads row_pitch 6.46 dummies 1 ring none]
stenmag::mimarray cap_array $params [list [file join $folder cap_array.spice] cap_array]
