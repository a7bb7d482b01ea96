strongarm input offset

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vpd pd 0 0

* SEQUENCER
* The control block steps EVAL, RST and the input difference by altering these sources, and each edge
* passes a 20 ps RC filter, so that no step is sharper than a driver's. The sources, filters and
* buffers are the bench's own.
veval_set eval_set 0 0
reval_filter eval_set eval_filtered 1k
ceval_filter eval_filtered 0 20f
eeval eval 0 eval_filtered 0 1
vrst_set rst_set 0 {vdd}
rrst_filter rst_set rst_filtered 1k
crst_filter rst_filtered 0 20f
erst rst 0 rst_filtered 0 1

* INPUTS
* Each input is 16 Cu + Cp, charged to its level while RST is high and left floating through the
* decision, so that the comparator's kickback moves it as it would move TOP and REF.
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
* Six searches of ten halvings over +-150 mV: at the m = 2 common mode (VDD/2), at the m = 3 common
* mode (3 VDD/4), and at m = 2 with a known 60 mV in series with the positive input, each once after a
* decision of 1 and once after a decision of 0. Each step is two evaluations in the column's rhythm,
* each after EVAL has been low for 5.5 ns, as between two evaluations of the column. The priming one
* holds both inputs on their sources at +150 mV or -150 mV and forces the wanted decision. For the
* test one RST charges the inputs to the step's level until 3.5 ns before EVAL rises.
*
* An evaluation ends once one of XN and XP has fallen within 10 % of VSS with the other above VDD/2,
* and OUT is read 0.4 ns later, when the SR latch has followed, or 4.8 ns after EVAL at the latest.
* The time step is left to the truncation error with trtol = 1, at most 200 ps. On the first layout's
* extracted comparator, nominal and one sample at tt, this read every trip point within one halving of
* a run with 10 ps steps, and each known shift within two.
*
* Each sample's figure at a common mode is the worse of its two histories, the one farther from zero,
* and the known shift the one farther from 60 mV. trip_worst_mv is the farthest of the four trip
* points from zero. Control commands take no parameters, so VDD and VDD/2 are read from the sources,
* and the search keeps its vectors in the const plot.
.option trtol=1
.control
op
setplot const
let top = op1.vdd
let half = op1.cm
let rail = top / 10
set top_volts = "$&top"
set half_volts = "$&half"
set rail_volts = "$&rail"
destroy op1

* All six searches are one transient, which stops at every edge and reading. A stop met at the last
* time point of a run stays pending, so the run is long enough never to end.
let span = 2e-6
let now = 0
let found = vector(6) * 0
let modes = vector(6) * 0 + half
let modes[2] = half * 1.5
let modes[3] = half * 1.5
let shifts = vector(6) * 0
let shifts[4] = 0.06
let shifts[5] = 0.06
let primes = vector(6) * 0 + 0.15
let primes[1] = -0.15
let primes[3] = -0.15
let primes[5] = -0.15

* The first priming starts from the operating point, with RST high and EVAL low.
let wake = 0.1e-9
stop when time > $&wake
tran 20p $&span 0 200p
set run = $curplot
setplot const
let index = 0
repeat 6
  let mode = modes[index]
  let shift = shifts[index]
  let prime = primes[index]
  alter vcm dc = $&mode
  alter vknown dc = $&shift
  let lo = -0.15
  let hi = 0.15
  repeat 10
    let mid = (lo + hi) / 2
    let phase = 0
    repeat 2

      * PRECHARGE
      * EVAL falls after the evaluation before. In the priming phase RST drives the inputs to the
      * priming level throughout, and in the test phase to the step's level for 2 ns.
      alter veval_set dc = 0
      alter vrst_set dc = $&top
      if phase = 0
        alter vdiff dc = $&prime
      else
        alter vdiff dc = $&mid
      end
      setplot $run
      let now = time[length(time) - 1]
      setplot const
      let released = now + 2e-9
      let rising = now + 5.5e-9
      if phase = 1
        delete all
        stop when time > $&released
        resume
        alter vrst_set dc = 0
      end
      delete all
      stop when time > $&rising
      resume

      * EVALUATION
      alter veval_set dc = $&top
      setplot $run
      let now = time[length(time) - 1]
      setplot const
      let latest = now + 4.8e-9
      delete all
      stop when v(xdut.xn) < $rail_volts when time > $&now
      stop when v(xdut.xp) < $rail_volts when time > $&now
      stop when time > $&latest
      resume
      setplot $run
      let last = length(time) - 1
      let decisive = 0
      if v(xdut.xn)[last] > $half_volts or v(xdut.xp)[last] > $half_volts
        if v(xdut.xn)[last] < $rail_volts or v(xdut.xp)[last] < $rail_volts
          let decisive = 1
        end
      end
      let now = time[last]
      set decisive = "$&decisive"
      setplot const
      delete all
      if $decisive = 1
        let latched = now + 0.4e-9
        stop when time > $&latched
        resume
      else
        if now < latest
          stop when time > $&latest
          resume
        end
      end
      let phase = phase + 1
    end
    setplot $run
    let decision = v(out)[length(v(out)) - 1]
    set decided = "$&decision"
    setplot const
    if $decided > half
      let hi = mid
    else
      let lo = mid
    end
  end
  let found[index] = (lo + hi) / 2
  let index = index + 1
end

* FIGURES
let offset_after_1_mv = 1000 * found[0]
let offset_after_0_mv = 1000 * found[1]
let offset_m3_after_1_mv = 1000 * found[2]
let offset_m3_after_0_mv = 1000 * found[3]
let known_shift_after_1_mv = 1000 * (found[0] - found[4])
let known_shift_after_0_mv = 1000 * (found[1] - found[5])
let offset_mv = offset_after_1_mv
if abs(offset_after_0_mv) > abs(offset_mv)
  let offset_mv = offset_after_0_mv
end
let offset_m3_mv = offset_m3_after_1_mv
if abs(offset_m3_after_0_mv) > abs(offset_m3_mv)
  let offset_m3_mv = offset_m3_after_0_mv
end
let known_shift_mv = known_shift_after_1_mv
if abs(known_shift_after_0_mv - 60) > abs(known_shift_mv - 60)
  let known_shift_mv = known_shift_after_0_mv
end
let trip_worst_mv = offset_mv
if abs(offset_m3_mv) > abs(trip_worst_mv)
  let trip_worst_mv = offset_m3_mv
end
echo "offset_after_1_mv = $&offset_after_1_mv"
echo "offset_after_0_mv = $&offset_after_0_mv"
echo "offset_m3_after_1_mv = $&offset_m3_after_1_mv"
echo "offset_m3_after_0_mv = $&offset_m3_after_0_mv"
echo "known_shift_after_1_mv = $&known_shift_after_1_mv"
echo "known_shift_after_0_mv = $&known_shift_after_0_mv"
echo "offset_mv = $&offset_mv"
echo "offset_m3_mv = $&offset_m3_mv"
echo "known_shift_mv = $&known_shift_mv"
echo "trip_worst_mv = $&trip_worst_mv"
.endc
.end
