strongarm timing and power

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vpd pd 0 pwl(0 0 {standby} 0 {standby + edge} {vdd})

* PHASES
* Each cycle holds EVAL low for 5.5 ns and high for 6.5 ns, and the inputs move 3 ns before EVAL rises,
* as at the column's wordline edge. Every timed evaluation decides OUT rising and follows a priming
* evaluation that decided OUT falling. The second and third timed ones come after 1 us and 1 ms with
* EVAL low. prime = 0 leaves out every priming evaluation, so that each timed one must be void.
.param prime=1
.param lsb=97m
.param edge=50p
.param lead=3n
.param low=5.5n
.param high=6.5n
.param idle_us=1u
.param idle_ms=1m
.param settle=1m
.param prime_1={low}
.param timed_1={prime_1 + high + low}
.param prime_2={timed_1 + high + low}
.param timed_2={prime_2 + high + idle_us}
.param prime_3={timed_2 + high + low}
.param timed_3={prime_3 + high + idle_ms}
.param standby={timed_3 + high + edge}
.param above={vdd/2 + lsb/2}
.param below={vdd/2 - lsb/2}

veval eval 0 pwl(0 0
+ {prime_1} 0 {prime_1 + edge} {prime * vdd} {prime_1 + high} {prime * vdd} {prime_1 + high + edge} 0
+ {timed_1} 0 {timed_1 + edge} {vdd} {timed_1 + high} {vdd} {timed_1 + high + edge} 0
+ {prime_2} 0 {prime_2 + edge} {prime * vdd} {prime_2 + high} {prime * vdd} {prime_2 + high + edge} 0
+ {timed_2} 0 {timed_2 + edge} {vdd} {timed_2 + high} {vdd} {timed_2 + high + edge} 0
+ {prime_3} 0 {prime_3 + edge} {prime * vdd} {prime_3 + high} {prime * vdd} {prime_3 + high + edge} 0
+ {timed_3} 0 {timed_3 + edge} {vdd} {timed_3 + high} {vdd} {timed_3 + high + edge} 0)

* INPUTS
* 1 LSB at 1.62 V about VDD/2, from ideal sources. VDD/2 lies above the column's m = 2 common mode of
* about 0.45 VDD, where the decision is slower.
vinp inp 0 pwl(0 {below}
+ {timed_1 - lead} {below} {timed_1 - lead + edge} {above} {prime_2 - lead} {above} {prime_2 - lead + edge} {below}
+ {timed_2 - lead} {below} {timed_2 - lead + edge} {above} {prime_3 - lead} {above} {prime_3 - lead + edge} {below}
+ {timed_3 - lead} {below} {timed_3 - lead + edge} {above})
vinn inn 0 pwl(0 {above}
+ {timed_1 - lead} {above} {timed_1 - lead + edge} {below} {prime_2 - lead} {below} {prime_2 - lead + edge} {above}
+ {timed_2 - lead} {above} {timed_2 - lead + edge} {below} {prime_3 - lead} {below} {prime_3 - lead + edge} {above}
+ {timed_3 - lead} {above} {timed_3 - lead + edge} {below})

xdut inp inn eval pd out vdd vss strongarm

* STEP CONTROL
* The idle spells pass in steps of up to 1 us. Steps grown that long ring through a decision: OUT was
* thrown back to its old state in 47 of 120 mismatch samples, and the 1 us delay read 9 % short.
* The sources below drive nothing and only set time points 10 ps to 50 ps apart through every
* evaluation and the precharge after it, and before the standby reading.
vmark1 mark1 0 pulse(0 1 0 10p 10p 30p 100p {(prime_2 + high + 2n) / 100p})
vmark2 mark2 0 pulse(0 1 {timed_2} 10p 10p 30p 100p {(prime_3 + high + 2n - timed_2) / 100p})
vmark3 mark3 0 pulse(0 1 {timed_3} 10p 10p 30p 100p {(high + 2n) / 100p})
vmark4 mark4 0 pulse(0 1 {standby + settle - 3n} 10p 10p 30p 100p 30)

* Control commands take no parameters, so they read these vectors.
.csparam edge_primed={timed_1}
.csparam edge_idle_us={timed_2}
.csparam edge_idle_ms={timed_3}
.csparam cycle_start={timed_1 - low}
.csparam cycle_end={timed_1 + high}
.csparam settled={standby + settle - 1n}
.csparam stop={standby + settle}

* A timed decision counts only when OUT is within 10 % of VSS just before its EVAL edge, that is when
* the evaluation before it decided the other way. Otherwise its delay is left unprinted, so that the
* run gives the row no value and the row fails.
.control
tran 10p $&stop 0 1u
let half = v(vdd)[0] / 2
let rail = v(vdd)[0] / 10

* PRIMED DECISION
meas tran out_primed find v(out) at=$&edge_primed
let out_primed_pct = 100 * out_primed / v(vdd)[0]
echo "out_primed_pct = $&out_primed_pct"
let timed = 0
if out_primed < rail
  meas tran delay_primed trig v(eval) val=$&half rise=1 td=$&edge_primed targ v(out) val=$&half rise=1 td=$&edge_primed
  let delay_ns = 1e9 * delay_primed
  echo "delay_ns = $&delay_ns"
  let timed = timed + 1
end

* AFTER 1 US
meas tran out_idle_us find v(out) at=$&edge_idle_us
let out_idle_us_pct = 100 * out_idle_us / v(vdd)[0]
echo "out_idle_us_pct = $&out_idle_us_pct"
if out_idle_us < rail
  meas tran delay_idle_us trig v(eval) val=$&half rise=1 td=$&edge_idle_us targ v(out) val=$&half rise=1 td=$&edge_idle_us
  let delay_idle_us_ns = 1e9 * delay_idle_us
  echo "delay_idle_us_ns = $&delay_idle_us_ns"
  let timed = timed + 1
end

* AFTER 1 MS
meas tran out_idle_ms find v(out) at=$&edge_idle_ms
let out_idle_ms_pct = 100 * out_idle_ms / v(vdd)[0]
echo "out_idle_ms_pct = $&out_idle_ms_pct"
if out_idle_ms < rail
  meas tran delay_idle_ms trig v(eval) val=$&half rise=1 td=$&edge_idle_ms targ v(out) val=$&half rise=1 td=$&edge_idle_ms
  let delay_idle_ms_ns = 1e9 * delay_idle_ms
  echo "delay_idle_ms_ns = $&delay_idle_ms_ns"
  let timed = timed + 1
end

* IDLE RATIO
if timed = 3
  let slowest = delay_idle_us_ns
  if delay_idle_ms_ns > slowest
    let slowest = delay_idle_ms_ns
  end
  let idle_ratio_pct = 100 * slowest / delay_ns
  echo "idle_ratio_pct = $&idle_ratio_pct"
end

* ENERGY
* The cycle of the primed decision, from the EVAL fall that ends the priming evaluation. VSS and PD
* stay at 0 V through it, and the mark sources carry no current, so they deliver nothing.
let power_vdd = -v(vdd) * i(vvdd)
let power_inputs = -v(inp) * i(vinp) - v(inn) * i(vinn)
let power_eval = -v(eval) * i(veval)
meas tran energy_vdd integ power_vdd from=$&cycle_start to=$&cycle_end
meas tran energy_inputs integ power_inputs from=$&cycle_start to=$&cycle_end
meas tran energy_eval integ power_eval from=$&cycle_start to=$&cycle_end
let energy_vdd_fj = 1e15 * energy_vdd
let energy_inputs_fj = 1e15 * energy_inputs
let energy_eval_fj = 1e15 * energy_eval
let energy_fj = energy_vdd_fj + energy_inputs_fj + energy_eval_fj
echo "energy_vdd_fj = $&energy_vdd_fj"
echo "energy_inputs_fj = $&energy_inputs_fj"
echo "energy_eval_fj = $&energy_eval_fj"
echo "energy_fj = $&energy_fj"

* TAIL REFERENCE
* Settled after 1 ms with EVAL low, so the supply current is the reference branch and leakage.
meas tran reference find i(vvdd) at=$&edge_idle_ms
let reference_ua = -1e6 * reference
echo "reference_ua = $&reference_ua"

* STANDBY
meas tran standby_current find i(vvdd) at=$&settled
let standby_na = -1e9 * standby_current
echo "standby_na = $&standby_na"
.endc
.end
