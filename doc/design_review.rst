Design review
=============

We keep here the faults found in the plan before design work, with the second review's cases, and how the project covers each. The plan's own account is the design review of the stenmag plan. A test marked "not yet" has a row in ``signoff/pending`` until it exists.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Exists
   * - 1
     - One reference driver for four units left ``REF`` one LSB behind ``TOP`` at ss, -40 C, so k = 7 at m = 2 decided 1.
     - high
     - Each row drives its own ``REF`` unit through its own ``EN`` buffer and gate pair.
     - ``mac`` settling error at ss_cold and ss_hot below 0.1 LSB (``settle_error``), decisions at every corner (``wrong_decisions``).
     - not yet
   * - 2
     - A switch primitive for every device gave about 3500 um2 for the column against 2000 um2.
     - high
     - The ``switch`` primitive shares diffusion within one row, with dummies and taps at the row ends only. A ``cim_row`` fits under its two MiM units at a 4.48 um pitch.
     - ``cim_row.area_um2`` at its first sign-off, then the locked ``area`` row. The ``switch`` reference shares diffusion along each row at one finger a contacted-poly pitch, and ``rowdrive``, the row's two drivers, takes 44.7 um2 against the 48 um2 that the row's budget leaves it, held by its area goal.
     - yes, ``cim_row`` at a 9.2 um by 6.46 um pitch
   * - 3
     - The reference gate pair had no complement of ``TH``, so half of it floated, and LVS passed it.
     - high
     - Four inverter pairs drive ``TH[3:0]`` and the complements.
     - ``mac`` runs TH = 0011 and 1100 and checks ``REF`` in both.
     - not yet
   * - 4
     - Doubling one unit of four shifted the offset by only 10 mV to 20 mV, and the whole device at double W moved the trip point outside a +-40 mV ramp.
     - high
     - The fault doubles W on every unit of one input device. The offset bench bisects over +-150 mV down to 0.5 mV.
     - The ``offset_double_w`` fault of the column16 run, and ``known_shift``, the offset bench's search repeated with 60 mV in series with one input, which must read 59 mV to 61 mV.
     - yes
   * - 5
     - A 10 uA standing bias took 29 % of the energy limit and left no margin.
     - high
     - No bias port. The tail mirror's reference branch runs while ``PD`` is low and is counted in the energy. The bench counts every source.
     - ``energy`` deck, with its total compared once with the hand sum.
     - not yet
   * - 6
     - Stretching the unit put contacts between tracks.
     - high
     - The exact W and L are drawn and the remainder to the next track is padded in source, drain and gate extension. A size that cannot be padded is refused.
     - ``tests/sizing.test.tcl`` and ``tests/sizing.magic.tcl`` at L = 0.5 and W = 2.0, with a refused size. ``checks/grid.tcl`` on the diffpair at L = 0.5, run by ``make check``.
     - yes
   * - 7
     - Every latch powered up at its metastable point, and a drifting output looked like a decision.
     - medium
     - Benches write every row first, and every timed evaluation follows one with the opposite result. The timing measure fails when ``OUT`` is not at a rail before the edge.
     - ``mac`` prints ``OUT`` before each timed edge, and a case without the priming evaluation must fail. The ``strongarm`` bench already does so for the comparator, and ``tests/strongarm.test.tcl`` runs it without priming and finds no delay printed.
     - comparator yes, mac not yet
   * - 8
     - A ring check that reads only geometry passed ``ring P`` and a ring procedure that returned early.
     - medium
     - Every params value is checked against its table, and the ring kind is written into the cell as ``stenmag_ring``.
     - ``tests/params.test.tcl`` refuses ``ring P``. ``checks/rings.tcl`` with the ``ring_segment`` and ``ring_early`` faults of the primitives run.
     - yes
   * - 9
     - Separate benches summed to about 98 minutes of simulation on two cores.
     - high
     - One ``mac`` deck per corner, a 9-cycle offset bisection, a 4-row column for the pattern test, shared-diffusion rows, one ngspice thread.
     - The CI log prints each step's wall time, and the note on CI time records whole runs on two cores of the built cells, 1174 s with 903 s for the column16 step, and 1939 s with 1641 s once the offset bench primed every step under both decision histories. A timed column16 run with the column itself is recorded there once the column exists.
     - step times yes, column run not yet
   * - 10
     - The 16 fF parasitic budget on ``TOP`` gave 5.7 % gain error at cap low.
     - medium
     - The budget is 14 fF, and the ``TOP`` trunk runs on met4 over its own units.
     - The cap array's ``top_parasitic`` and ``ref_parasitic`` rows, at most 14 fF on each extracted plate at every corner, then the ``gain_error`` row at ff_cold and ff_hot, and the INL reference compared with ``mac`` at one point.
     - array yes, column not yet

Plan review, round 2
--------------------

The plan's second round of review found three faults in the changed plan. We enter each with the part that it concerns, and finding 11 comes with the row.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Exists
   * - 11
     - On a 0.46 um by 0.34 um grid, the plan's row of 8.96 um by 6.7 um is 19.48 by 19.71 steps and its MiM pitch 9.74 steps, so the grid check fails at every row above row 0 and a mirrored row moves its pins off their tracks. 8.96 um by 6.7 um is also 60.03 um2, over the row's own 60 um2.
     - high
     - The row is 20 by 19 steps, 9.2 um by 6.46 um, and the MiM units sit 4.6 um apart in x and one row pitch apart in y.
     - The ``grid`` check passes on ``cim_row``, ``cim_row_mirror`` and ``cap_array`` in every CI run, and both rows pass DRC, LVS, PEX and LEF at 9.2 um by 6.46 um with every pin but the plates in the same place. The ``cim_row.area_um2`` goal of sign-off reads the drawn extent with the shared half rails, 62.4 um2, and stays pending as a tool row, while ``checks/footprint.tcl`` holds the 59.43 um2 boundary of both rows to it in every CI run.
     - yes

   * - 12
     - A body-tied one-finger dummy at the end of a shared-diffusion row shorts the row's end net to the body. In the row driver the end nets are buffer outputs.
     - high
     - A switch row's end dummy is an off finger listed in the subcircuit, gate and outer diffusion on the body and inner diffusion on the end net. The band also refuses two nets on one column.
     - ``rowdrive``, whose rows start and end on ``INB``, passes LVS in the primitives run. The ``switch_dummy_body`` fault ties the end fingers to the body and lets the band keep the first net on a column, and LVS fails on ``rowdrive``.
     - yes

   * - 13
     - All sixteen ``REF`` units share the ``REF`` top plate and each bottom plate is its own net, so a check that groups units by net sees one group of sixteen. A generator bug that maps group j to rows 4j to 4j + 3 puts the TH = 0011 centroid 26 um from the stack centre, and such a check passes it.
     - medium
     - The ``mimarray`` names each bottom-plate pin by its group and row, writes its map into the cell as ``stenmag_groups``, and refuses a map whose groups do not centre on the array. The ``centroid`` check groups MiM units by the pin that each bottom plate reaches.
     - ``map/reference_rows_stacked`` in ``tests/mimarray.test.tcl`` refuses the stacked map, and ``centroid_mim_unit_moved`` fails a group one step off. The column's check, which traces each ``REF`` bottom plate to its ``TH`` bit, comes with the column.
     - array yes, column not yet

Plan review, round 3
--------------------

The plan's third round measured the built cells against its budgets, with a stand-in column of the extracted cells and a second simulation of each figure, and one reviewer then read the changed plan. We enter findings 14 to 22 with the work that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Exists
   * - 14
     - A stand-in column with the per-row buffers drew 2.15 pJ at k = 8, m = 2, tt, against 1.5 pJ, and the sixteen rows' buffers alone 0.75 pJ at k = 16.
     - high
     - The row has no buffer. ``IN`` reaches ``BP`` through the row's gate pair, and one ``EN`` driver at the foot of the stack drives the ``EN`` line of all sixteen rows. The comparator's project row is 250 fJ with a 150 fJ goal.
     - The ``drive`` bench prints the row's energy, 141.3 fJ at tt against a hand sum of 155.9 fJ, and the ``en_driver``'s. The column's ``energy`` row and the ``comparator_energy`` row come with the column's and the comparator's work.
     - row yes, column not yet

   * - 15
     - The column's area figure is its drawn extent, and a comparator 26.7 um wide under a 9.2 um cap array gives about 4000 um2.
     - high
     - The column is one stack 9.2 um wide, and every cell of it is pitch-matched to the row.
     - ``lef/strongarm.lef`` at most 9.2 um wide, and the locked ``area`` row on ``column16`` with a 1400 um2 goal.
     - not yet

   * - 16
     - With ``RST`` rising as the plates fell, a reset 50 ps early charged every enabled unit to ``VDD`` and threw the charge away, 0.49 pJ more at k = 16, m = 3.
     - medium
     - ``RST`` is high from 0.5 ns to 2 ns of each cycle, after the plates have fallen.
     - The ``energy`` bench's comparison with the hand sum, which a reset-first cycle misses by more than its 10 %.
     - not yet

   * - 17
     - The trip point moved by 1.3 mV (m = 2) and 2.9 mV (m = 3) with the previous decision, and the offset bench, which starts each step from the operating point, saw one history only.
     - medium
     - The bisection runs after a decision of 1 and after a decision of 0, and each sample's worse figure counts.
     - A bench test that prints both histories and picks the worse in either order.
     - bench test yes, the comparator's run of both histories yes

   * - 18
     - The extracted comparator's systematic offset of -4.4 mV at m = 2 is -1.7 mV with ideal input sources, so 2.7 mV is kickback through uneven wiring into the floating inputs.
     - medium
     - Each differential pair is drawn and routed so that its two halves see the same wiring, off end fingers included.
     - A project row ``offset_systematic`` holds the nominal trip point within 1.5 mV at tt, both histories and both common modes.
     - row yes, unmet at -7.18 mV

   * - 19
     - A mirror about the vertical axis maps the ABBA over BAAB input pair onto itself, so a rule of mirror symmetry cannot be met, and nothing checked symmetry.
     - high
     - The input pair and its ``P`` and ``Q`` taps are point-symmetric about the pair's centre, the cross pairs are ABAB over BABA, off end fingers come in pairs, and a check on the extracted comparator holds each matched net's capacitance and coupling to its twin within 2 % or 0.2 fF.
     - That check and the ``offset_systematic`` row.
     - check yes, unmet at 6.56 on today's comparator

   * - 20
     - With one evaluation a step the search settles between the two histories' trip points, so the worse history is under-read by up to 2.9 mV at m = 3.
     - high
     - Two cycles a step, a priming cycle at +150 mV or -150 mV and then the test cycle, the worse history per sample, and the 60 mV case under both histories.
     - A bench test on a stand-in comparator whose trip point depends on its last decision by a known amount.
     - yes

   * - 21
     - The generator at four rows puts every ``TOP`` unit on one side and each ``REF`` group on one unit, up to 9.7 um off centre, so ``column4`` fails the centroid check.
     - medium
     - ``column4`` has its own map, ``TOP`` units of rows 0 and 3 on one side and of rows 1 and 2 on the other, and its four ``REF`` units are one group on ``TH[0]``.
     - The ``centroid`` check on ``column4`` in every CI run.
     - not yet

   * - 22
     - With ``IN`` driving the plates, ideal 2 kOhm sources deliver the plate charge and hide a driver's own switching, about 20 fJ a row edge, and the ``EN`` line and the comparator's dynamic share were under-budgeted.
     - medium
     - The energy row counts the column's supply and what each input source delivers into its pin, the datasheet states each input's load, and the ``energy`` bench prints beside the figure the energy with a drawn row driver on every ``IN``. The budget gives the ``EN`` line and its driver 0.15 pJ and the comparator 250 fJ.
     - The ``energy`` bench's printed shares, its hand-sum comparison and the figure with drawn drivers.
     - not yet

Second review
-------------

The three cases below, S1 to S3, come from a second reading of the plan. Each rule stands in the column's description, and each case is a project row of ``signoff/column16.toml``. Case S2 was simulated on the extracted mirror primitive and then on the extracted comparator, and case S3 on the extracted comparator. Case S1 needs the column and stays pending until its bench exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 26 10

   * - #
     - Case
     - Rule
     - Row
     - Exists
   * - S1
     - No bench evaluates a weight of 0 under a high input, so a ``TOP`` unit whose ``VSS`` side never turns on passes every row.
     - ``mac`` repeats k = 4m - 1 and 4m + 1 with every ``IN`` high and the weights setting k, and compares ``V(TOP)`` with the input-driven sweep.
     - ``weight_decisions``, ``weight_transfer``
     - not yet
   * - S2
     - With ``EVAL`` low the tail mirror's gate floats down, so the first evaluation after an idle spell starts slower than any timed one.
     - The tail starts every evaluation from the same state. The ``mirror_idle`` bench at ss_cold shows the case, a 0.55 V gate drop after 1 ms and 13.8 ns to regain 90 % of the current against 4.4 ns after 5.5 ns. From a gate pulled to ``VSS`` it takes 18.3 ns, so the suggested pull-down alone is too slow. The reference branch runs whenever ``PD`` is low, so the gate holds its bias. ``mac`` times one evaluation after a long idle spell against the 10 ns limit.
     - ``idle_decision_time`` on the column, and ``idle_delay`` on the comparator, met at ss_cold and ss_hot
     - comparator yes, column not yet
   * - S3
     - Offset is measured only at the m = 2 common mode, although m = 3 is supported and leaves the input pair less gain.
     - ``offset`` bisects at the m = 2 and the m = 3 common modes for every sample, and the worse mean plus 3 sigma is held to the limit.
     - ``offset_m3``, met at tt, ss_cold and ff_hot on the extracted comparator
     - yes

Found in design
---------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - Case
     - Action
     - Row
   * - D1
     - The plan's Pelgrom estimate puts a pair of 2 um2 per side below 20 mV at 3 sigma. In the primitives sign-off run, on 100 samples at tt, the extracted reference pair, whose 1.0 um units are two fingers of 0.5 um, reaches 23.4 mV, and 21.5 mV on the dense rows.
     - ``diffpair_w1`` draws the same area in 1.0 um fingers and meets the row (Primitives, Results). The comparator's input pair takes fingers of at least 1.0 um.
     - ``diffpair_random_offset``, pending, and ``diffpair_w1_random_offset``, met
   * - D2
     - The extracted comparator shows a systematic offset of -8 mV at m = 3 and tt that the schematic does not, since the block router lays the nets of each differential pair apart and couples ``INN`` to ``XP`` more than ``INP`` to ``XN``.
     - The offset rows are met at every corner, the worst at 26.3 mV at ff_hot and m = 3. Routing differential nets alike in ``stenmag::block`` would win the margin back.
     - ``offset``, ``offset_m3``, met
   * - D3
     - The plan budgets 300 um2 and 0.19 pJ for the comparator. The extracted comparator that meets 2 ns at ss_cold at ``VDD``/2 takes 753 um2 and 0.51 pJ at tt, with a tail 31 times its 10 uA reference.
     - The area stays pending as the ``strongarm.area_um2`` goal. The energy leaves about 1 pJ of the 1.5 pJ row for the caps, drivers and latches, which the plan puts at 0.9 pJ.
     - ``strongarm.area_um2`` goal, pending; ``comparator_energy``, stretch
   * - D4
     - The plan's cap array puts ``TOP`` on the left in even rows and on the right in odd rows. Its two plates then cross in all fifteen gaps, and the extracted array gives a Cp of 15.2 fF on each plate against the 14 fF budget, even with the crossings shared in turn.
     - ``TOP`` takes the left column in rows 0 to 3 and 12 to 15 and the right one in rows 4 to 11, which keeps every group's centroid and also cancels a gradient along the product of x and y. The plates cross twice, and Cp is 8.0 fF. Rows 4 to 11 of the column will take the mirrored ``cim_row`` in place of the odd rows.
     - ``top_parasitic``, ``ref_parasitic`` and ``plate_match``, met
   * - D5
     - The plan gives the cap array's dummy rows 60 um2, which is two rows of one unit's width. The array is two units wide, so its two dummy rows take 119 um2 at the 6.46 um row pitch.
     - The column's sum grows by about 60 um2 and stays within the 2000 um2 row.
     - ``area``, pending until the column exists
   * - D6
     - The plan's 14 fF budget for Cp leaves out the comparator. By hand, each input device of 4 um2 of gate at 8.3 fF/um2 adds about 22 fF to its plate in saturation, two thirds of its 33 fF of oxide. With the array's 8.0 fF, Cp would reach about 30 fF and the gain error about 10 % at cap low.
     - The decision compares ``TOP`` with ``REF``, whose Cp is alike, so the gain error scales both sides and leaves the decisions. It stays a stretch row. The column will measure it, and a narrower input pair is the remedy if the row is wanted.
     - ``gain_error``, stretch, with the column
   * - D7
     - The plan buffers ``IN`` with one inverter in the row. Its output falls when ``IN`` rises, so the plate of a row with ``W`` = 1 falls by ``VDD`` at the wordline edge and ``TOP`` goes below ``VSS``.
     - ``cim_row`` buffered ``IN`` and ``EN`` with two inverters each. Since finding 14 the row has no buffer, and ``IN`` reaches the plate through the gate pair with its sense kept.
     - ``drive_settle`` on the extracted rows
   * - D8
     - The offset bench starts every step from the operating point, where the comparator's common source ``S`` sits at 0.69 V. In a column that evaluates every 12 ns, ``S`` is back to 0.37 V at the next ``EVAL`` edge, and probes on the nominal extracted comparator at tt read the trip point 0.9 mV higher at m = 2 and 3.3 mV higher at m = 3 after a priming evaluation 4.5 ns before.
     - The offset bench of the comparator's next layout primes each step with an evaluation, as the plan's two-cycle bisection does, and so measures the state of the running column. The gap between the priming and the test evaluation is the column's, ``EVAL`` low for 5.5 ns.
     - ``offset``, ``offset_m3``, with the comparator's next layout
   * - D9
     - At the column's m = 2 common mode the built comparator misses 2 ns at ss_cold, and at m = 1 it never decides.
     - The notes name the supported ``TH`` codes and the bench's common mode.
     - ``decision_time``, pending
