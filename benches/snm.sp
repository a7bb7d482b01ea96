row latch hold butterfly

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* HOLD
* WWL low with both bitlines at VDD. IN, EN and TH low leave both plate drivers idle.
vwwl wwl 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vin in 0 0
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

.csparam top={vdd}

* ROTATED AXES
* Curve A is WB against a forced W, curve B is W against a forced WB, both in the plane (W, WB).
* Rotated by 45 degrees, u = (W - WB) / sqrt(2) rises along A and falls along B, and the square nested
* in a lobe has its diagonal along v = (W + WB) / sqrt(2). Each curve's v is interpolated at the other
* curve's points, and the largest distance in v is taken over both sets of points. A gives the
* greater v in the lobe of W low and B in the lobe of W high. The side of a square is its diagonal
* over sqrt(2), and the SNM is the side in the smaller lobe. A lobe that has closed gives an SNM of
* zero or below.
.control
set wr_singlescale
set wr_vecnames

* CURVE A
alter rforce_w = 1m
dc vforce_w 0 $&top 1m
wrdata forced_w.txt v(w) v(wb)
let ua = (v(w) - v(wb)) / sqrt(2)
let va = (v(w) + v(wb)) / sqrt(2)
let n = length(ua)

* CURVE B
alter rforce_w = 1e15
alter rforce_wb = 1m
dc vforce_wb 0 $&top 1m
wrdata forced_wb.txt v(w) v(wb)
let ub = (v(w) - v(wb)) / sqrt(2)
let vb = (v(w) + v(wb)) / sqrt(2)
let m = length(ub)
let ua = dc1.ua
let va = dc1.va
let n = dc1.n

* B AT THE POINTS OF A
let low_lobe = -1
let high_lobe = -1
let i = 0
let j = m - 2
while i < n
  let u = ua[i]
  while j > 0 and ub[j] < u
    let j = j - 1
  end
  if ub[j + 1] <= u and u <= ub[j]
    let part = (u - ub[j + 1]) / (ub[j] - ub[j + 1])
    let gap = va[i] - (vb[j + 1] + part * (vb[j] - vb[j + 1]))
    if gap > low_lobe
      let low_lobe = gap
    end
    if -gap > high_lobe
      let high_lobe = -gap
    end
  end
  let i = i + 1
end

* A AT THE POINTS OF B
let j = m - 1
let i = 0
while j >= 0
  let u = ub[j]
  while i < n - 2 and ua[i + 1] < u
    let i = i + 1
  end
  if ua[i] <= u and u <= ua[i + 1]
    let part = (u - ua[i]) / (ua[i + 1] - ua[i])
    let gap = va[i] + part * (va[i + 1] - va[i]) - vb[j]
    if gap > low_lobe
      let low_lobe = gap
    end
    if -gap > high_lobe
      let high_lobe = -gap
    end
  end
  let j = j - 1
end

let low_lobe_mv = 1000 * low_lobe / sqrt(2)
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
