strongarm input offset

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vpd pd 0 0

* PHASES
* Each evaluation starts from the operating point with RST high. RST falls at 0.1 ns and EVAL rises
* at 0.3 ns, and OUT is read once the decision is final, or 4.8 ns after EVAL at the latest. The
* inputs float from RST's edge on and nothing moves until EVAL rises, so a wait of 0.2 ns reads the
* same trip points as one of 1 ns.
vrst rst 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
veval eval 0 pwl(0 0 0.3n 0 0.35n {vdd})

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
*
* A step stops early once one of XN and XP has fallen within 10 % of VSS with the other above VDD/2,
* and reads OUT 0.4 ns later, when the SR latch has followed. A step that reaches no such state by
* 4.6 ns runs on to 5.2 ns and reads OUT at 5.1 ns, 4.8 ns after EVAL. A stop is only asked before
* 4.6 ns, since one met at the last time point stays pending and halts the next step's transient at
* its first point. The time step stays at most 20 ps through every evaluation, since the trip point
* at m = 3 moved by up to 1.2 mV with larger steps or with breakpoints every 20 ps.
.control
op
setplot const
let half = op1.cm
let rail = op1.vdd / 10
set half_volts = "$&half"
set rail_volts = "$&rail"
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
    delete all
    stop when v(xdut.xn) < $rail_volts when time < 4.6n
    stop when v(xdut.xp) < $rail_volts when time < 4.6n
    tran 20p 5.2n
    let last = length(time) - 1
    delete all
    if time[last] < 5.19e-9
      if v(xdut.xn)[last] > $half_volts or v(xdut.xp)[last] > $half_volts
        let latched = time[last] + 0.4e-9
        stop when time > $&latched
      end
      resume
    end
    if time[length(time) - 1] < 5.19e-9
      let decision = v(out)[length(v(out)) - 1]
    else
      meas tran decision find v(out) at=5.1n
    end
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
