switch path resistance

vvdd vdd 0 {vdd}
vvss vss 0 0
ven en 0 {vdd}
venb enb 0 0
vlow low 0 0
vhigh high 0 {vdd}

* Each output is held at VDD/2, so the inverter and the transmission gate carry the path current in series.
* With its input low the first copy pulls its output up; with its input high the second pulls down.
vrise rise_force 0 {vdd/2}
vrise_meter rise_force rise 0
xrise low rise en enb vdd vss switch

vfall fall_force 0 {vdd/2}
vfall_meter fall_force fall 0
xfall high fall en enb vdd vss switch

.control
op
let rise_kohm = (v(vdd) - v(rise)) / -i(vrise_meter) / 1000
let fall_kohm = v(fall) / i(vfall_meter) / 1000
echo "rise_kohm = $&rise_kohm"
echo "fall_kohm = $&fall_kohm"
.endc
.end
