mirror current ratio

vvdd vdd 0 {vdd}
vvss vss 0 0
iref vdd ref 10u

* The output is held at VDD/2, where the comparator tail sits early in a decision.
vout out_force 0 {vdd/2}
vmeter out_force out 0

xdut ref out vss mirror

.control
op
let ratio = i(vmeter) / 10u
echo "ratio = $&ratio"
.endc
.end
