decap capacitance

vvss vss 0 0
vvdd vdd 0 dc {vdd} ac 1

xdut vdd vss decap

.control
ac lin 1 1meg 1meg
let capacitance_ff = -imag(i(vvdd)) / (2 * pi * 1meg) * 1e15
echo "capacitance_ff = $&capacitance_ff"
.endc
.end
