strongarm input offset

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vpd pd 0 0

* PHASES
* Each evaluation: RST high to 2 ns charges both inputs, EVAL rises at 3 ns, OUT is read at 7.8 ns.
vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
veval eval 0 pwl(0 0 3n 0 3.05n {vdd})

* INPUTS
* Each input is 16 Cu + Cp, charged to its level during reset and left floating through the decision,
* so that the comparator's kickback moves it as it would move TOP and REF.
.param cin=330f
vcm cm 0 {vdd/2}
vdiff diff 0 0
vknown known 0 0
einp levp 0 vol='v(cm) + v(diff)/2 + v(known)'
einn levn 0 vol='v(cm) - v(diff)/2'
sp levp inp rst 0 reset
sn levn inn rst 0 reset
.model reset sw vt={vdd/2} vh=0.1 ron=100 roff=1e15
cinp inp 0 {cin}
cinn inn 0 {cin}

xdut inp inn eval pd out vdd vss strongarm

* BISECTION
* Three searches of ten halvings over +-150 mV, one evaluation a step: at the m = 2 common mode
* (VDD/2), at the m = 3 common mode (3 VDD/4), and again at m = 2 with a known 60 mV in series with
* the positive input. Control commands take no parameters, so VDD/2 is read from the cm source, and
* the search keeps its vectors in the const plot, which survives each step's destroy.
.control
op
setplot const
let half = op1.cm
let found = vector(3)
let index = 0
repeat 3
  let mode = half
  if index = 1
    let mode = half * 1.5
  end
  let shift = 0
  if index = 2
    let shift = 0.06
  end
  alter vcm dc = $&mode
  alter vknown dc = $&shift
  let lo = -0.15
  let hi = 0.15
  repeat 10
    let mid = (lo + hi) / 2
    alter vdiff dc = $&mid
    tran 20p 7.9n
    meas tran decision find v(out) at=7.8n
    set decided = "$&decision"
    setplot const
    if $decided > half
      let hi = mid
    else
      let lo = mid
    end
    destroy all
  end
  let found[index] = (lo + hi) / 2
  let index = index + 1
end
let offset_mv = 1000 * found[0]
let offset_m3_mv = 1000 * found[1]
let known_shift_mv = 1000 * (found[0] - found[2])
echo "offset_mv = $&offset_mv"
echo "offset_m3_mv = $&offset_m3_mv"
echo "known_shift_mv = $&known_shift_mv"
.endc
.end
