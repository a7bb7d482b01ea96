diffpair input offset

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
vvss vss 0 0
vcm cm 0 {vdd/2}

* DIFFERENTIAL INPUT
vid id 0 0
ega ga cm id 0 0.5
egb gb cm id 0 -0.5

* Both drains sit at VDD through ammeters, so equal drain voltages hide no load mismatch.
* The reference pair and the pair with 1.0 um fingers share the input and have a tail each.
vda vdd da 0
vdb vdd db 0
itail s vss 20u
xdut da db ga gb s vss diffpair

vda_w1 vdd da_w1 0
vdb_w1 vdd db_w1 0
itail_w1 s_w1 vss 20u
xwide da_w1 db_w1 ga gb s_w1 vss diffpair_w1

.control
dc vid -0.05 0.05 0.0001
let imbalance = i(vda) - i(vdb)
let imbalance_w1 = i(vda_w1) - i(vdb_w1)
meas dc offset when imbalance=0
meas dc offset_w1 when imbalance_w1=0
let offset_mv = 1000 * offset
let offset_w1_mv = 1000 * offset_w1
echo "offset_mv = $&offset_mv"
echo "offset_w1_mv = $&offset_w1_mv"
.endc
.end
