row latch write

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* PHASES
* Two sequences, each from a state forced through W and WB: from W = 1 a write of 0 and then of 1,
* from W = 0 a write of 1 and then of 0. In each write the data reaches the bitlines 0.5 ns before
* WWL rises and leaves them 0.5 ns after it falls. WWL is high for the datasheet's 2 ns write pulse,
* 50 % to 50 %, and each write is judged 2 ns after WWL falls.
.param edge=50p
.param pulse=2n
.param lead=0.5n
.param hold=0.5n
.param settle=2n
.param release=0.8n
.param start_1=0
.param write_1=1n
.param write_2=6n
.param start_2=11n
.param write_3=12n
.param write_4=17n
.param stop=22n
.param driven={lead + pulse + edge + hold}

vwwl wwl 0 pwl(0 0
+ {write_1 + lead} 0 {write_1 + lead + edge} {vdd} {write_1 + lead + pulse} {vdd} {write_1 + lead + pulse + edge} 0
+ {write_2 + lead} 0 {write_2 + lead + edge} {vdd} {write_2 + lead + pulse} {vdd} {write_2 + lead + pulse + edge} 0
+ {write_3 + lead} 0 {write_3 + lead + edge} {vdd} {write_3 + lead + pulse} {vdd} {write_3 + lead + pulse + edge} 0
+ {write_4 + lead} 0 {write_4 + lead + edge} {vdd} {write_4 + lead + pulse} {vdd} {write_4 + lead + pulse + edge} 0)

* KNOWN STATE
* A switch of 10 Ohm holds W and WB at their levels until 0.8 ns into each sequence.
vforce force 0 pwl(0 1 {start_1 + release} 1 {start_1 + release + edge} 0
+ {start_2} 0 {start_2 + edge} 1 {start_2 + release} 1 {start_2 + release + edge} 0)
vset_w set_w 0 pwl(0 {vdd} {start_2} {vdd} {start_2 + edge} 0)
vset_wb set_wb 0 pwl(0 0 {start_2} 0 {start_2 + edge} {vdd})
sset_w set_w w force 0 forcing
sset_wb set_wb wb force 0 forcing
.model forcing sw vt=0.5 vh=0.1 ron=10 roff=1e15

* WRITE DRIVERS
* Each bitline is driven from a source behind 1 kOhm and rests at VDD. A write of 0 pulls WBL low,
* a write of 1 pulls WBLB low.
vdrive_wbl drive_wbl 0 pwl(0 {vdd}
+ {write_1} {vdd} {write_1 + edge} 0 {write_1 + driven} 0 {write_1 + driven + edge} {vdd}
+ {write_4} {vdd} {write_4 + edge} 0 {write_4 + driven} 0 {write_4 + driven + edge} {vdd})
vdrive_wblb drive_wblb 0 pwl(0 {vdd}
+ {write_2} {vdd} {write_2 + edge} 0 {write_2 + driven} 0 {write_2 + driven + edge} {vdd}
+ {write_3} {vdd} {write_3 + edge} 0 {write_3 + driven} 0 {write_3 + driven + edge} {vdd})
rdrive_wbl drive_wbl wbl 1k
rdrive_wblb drive_wblb wblb 1k

* BITLINE LOAD
* The other 15 rows add about 1.6 fF each to a bitline, 24 fF in all. Their access device's drain
* gives 0.30 fF of junction at zero bias, 0.42 um by 0.29 um of diffusion at cjs 1.34 fF/um2 with
* 1.0 um of field edge at cjsws 0.037 fF/um and 0.42 um of gate edge at cjswgs 0.24 fF/um, and
* 0.10 fF of gate overlap at cgdo 0.245 fF/um, from the kit's nfet_01v8 model at tt. The bitline,
* a minimum-width met2 line over the 6.46 um row pitch, gives 1.15 fF from Magic's sky130A rules,
* 0.49 fF of fringe to the substrate and 0.65 fF of sidewall to a neighbour on each side at 0.14 um.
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

.csparam judge_1={write_1 + lead + pulse + edge + settle}
.csparam judge_2={write_2 + lead + pulse + edge + settle}
.csparam judge_3={write_3 + lead + pulse + edge + settle}
.csparam judge_4={write_4 + lead + pulse + edge + settle}
.csparam stop={stop}

* A write lands when W and WB are each within 10 % of VDD of their new rails.
.control
tran 5p $&stop 0 20p
let top = v(vdd)[0]
let low = 0.1 * top
let high = 0.9 * top
let failed_writes = 0

* FIRST SEQUENCE, WRITE 0
meas tran w_1 find v(w) at=$&judge_1
meas tran wb_1 find v(wb) at=$&judge_1
if w_1 > low or wb_1 < high
  let failed_writes = failed_writes + 1
end

* FIRST SEQUENCE, WRITE 1
meas tran w_2 find v(w) at=$&judge_2
meas tran wb_2 find v(wb) at=$&judge_2
if w_2 < high or wb_2 > low
  let failed_writes = failed_writes + 1
end

* SECOND SEQUENCE, WRITE 1
meas tran w_3 find v(w) at=$&judge_3
meas tran wb_3 find v(wb) at=$&judge_3
if w_3 < high or wb_3 > low
  let failed_writes = failed_writes + 1
end

* SECOND SEQUENCE, WRITE 0
meas tran w_4 find v(w) at=$&judge_4
meas tran wb_4 find v(wb) at=$&judge_4
if w_4 > low or wb_4 < high
  let failed_writes = failed_writes + 1
end

echo "failed_writes = $&failed_writes"
.endc
.end
