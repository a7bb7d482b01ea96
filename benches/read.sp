row latch read

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* PHASES
* Two reads, each from a state forced through W and WB: first of W = 0, then of W = 1. The bitlines
* are precharged until 0.2 ns before WWL rises and then float. WWL is high for the datasheet's 2 ns
* read time, 50 % to 50 %, and the split is read at its falling 50 % point. Each read is judged
* 2 ns after WWL falls.
.param edge=50p
.param pulse=2n
.param release=0.8n
.param precharged=1.8n
.param rise=2n
.param settle=2n
.param read_1=0
.param read_2=7n
.param stop=14n

vwwl wwl 0 pwl(0 0
+ {read_1 + rise} 0 {read_1 + rise + edge} {vdd} {read_1 + rise + pulse} {vdd} {read_1 + rise + pulse + edge} 0
+ {read_2 + rise} 0 {read_2 + rise + edge} {vdd} {read_2 + rise + pulse} {vdd} {read_2 + rise + pulse + edge} 0)

* KNOWN STATE
* A switch of 10 Ohm holds W and WB at their levels until 0.8 ns into each read.
vforce force 0 pwl(0 1 {read_1 + release} 1 {read_1 + release + edge} 0
+ {read_2} 0 {read_2 + edge} 1 {read_2 + release} 1 {read_2 + release + edge} 0)
vset_w set_w 0 pwl(0 0 {read_2} 0 {read_2 + edge} {vdd})
vset_wb set_wb 0 pwl(0 {vdd} {read_2} {vdd} {read_2 + edge} 0)
sset_w set_w w force 0 forcing
sset_wb set_wb wb force 0 forcing
.model forcing sw vt=0.5 vh=0.1 ron=10 roff=1e15

* PRECHARGE
* Each bitline reaches VDD through a switch of 1 kOhm.
vprecharge precharge 0 pwl(0 1 {read_1 + precharged} 1 {read_1 + precharged + edge} 0
+ {read_2} 0 {read_2 + edge} 1 {read_2 + precharged} 1 {read_2 + precharged + edge} 0)
sprecharge_wbl vdd wbl precharge 0 precharging
sprecharge_wblb vdd wblb precharge 0 precharging
.model precharging sw vt=0.5 vh=0.1 ron=1k roff=1e15

* BITLINE LOAD
* The other 15 rows' share, as estimated in benches/write.sp.
.param cbitline=24f
cwbl wbl vss {cbitline}
cwblb wblb vss {cbitline}

* IDLE DRIVERS
* IN is held low through 2 kOhm, as the array's row driver holds an idle wordline.
vin in_drive 0 0
rin in_drive in 2k
ven en 0 0
vth th 0 0
vthb thb 0 {vdd}

xdut wwl wbl wblb in en th thb bp bpr w wb vdd vss cim_row

.csparam split_1={read_1 + rise + pulse + edge / 2}
.csparam split_2={read_2 + rise + pulse + edge / 2}
.csparam judge_1={read_1 + rise + pulse + edge + settle}
.csparam judge_2={read_2 + rise + pulse + edge + settle}
.csparam stop={stop}

* A read keeps the cell when W and WB are each within 10 % of VDD of their rails. The split is that
* of the bitline on the side that holds 1 over the one on the side that holds 0, so a read that
* pulls the wrong bitline gives a negative split.
.control
tran 5p $&stop 0 20p
let top = v(vdd)[0]
let low = 0.1 * top
let high = 0.9 * top
let read_flips = 0

* STORED 0
meas tran wbl_1 find v(wbl) at=$&split_1
meas tran wblb_1 find v(wblb) at=$&split_1
let split_stored_0_mv = 1000 * (wblb_1 - wbl_1)
meas tran w_1 find v(w) at=$&judge_1
meas tran wb_1 find v(wb) at=$&judge_1
if w_1 > low or wb_1 < high
  let read_flips = read_flips + 1
end

* STORED 1
meas tran wbl_2 find v(wbl) at=$&split_2
meas tran wblb_2 find v(wblb) at=$&split_2
let split_stored_1_mv = 1000 * (wbl_2 - wblb_2)
meas tran w_2 find v(w) at=$&judge_2
meas tran wb_2 find v(wb) at=$&judge_2
if w_2 < high or wb_2 > low
  let read_flips = read_flips + 1
end

* SMALLER SPLIT
let bitline_split_mv = split_stored_0_mv
if split_stored_1_mv < bitline_split_mv
  let bitline_split_mv = split_stored_1_mv
end
echo "split_stored_0_mv = $&split_stored_0_mv"
echo "split_stored_1_mv = $&split_stored_1_mv"
echo "read_flips = $&read_flips"
echo "bitline_split_mv = $&bitline_split_mv"
.endc
.end
