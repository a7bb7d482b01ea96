source [file join [file dirname [info script]] checks_lib.tcl]

# PROPERTIES
passes check/centroid_switch centroid centroid_switch
fails check/centroid_no_matched centroid centroid_no_matched {"a mirror needs the stenmag_matched property"}
# The base pair with stenmag_matched 0, one device
fails check/centroid_matched_one centroid centroid_matched_one {"stenmag_matched '0' names one device, and a matched list needs two or more"}

# UNITS
passes check/centroid_clean centroid base_diffpair
passes check/centroid_base_crosspair centroid base_crosspair
passes check/centroid_base_mirror centroid base_mirror
passes check/centroid_base_switch centroid base_switch
# The base pair with r1_3_unit0 renamed r1_3_unit, a name that tells no device
passes check/centroid_renamed centroid centroid_renamed
# The base mirror with its left dummy renamed r1_2_unit0, a dummy named like a unit of the diode
passes check/centroid_dummy_renamed centroid centroid_dummy_renamed
# The base mirror with its right dummy r1_6_dummy drawn by unit_nfet, whose D lands on the VSS wire
fails check/centroid_unit_in_dummy_slot centroid centroid_unit_in_dummy_slot \
    {"instance r1_6_dummy (unit_nfet) has gate area, and its G and S reach no net, so it is neither a unit nor a dummy"}
# The base pair with the li1 wire from the drain of r1_4_unit1 to its track removed
fails check/centroid_unnamed centroid centroid_unnamed {"instance r1_4_unit1 (unit_nfet) reaches the signal nets GB, S but its D reaches no net, *"}
# The base pair with r1_6_unit0 drawn by dummy_nfet, whose B port lands on the DA wire
fails check/centroid_dummy_in_unit_slot centroid centroid_dummy_in_unit_slot {"instance r1_6_unit0 (dummy_nfet) reaches the signal net DA but has no D port and has no G port, *"}
# The base mirror with the drain contact of output unit r1_5_unit1 moved from the OUT track to the REF track
fails check/centroid_rewired_unit centroid centroid_rewired_unit {
    "device D=OUT G=REF centroid is -1.840 um in x and 0.000 um in y off *"
    "device D=REF G=REF centroid is 0.920 um in x and 0.000 um in y off *"
}
# The base mirror with the drain contact of the diode r1_4_unit0 moved from the REF track to the OUT track
fails check/centroid_no_units centroid centroid_no_units {"stenmag_matched names 2 devices, but the units form 1: D=OUT G=REF (3 units)"}
# The base pair with r1_6_unit0 mirrored in y, so that its drain and gate land on each other's wires
fails check/centroid_mirrored_unit centroid centroid_mirrored_unit {"stenmag_matched names 2 devices, but the units form 3: *D=GA G=DA (1 unit)"}

# GATE AREA
# The base pair with r1_6_unit0 drawn by centroid_unit_nfet_w0p36, the unit leaf at W 0.36 um
fails check/centroid_small_unit centroid centroid_small_unit {
    "device D=DA G=GA centroid is -0.1101 um in x and -0.0072 um in y off *"
    "device D=DB G=GB centroid is 0.1022 um in x and 0.0067 um in y off *"
}

# OFFSETS
# A device's offset weighs against its gate area: with two devices, A0 d0 = -A1 d1. In the 1:2 mirror
# the diode REF, device 0 of the subcircuit, is therefore always the worse one.
# The base pair with r1_6_unit0 moved 15 nm right, each device 3.75 nm off
passes check/centroid_inside centroid centroid_inside
# The base pair with r1_6_unit0 moved 20 nm right, each device 5 nm off
fails check/centroid_one_step centroid centroid_one_step {
    "device D=DA G=GA centroid is 0.005 um in x and 0.000 um in y off *"
    "device D=DB G=GB centroid is -0.005 um in x and 0.000 um in y off *"
}
# The base pair with r1_6_unit0 raised 15 nm, each device 3.75 nm off; its labels no longer meet the wire ends
passes check/centroid_raised_inside centroid centroid_raised_inside
# The base pair with r1_6_unit0 raised 20 nm, each device 5 nm off
fails check/centroid_raised centroid centroid_raised {
    "device D=DA G=GA centroid is 0.000 um in x and 0.005 um in y off *"
    "device D=DB G=GB centroid is 0.000 um in x and -0.005 um in y off *"
}
# The base mirror with output unit r1_5_unit1 moved 10 nm right, the diode 3.33 nm off
passes check/centroid_device0_inside centroid centroid_device0_inside
# The base mirror with output unit r1_5_unit1 moved 15 nm right, the diode 5 nm off and the output 2.5 nm
fails check/centroid_device0_worse centroid centroid_device0_worse \
    {"device D=REF G=REF centroid is -0.005 um in x and 0.000 um in y off *"} {"device D=OUT *"}
# The base mirror with the diode r1_4_unit0 moved 5 nm right, the diode 3.33 nm off
passes check/centroid_device0_moved_inside centroid centroid_device0_moved_inside
# The base mirror with the diode r1_4_unit0 moved 10 nm right, the diode 6.67 nm off and the output 3.33 nm
fails check/centroid_device0_moved centroid centroid_device0_moved \
    {"device D=REF G=REF centroid is 0.0067 um in x and 0.000 um in y off *"} {"device D=OUT *"}

# MIM GROUPS
passes check/centroid_base_mimarray centroid base_mimarray
# The base array with unit u1_1 of group A raised 40 nm, its group's centroid 10 nm and each 5 nm off
fails check/centroid_mim_unit_moved centroid mim_unit_moved {
    "group A centroid is 0.000 um in x and 0.005 um in y off *"
    "group B centroid is 0.000 um in x and -0.005 um in y off *"
}
# The same unit raised 35 nm, each group 4.4 nm off
passes check/centroid_mim_unit_moved_inside centroid mim_unit_moved_inside
puts done
