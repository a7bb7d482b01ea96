source [file join [file dirname [info script]] checks_lib.tcl]

# CENTROID
passes check/centroid_clean centroid centroid_clean
passes check/centroid_switch centroid centroid_switch
fails check/centroid_device0_worse centroid centroid_device0_worse \
    {"device 0 centroid is 0.005 um in x and 0.000 um in y off *"} {"device 1 *"}
fails check/centroid_device1_worse centroid centroid_device1_worse \
    {"device 1 centroid is 0.000 um in x and 0.005 um in y off *"} {"device 0 *"}
fails check/centroid_no_matched centroid centroid_no_matched {"a mirror needs the stenmag_matched property"}
fails check/centroid_no_units centroid centroid_no_units {"matched device 1 has no unit instances"} {"*device 0*"}
fails check/centroid_unnamed centroid centroid_unnamed {"unit instances r1_2_unit name no device *"}

puts done
