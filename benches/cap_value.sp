mim unit capacitance

* AC CURRENT METHOD
* A_R0 carries 1 V at 1 MHz and every other pin is held at ground. The current that TA returns to
* ground, over 2 pi f, is the capacitance between the plates of that unit. The wiring on this path
* is a few ohms, which leaves the figure unchanged to 1e-6 at 1 MHz.
vdrive a_r0 0 dc 0 ac 1
vtop ta 0 0

xdut ta 0 a_r0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 mimarray

* HAND VALUE
* The kit's model is ca (w + dw) (l + dw), with sw_cap_mim_ca and sw_cap_mim_dw from
* parameters_cap_nom.spice, _high.spice and _low.spice in combined/continuous/ (corner_factor 1).
* Nominal, ca 2.00 fF/um2 and dw 0.150 um give 2.00 x 3.150 x 3.150 = 19.85 fF.
* Cap high, ca 2.23 fF/um2 and dw 0.245 um give 2.23 x 3.245 x 3.245 = 23.48 fF.
* Cap low, ca 1.78 fF/um2 and dw 0.055 um give 1.78 x 3.055 x 3.055 = 16.61 fF.
* A bare kit device beside the array gives the model's own figure at each corner, so that the
* difference is the extracted wiring between the unit's plates. Most of it is the met4 trunk and
* contact patch over the unit's met3, which Magic's sky130A rules count as overlap because their MiM
* top plate sits on a plane of its own and shields nothing.
vbare bare 0 dc 0 ac 1
vbare_top bare_top 0 0
xbare bare_top bare sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0

.control
ac lin 1 1meg 1meg
let unit_ff = imag(i(vtop)) / (2 * pi * 1meg) * 1e15
let device_ff = imag(i(vbare_top)) / (2 * pi * 1meg) * 1e15
let unit_wiring_ff = unit_ff - device_ff
echo "unit_ff = $&unit_ff"
echo "device_ff = $&device_ff"
echo "unit_wiring_ff = $&unit_wiring_ff"
.endc
.end
