cap array plate capacitances

* AC CURRENT METHOD
* Each copy of the array has one top plate driven with 1 V at 1 MHz and every other pin at ground,
* through 0 V sources grouped by what the pin is. The drive current over 2 pi f is the plate's total
* capacitance. The current returned through the plate's own bottom plates is its units, the MiM
* devices together with the wiring between the two plates of each unit, since a bottom plate that
* rises carries all of it onto the top plate. Cp is what remains: the other plate, the other
* plate's bottom plates, VSS and the substrate.

* TOP DRIVEN
vtop_drive top_top 0 dc 0 ac 1
vtop_own top_own 0 0
vtop_ref top_ref 0 0
vtop_other top_other 0 0
xtop top_top top_ref
+ top_own top_other top_own top_other top_own top_other top_own top_other
+ top_own top_other top_own top_other top_own top_other top_own top_other
+ top_own top_other top_own top_other top_own top_other top_own top_other
+ top_own top_other top_own top_other top_own top_other top_own top_other
+ 0 cap_array

* REF DRIVEN
vref_drive ref_ref 0 dc 0 ac 1
vref_own ref_own 0 0
vref_top ref_top 0 0
vref_other ref_other 0 0
xref ref_top ref_ref
+ ref_other ref_own ref_other ref_own ref_other ref_own ref_other ref_own
+ ref_other ref_own ref_other ref_own ref_other ref_own ref_other ref_own
+ ref_other ref_own ref_other ref_own ref_other ref_own ref_other ref_own
+ ref_other ref_own ref_other ref_own ref_other ref_own ref_other ref_own
+ 0 cap_array

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1meg
let top_ff = -imag(i(vtop_drive)) / omega * 1e15
let top_units_ff = imag(i(vtop_own)) / omega * 1e15
let top_parasitic_ff = top_ff - top_units_ff
let top_to_ref_ff = imag(i(vtop_ref)) / omega * 1e15
let ref_ff = -imag(i(vref_drive)) / omega * 1e15
let ref_units_ff = imag(i(vref_own)) / omega * 1e15
let ref_parasitic_ff = ref_ff - ref_units_ff
let top_ref_mismatch_pct = 100 * (top_ff - ref_ff) / ref_ff
echo "top_ff = $&top_ff"
echo "top_units_ff = $&top_units_ff"
echo "top_parasitic_ff = $&top_parasitic_ff"
echo "top_to_ref_ff = $&top_to_ref_ff"
echo "ref_ff = $&ref_ff"
echo "ref_units_ff = $&ref_units_ff"
echo "ref_parasitic_ff = $&ref_parasitic_ff"
echo "top_ref_mismatch_pct = $&top_ref_mismatch_pct"
.endc
.end
