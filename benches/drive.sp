row plate drive settling

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* PHASES
* Two phases, each with a write through the bitlines and then a rising edge on IN and EN at once, as
* at the column's wordline edge, 2 ns after WWL falls. The first writes W = 1 with TH = 1 and the
* second W = 0 with TH = 0.
* The plates are read 3 ns after the edge and again 15 ns after it, where they count as final.
.param edge=50p
.param pulse=2n
.param lead=0.5n
.param hold=0.5n
.param wait=2n
.param read=3n
.param final=15n
.param phase_1=0.5n
.param phase_2=22n
.param stop=43.5n
.param driven={lead + pulse + edge + hold}
.param rise_1={phase_1 + lead + pulse + edge + wait}
.param rise_2={phase_2 + lead + pulse + edge + wait}

vwwl wwl 0 pwl(0 0
+ {phase_1 + lead} 0 {phase_1 + lead + edge} {vdd} {phase_1 + lead + pulse} {vdd} {phase_1 + lead + pulse + edge} 0
+ {phase_2 + lead} 0 {phase_2 + lead + edge} {vdd} {phase_2 + lead + pulse} {vdd} {phase_2 + lead + pulse + edge} 0)
vin in 0 pwl(0 0 {rise_1} 0 {rise_1 + edge} {vdd} {rise_1 + final + 1n} {vdd} {rise_1 + final + 1n + edge} 0
+ {rise_2} 0 {rise_2 + edge} {vdd})
ven en 0 pwl(0 0 {rise_1} 0 {rise_1 + edge} {vdd} {rise_1 + final + 1n} {vdd} {rise_1 + final + 1n + edge} 0
+ {rise_2} 0 {rise_2 + edge} {vdd})
vth th 0 pwl(0 {vdd} {phase_2} {vdd} {phase_2 + edge} 0)
vthb thb 0 pwl(0 0 {phase_2} 0 {phase_2 + edge} {vdd})

* WRITE DRIVERS
* As in benches/write.sp, a source behind 1 kOhm on each bitline, with the other 15 rows' 24 fF.
vdrive_wbl drive_wbl 0 pwl(0 {vdd} {phase_2} {vdd} {phase_2 + edge} 0 {phase_2 + driven} 0 {phase_2 + driven + edge} {vdd})
vdrive_wblb drive_wblb 0 pwl(0 {vdd} {phase_1} {vdd} {phase_1 + edge} 0 {phase_1 + driven} 0 {phase_1 + driven + edge} {vdd})
rdrive_wbl drive_wbl wbl 1k
rdrive_wblb drive_wblb wblb 1k
.param cbitline=24f
cwbl wbl vss {cbitline}
cwblb wblb vss {cbitline}

* PLATE LOADS
* Each bottom plate carries its unit, 19.8 fF, and its share of the plate's parasitics, 1 fF, both
* taken to VSS. TOP and REF move by less than a sixteenth of a plate's step, so VSS stands for them.
cunit_bp bp vss 19.8f
cwiring_bp bp vss 1f
cunit_bpr bpr vss 19.8f
cwiring_bpr bpr vss 1f

xdut wwl wbl wblb in en th thb bp bpr w wb vdd vss cim_row

.csparam read_1={rise_1 + read}
.csparam final_1={rise_1 + final}
.csparam read_2={rise_2 + read}
.csparam final_2={rise_2 + final}
.csparam stop={stop}

* LSB
* An error dV on every bottom plate of a plate moves it by 16 dV Cu / (16 Cu + Cp), and 1 LSB is
* VDD Cu / (16 Cu + Cp), so sixteen rows that err alike give 16 dV / VDD LSB. Each row's error is
* counted as if all sixteen erred alike.
.control
tran 5p $&stop 0 20p
let top = v(vdd)[0]

* W = 1, TH = 1
meas tran bp_read_1 find v(bp) at=$&read_1
meas tran bp_final_1 find v(bp) at=$&final_1
meas tran bpr_read_1 find v(bpr) at=$&read_1
meas tran bpr_final_1 find v(bpr) at=$&final_1
let bp_error_1 = 16 * abs(bp_read_1 - bp_final_1) / top
let bpr_error_1 = 16 * abs(bpr_read_1 - bpr_final_1) / top

* W = 0, TH = 0
meas tran bp_read_2 find v(bp) at=$&read_2
meas tran bp_final_2 find v(bp) at=$&final_2
meas tran bpr_read_2 find v(bpr) at=$&read_2
meas tran bpr_final_2 find v(bpr) at=$&final_2
let bp_error_2 = 16 * abs(bp_read_2 - bp_final_2) / top
let bpr_error_2 = 16 * abs(bpr_read_2 - bpr_final_2) / top

* WORSE CASE
let top_settle_error_lsb = bp_error_1
if bp_error_2 > top_settle_error_lsb
  let top_settle_error_lsb = bp_error_2
end
let ref_settle_error_lsb = bpr_error_1
if bpr_error_2 > ref_settle_error_lsb
  let ref_settle_error_lsb = bpr_error_2
end
let settle_error_lsb = top_settle_error_lsb
if ref_settle_error_lsb > settle_error_lsb
  let settle_error_lsb = ref_settle_error_lsb
end
echo "top_settle_error_lsb = $&top_settle_error_lsb"
echo "ref_settle_error_lsb = $&ref_settle_error_lsb"
echo "settle_error_lsb = $&settle_error_lsb"
.endc
.end
