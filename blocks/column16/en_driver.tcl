set schematic [file join [file dirname [info script]] en_driver.spice]

# Both stages share one diffusion row of each type. The first inverter is one finger and the second
# ten, which drive the EN line and the REF gate pairs of sixteen rows.
return [stenmag::primitive switch en_driver {wn 0.42 wp 1.68 l 0.15 dummies 1 ring none} $schematic]
