set variant mirror
return [source [file join [file dirname [info script]] cim_row.tcl]]
