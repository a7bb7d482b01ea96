row latch hold butterfly

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* HOLD
* WWL low with both bitlines at VDD. IN, EN and TH low leave both plate drivers idle. IN is held low
* through 2 kOhm, as the array's row driver holds an idle wordline.
vwwl wwl 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vin in_drive 0 0
rin in_drive in 2k
ven en 0 0
vth th 0 0
vthb thb 0 {vdd}

xdut wwl wbl wblb in en th thb bp bpr w wb vdd vss cim_row

* FORCING
* Each storage node has its own swept source behind a resistor that the control block sets to 1 mOhm
* or 1e15 Ohm. One latch with one mismatch draw then gives both halves of the butterfly.
vforce_w force_w 0 0
vforce_wb force_wb 0 0
rforce_w force_w w 1e15
rforce_wb force_wb wb 1e15

* ROTATED FORCING
* The same two curves again with u = (W - WB) / sqrt(2) swept. Forcing W to WB + sqrt(2) u finds the
* point of curve A on the line of that u, and forcing WB to W - sqrt(2) u the point of curve B, so
* both curves are solved at the same u and need no interpolation. u steps by whole millivolts of
* W - WB, so that a corner of either curve on whole millivolts is one of the points.
vu u 0 0
brotate_w rotate_w 0 v = v(wb) + sqrt(2) * v(u)
brotate_wb rotate_wb 0 v = v(w) - sqrt(2) * v(u)
rrotate_w rotate_w w 1e15
rrotate_wb rotate_wb wb 1e15

.csparam top={vdd}
.csparam span={vdd / sqrt(2)}
.csparam pitch={1m / sqrt(2)}
.csparam coarse={10m / sqrt(2)}

* ROTATED AXES
* In the plane (W, WB), curve A is WB against a forced W and curve B is W against a forced WB.
* Rotated by 45 degrees, the square nested in a lobe has its diagonal along v = (W + WB) / sqrt(2),
* so the largest square's diagonal is the greatest distance in v between the two curves at one u.
* A gives the greater v in the lobe of W low and B in the lobe of W high. The side of a square is
* its diagonal over sqrt(2), and the SNM is the side in the smaller lobe. A lobe that has closed
* gives an SNM of zero or below.
.control
set wr_singlescale
set wr_vecnames

* CURVE A
alter rforce_w = 1m
dc vforce_w 0 $&top 1m
wrdata forced_w.txt v(w) v(wb)
alter rforce_w = 1e15

* CURVE B
alter rforce_wb = 1m
dc vforce_wb 0 $&top 1m
wrdata forced_wb.txt v(w) v(wb)
alter rforce_wb = 1e15

* ROTATED CURVES
* A sweep at 10 mV of W - WB finds the widest point of each lobe, and a sweep at 1 mV over two of
* those steps either side of it reads the distance there.
alter rrotate_w = 1m
dc vu -$&span $&span $&coarse
let va = (v(w) + v(wb)) / sqrt(2)
alter rrotate_w = 1e15
alter rrotate_wb = 1m
dc vu -$&span $&span $&coarse
let vb = (v(w) + v(wb)) / sqrt(2)
alter rrotate_wb = 1e15
let gap = dc3.va - vb

* The u of a lobe's widest point is the greatest of the masked u + 10, less 10, and the offset keeps
* every masked u above the zeros that the mask leaves.
let low_from = vecmax((gap >= vecmax(gap)) * (v(u) + 10)) - 10 - 2 * coarse
let low_to = low_from + 4 * coarse
let high_from = vecmax((gap <= vecmin(gap)) * (v(u) + 10)) - 10 - 2 * coarse
let high_to = high_from + 4 * coarse
set low_from = "$&low_from"
set low_to = "$&low_to"
set high_from = "$&high_from"
set high_to = "$&high_to"

* LOBE OF W LOW
alter rrotate_w = 1m
dc vu $low_from $low_to $&pitch
let va = (v(w) + v(wb)) / sqrt(2)
alter rrotate_w = 1e15
alter rrotate_wb = 1m
dc vu $low_from $low_to $&pitch
let vb = (v(w) + v(wb)) / sqrt(2)
alter rrotate_wb = 1e15
let low_lobe = vecmax(dc5.va - vb)

* LOBE OF W HIGH
alter rrotate_w = 1m
dc vu $high_from $high_to $&pitch
let va = (v(w) + v(wb)) / sqrt(2)
alter rrotate_w = 1e15
alter rrotate_wb = 1m
dc vu $high_from $high_to $&pitch
let vb = (v(w) + v(wb)) / sqrt(2)
let high_lobe = vecmax(vb - dc7.va)

let low_lobe_mv = 1000 * dc6.low_lobe / sqrt(2)
let high_lobe_mv = 1000 * high_lobe / sqrt(2)
let hold_snm_mv = low_lobe_mv
if high_lobe_mv < hold_snm_mv
  let hold_snm_mv = high_lobe_mv
end
echo "low_lobe_mv = $&low_lobe_mv"
echo "high_lobe_mv = $&high_lobe_mv"
echo "hold_snm_mv = $&hold_snm_mv"
.endc
.end
