diffpair input offset

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
vvss vss 0 0
vcm cm 0 {vdd/2}
itail s vss 20u

* DIFFERENTIAL INPUT
vid id 0 0
ega ga cm id 0 0.5
egb gb cm id 0 -0.5

* Both drains sit at VDD through ammeters, so equal drain voltages hide no load mismatch.
vda vdd da 0
vdb vdd db 0

xdut da db ga gb s vss diffpair

.control
dc vid -0.05 0.05 0.0001
let imbalance = i(vda) - i(vdb)
meas dc offset when imbalance=0
let offset_mv = 1000 * offset
echo "offset_mv = $&offset_mv"
.endc
.end
