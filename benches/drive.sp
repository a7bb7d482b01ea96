row plate drive settling and energy

* SUPPLIES
* The EN driver and the lone row each have a supply of their own, so that their energy can be told
* apart from that of the sixteen rows.
vvdd vdd 0 {vdd}
vvdd_driver vdd_driver 0 {vdd}
vvdd_lone vdd_lone 0 {vdd}
vvss vss 0 0

* PHASES
* Two phases, each with a write through the bitlines and then a rising edge on every IN and on EN at
* once, as at the column's wordline edge, 2 ns after WWL falls. The first writes W = 1 with TH = 1 and
* the second W = 0 with TH = 0. The plates are read 3 ns after the edge and again 15 ns after it, where
* they count as final, and the inputs fall 16 ns after the edge.
.param edge=50p
.param wordline_edge=100p
.param pulse=2n
.param lead=0.5n
.param hold=0.5n
.param wait=2n
.param read=3n
.param final=15n
.param high=16n
.param phase_1=0.5n
.param phase_2=22n
.param stop=44.5n
.param driven={lead + pulse + edge + hold}
.param rise_1={phase_1 + lead + pulse + edge + wait}
.param rise_2={phase_2 + lead + pulse + edge + wait}

vwwl wwl 0 pwl(0 0
+ {phase_1 + lead} 0 {phase_1 + lead + edge} {vdd} {phase_1 + lead + pulse} {vdd} {phase_1 + lead + pulse + edge} 0
+ {phase_2 + lead} 0 {phase_2 + lead + edge} {vdd} {phase_2 + lead + pulse} {vdd} {phase_2 + lead + pulse + edge} 0)
vth th 0 pwl(0 {vdd} {phase_2} {vdd} {phase_2 + edge} 0)
vthb thb 0 pwl(0 0 {phase_2} 0 {phase_2 + edge} {vdd})

* WORDLINES
* Every IN is driven from a pulse source through 2 kOhm with 100 ps edges, standing for the array's row
* driver, and so is the lone row's EN. The column's EN pin is driven by an ideal source, as the
* column's own input gates are.
vwordline wordline 0 pwl(0 0
+ {rise_1} 0 {rise_1 + wordline_edge} {vdd} {rise_1 + high} {vdd} {rise_1 + high + wordline_edge} 0
+ {rise_2} 0 {rise_2 + wordline_edge} {vdd} {rise_2 + high} {vdd} {rise_2 + high + wordline_edge} 0)
vwordline_lone wordline_lone 0 pwl(0 0
+ {rise_1} 0 {rise_1 + wordline_edge} {vdd} {rise_1 + high} {vdd} {rise_1 + high + wordline_edge} 0
+ {rise_2} 0 {rise_2 + wordline_edge} {vdd} {rise_2 + high} {vdd} {rise_2 + high + wordline_edge} 0)
vref_lone ref_lone 0 pwl(0 0
+ {rise_1} 0 {rise_1 + wordline_edge} {vdd} {rise_1 + high} {vdd} {rise_1 + high + wordline_edge} 0
+ {rise_2} 0 {rise_2 + wordline_edge} {vdd} {rise_2 + high} {vdd} {rise_2 + high + wordline_edge} 0)
ven en 0 pwl(0 0
+ {rise_1} 0 {rise_1 + wordline_edge} {vdd} {rise_1 + high} {vdd} {rise_1 + high + wordline_edge} 0
+ {rise_2} 0 {rise_2 + wordline_edge} {vdd} {rise_2 + high} {vdd} {rise_2 + high + wordline_edge} 0)

* WRITE DRIVERS
* One source on each bitline writes all seventeen rows at once. It drives through 100 Ohm, since
* seventeen latches pull against a 1 kOhm driver by more than a write can take.
vdrive_wbl drive_wbl 0 pwl(0 {vdd} {phase_2} {vdd} {phase_2 + edge} 0 {phase_2 + driven} 0 {phase_2 + driven + edge} {vdd})
vdrive_wblb drive_wblb 0 pwl(0 {vdd} {phase_1} {vdd} {phase_1 + edge} 0 {phase_1 + driven} 0 {phase_1 + driven + edge} {vdd})
rdrive_wbl drive_wbl wbl 100
rdrive_wblb drive_wblb wblb 100

* ROWS
* Each bottom plate carries its unit, 19.8 fF, and its share of the plate's parasitics, 1 fF, both
* taken to VSS. TOP and REF move by less than a sixteenth of a plate's step, so VSS stands for them.
* Rows 4 to 11 are mirrored, as in the column.
.subckt plain_row wordline line th thb wwl wbl wblb vdd vss
rin wordline in 2k
xrow wwl wbl wblb in line th thb bp bpr w wb vdd vss cim_row
cunit_bp bp vss 19.8f
cwiring_bp bp vss 1f
cunit_bpr bpr vss 19.8f
cwiring_bpr bpr vss 1f
.ends
.subckt mirror_row wordline line th thb wwl wbl wblb vdd vss
rin wordline in 2k
xrow wwl wbl wblb in line th thb bp bpr w wb vdd vss cim_row_mirror
cunit_bp bp vss 19.8f
cwiring_bp bp vss 1f
cunit_bpr bpr vss 19.8f
cwiring_bpr bpr vss 1f
.ends

xdriver en line vdd_driver vss en_driver
xr0 wordline line th thb wwl wbl wblb vdd vss plain_row
xr1 wordline line th thb wwl wbl wblb vdd vss plain_row
xr2 wordline line th thb wwl wbl wblb vdd vss plain_row
xr3 wordline line th thb wwl wbl wblb vdd vss plain_row
xr4 wordline line th thb wwl wbl wblb vdd vss mirror_row
xr5 wordline line th thb wwl wbl wblb vdd vss mirror_row
xr6 wordline line th thb wwl wbl wblb vdd vss mirror_row
xr7 wordline line th thb wwl wbl wblb vdd vss mirror_row
xr8 wordline line th thb wwl wbl wblb vdd vss mirror_row
xr9 wordline line th thb wwl wbl wblb vdd vss mirror_row
xr10 wordline line th thb wwl wbl wblb vdd vss mirror_row
xr11 wordline line th thb wwl wbl wblb vdd vss mirror_row
xr12 wordline line th thb wwl wbl wblb vdd vss plain_row
xr13 wordline line th thb wwl wbl wblb vdd vss plain_row
xr14 wordline line th thb wwl wbl wblb vdd vss plain_row
xr15 wordline line th thb wwl wbl wblb vdd vss plain_row

* LONE ROW
* A row of its own, whose EN comes through 2 kOhm like its IN, for the row's energy per cycle.
rref_lone ref_lone en_lone 2k
xlone wordline_lone en_lone th thb wwl wbl wblb vdd_lone vss plain_row

.csparam read_1={rise_1 + read}
.csparam final_1={rise_1 + final}
.csparam read_2={rise_2 + read}
.csparam final_2={rise_2 + final}
.csparam cycle_1={rise_1 - 0.5n}
.csparam cycle_1_end={rise_1 + high + 0.9n}
.csparam cycle_2={rise_2 - 0.5n}
.csparam cycle_2_end={rise_2 + high + 0.9n}
.csparam stop={stop}

* LSB
* An error dV on every bottom plate of a plate moves it by 16 dV Cu / (16 Cu + Cp), and 1 LSB is
* VDD Cu / (16 Cu + Cp), so sixteen rows that err alike give 16 dV / VDD LSB. Each row's error is
* counted as if all sixteen erred alike, and the worst row of each plate is taken.
*
* ENERGY
* Each source's energy is the integral of the power it delivers over one cycle, from 0.5 ns before
* the edge to 0.9 ns after the inputs fall, when the plates are back at VSS. The lone row takes its
* energy from its supply, its IN and its EN, and prints each share. The EN driver takes its own from
* its supply and its EN pin, in the first phase with every REF unit enabled and in the second with
* TH = 0.
.control
tran 5p $&stop 0 20p
let top = v(vdd)[0]
let top_settle_error_lsb = 0
let ref_settle_error_lsb = 0
foreach row xr0 xr1 xr2 xr3 xr4 xr5 xr6 xr7 xr8 xr9 xr10 xr11 xr12 xr13 xr14 xr15
  meas tran bp_read_1 find v({$row}.bp) at=$&read_1
  meas tran bp_final_1 find v({$row}.bp) at=$&final_1
  meas tran bpr_read_1 find v({$row}.bpr) at=$&read_1
  meas tran bpr_final_1 find v({$row}.bpr) at=$&final_1
  meas tran bp_read_2 find v({$row}.bp) at=$&read_2
  meas tran bp_final_2 find v({$row}.bp) at=$&final_2
  meas tran bpr_read_2 find v({$row}.bpr) at=$&read_2
  meas tran bpr_final_2 find v({$row}.bpr) at=$&final_2
  let bp_error = 16 * abs(bp_read_1 - bp_final_1) / top
  if 16 * abs(bp_read_2 - bp_final_2) / top > bp_error
    let bp_error = 16 * abs(bp_read_2 - bp_final_2) / top
  end
  let bpr_error = 16 * abs(bpr_read_1 - bpr_final_1) / top
  if 16 * abs(bpr_read_2 - bpr_final_2) / top > bpr_error
    let bpr_error = 16 * abs(bpr_read_2 - bpr_final_2) / top
  end
  if bp_error > top_settle_error_lsb
    let top_settle_error_lsb = bp_error
  end
  if bpr_error > ref_settle_error_lsb
    let ref_settle_error_lsb = bpr_error
  end
end
let settle_error_lsb = top_settle_error_lsb
if ref_settle_error_lsb > settle_error_lsb
  let settle_error_lsb = ref_settle_error_lsb
end
echo "top_settle_error_lsb = $&top_settle_error_lsb"
echo "ref_settle_error_lsb = $&ref_settle_error_lsb"
echo "settle_error_lsb = $&settle_error_lsb"

let lone_power = -v(vdd_lone) * i(vvdd_lone) - v(wordline_lone) * i(vwordline_lone) - v(ref_lone) * i(vref_lone)
let driver_power = -v(vdd_driver) * i(vvdd_driver) - v(en) * i(ven)
let lone_supply_power = -v(vdd_lone) * i(vvdd_lone)
let lone_in_power = -v(wordline_lone) * i(vwordline_lone)
meas tran lone_energy integ lone_power from=$&cycle_1 to=$&cycle_1_end
meas tran lone_supply_energy integ lone_supply_power from=$&cycle_1 to=$&cycle_1_end
meas tran lone_in_energy integ lone_in_power from=$&cycle_1 to=$&cycle_1_end
meas tran driver_units_energy integ driver_power from=$&cycle_1 to=$&cycle_1_end
meas tran driver_energy integ driver_power from=$&cycle_2 to=$&cycle_2_end
let row_energy_fj = 1e15 * lone_energy
let row_supply_energy_fj = 1e15 * lone_supply_energy
let row_in_energy_fj = 1e15 * lone_in_energy
let row_en_energy_fj = 1e15 * (lone_energy - lone_supply_energy - lone_in_energy)
let en_driver_units_energy_fj = 1e15 * driver_units_energy
let en_driver_energy_fj = 1e15 * driver_energy
echo "row_energy_fj = $&row_energy_fj"
echo "row_supply_energy_fj = $&row_supply_energy_fj"
echo "row_in_energy_fj = $&row_in_energy_fj"
echo "row_en_energy_fj = $&row_en_energy_fj"
echo "en_driver_units_energy_fj = $&en_driver_units_energy_fj"
echo "en_driver_energy_fj = $&en_driver_energy_fj"
.endc
.end
