mirror gate after idle

vvdd vdd 0 {vdd}
vvss vss 0 0

* PHASES
* EVAL switches the 4 uA reference, as the comparator tail does, and is low for 5.5 ns, then 1 ms,
* then 5.5 ns with the gate pulled to VSS. The 40 fF stands for the tail gate's load.
.param short_end = 35.6n
.param long_start = 60.1n
.param long_end = {long_start + 1m}
.param pull_start = {long_end + 30n}
.param pull_end = {pull_start + 5.5n}
veval eval 0 pwl(0 0 1n {vdd} 30n {vdd} 30.1n 0 {short_end} 0 {short_end + 0.1n} {vdd} 60n {vdd} {long_start} 0
+ {long_end} 0 {long_end + 0.1n} {vdd} {pull_start - 0.1n} {vdd} {pull_start} 0 {pull_end} 0 {pull_end + 0.1n} {vdd})
vpull pull 0 pwl(0 0 {pull_start} 0 {pull_start + 0.1n} 1 {pull_end} 1 {pull_end + 0.1n} 0)
gref vdd ref eval 0 {4u / vdd}
cload ref vss 40f
spull ref vss pull 0 pulldown
.model pulldown sw vt=0.5 vh=0.1 ron=100 roff=1e12

* The output is held at VDD/2 and its current is watched.
vout out_force 0 {vdd/2}
vmeter out_force out 0

xdut ref out vss mirror

* Control commands take no parameters, so the edges stand below as numbers.
.control
tran 0.05n 1.0001256m 0 10n
let iout = i(vmeter)
meas tran steady find iout at=29.9n
meas tran gate_steady find v(ref) at=29.9n
meas tran gate_short find v(ref) at=35.6n
meas tran gate_long find v(ref) at=1.0000601m
let target = 0.9 * steady
meas tran back_short when iout=target rise=1 td=35.7n
meas tran back_long when iout=target rise=1 td=1.0000602m
meas tran back_pulled when iout=target rise=1 td=1.0000957m
let short_drop_mv = (gate_steady - gate_short) * 1000
let long_drop_mv = (gate_steady - gate_long) * 1000
let recovery_short_ns = (back_short - 35.7n) * 1e9
let recovery_long_ns = (back_long - 1.0000602m) * 1e9
let recovery_pulled_ns = (back_pulled - 1.0000957m) * 1e9
echo "short_drop_mv = $&short_drop_mv"
echo "long_drop_mv = $&long_drop_mv"
echo "recovery_short_ns = $&recovery_short_ns"
echo "recovery_long_ns = $&recovery_long_ns"
echo "recovery_pulled_ns = $&recovery_pulled_ns"
.endc
.end
