Design review findings
======================

This table follows every finding of the first design review of the cupwell plan, the
cases of its second reading, and the findings of the reviews of the second and third plans. Each row gives the failing case in short, its severity, the fix,
and the run or test that covers it now. A row whose part is not built yet says so, and its
part stands in ``signoff/pending``. "signoff run" means ``signoff run signoff/cupwell.toml``
as CI runs it.

Review rows
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first template put pSD 0.18 um from an NFET gate and enclosed PFET gates by 0.18 um.
     - Blocker
     - Bands moved (``cupwell/template.toml``), and generators refuse shapes outside them.
     - signoff run, drc and abutment pass on cup_tap and cup_detff13_1. Guard tests in
       ``tests/test_layout.py``. ``tests/test_template_rules.py`` closes four probe rows with
       cup_tap and runs the kit's deck: the row at the limits breaks none of pSD.i, pSD.j and
       nmosi.c, and each row 0.005 um past one limit breaks exactly that rule.
   * - R2
     - The kit's deck checks nmosi, and a tap whose strips ran to the row end failed it.
     - Blocker
     - cup_tap has its own x geometry and is declared as the endcap.
     - signoff run, drc (each cell between cup_tap end cells) and abutment pass.
       ``tests/test_row_lvs.py`` runs the kit's KLayout LVS on the row cup_tap,
       cup_detff13_1, mirrored cup_tap with a substrate tie beside it: the closed row
       matches with the NMOS bodies on VPW, and the row without its right tap reports
       VPW and the substrate tie as one net.
       In the read-out block, signoff run, routed passes the kit's DRC and LVS, and
       ``tests/test_block_lvs.py`` runs the same LVS on the block, whose kit cells tie the
       substrate to VSS: it matches with all 432 NMOS bodies of the band on VPW, and with
       one band row's right-hand cup_tap removed it joins VPW and VSS.
   * - R3
     - A DETFF modelled without clocked_on_also fails the logic check on a clean cell.
     - Blocker
     - Liberty with clocked_on_also "!CK", and a Verilog model in which Q takes D at both
       edges.
     - signoff run, logic passes at all six corners, and liberty and arcs pass on the
       Liberty at typ_1p20V_25C, slow_1p08V_125C and slow_1p08V_m40C.
       ``tests/test_sta.py`` times a two-flop chain with OpenSTA at the three corners and
       finds one path launched at each edge of CK.
   * - R4
     - Searched constraints needed about 17 times the planned runs.
     - Blocker
     - Table decks, confirmed constraints and a counted CI share.
     - ``make lib`` runs 15 ngspice runs a cell and corner, one deck a table, and confirms
       the committed setup and hold with 8 decks and their references with 4.
       ``tests/test_characterise.py`` covers the decks, the search and the share.
   * - R5
     - VDD and VSS were never joined between rows.
     - Serious
     - Metal4 straps for all four nets.
     - The read-out block joins all four nets with Metal4 straps and via stacks
       (``block/grid.tcl``), VPW and VNW over the band only, and signoff run, routed passes
       its DRC and LVS with the four supplies as block pins.
   * - R6
     - One p-well contact near a cell edge broke LU.d1 between flipped neighbours.
     - Serious
     - One centred contact on each strip, and a generator guard on the 6 um reach.
     - ``tests/test_layout.py`` refuses a strip point 6.005 um from its contact and accepts
       6.000 um. signoff run, abutment passes in every flip.
   * - R7
     - Leakage read from VDD alone can be negative with reverse bias at 125 C.
     - Serious
     - Leakage per pg_pin, total as the sum of voltage times current.
     - The standby bench sums voltage times current over every source, the four supplies
       and the CK and D sources, and ``tests/test_standby.py`` checks that sum by hand from
       the currents, a pin current among them (U3). The
       typical Liberty's per-pin leakage of each state agrees with the bench within 1%
       (``tests/test_standby.py``), and the check fails on a Liberty with VDD alone.
   * - R8
     - A 1 s hold transient does not finish with ngspice's default step.
     - Serious
     - 1 ms maximum step.
     - The hold bench runs 1 s with a 1 ms maximum step at the three standby corners in
       signoff run (row hold_states_lost), in about 12 s of wall time a corner. A 1 ms step finds a trip
       up to 1.5 times early, so each lost state is timed again with a finer step, and
       ``tests/test_hold.py`` compares that time with a second simulation at a 0.5 us step.
   * - R9
     - The bias point was chosen without the worst leakage corner.
     - Serious
     - leak_1p32V_125C is a standby corner.
     - leak_1p32V_125C is a corner of the configuration, and the standby and hold benches
       run there in signoff run. The bias sweep is not built yet and is listed.
   * - P1
     - Yosys maps a posedge register onto a DETFF.
     - Serious
     - dont_use on every DETFF, and flip-flops instantiated by name.
     - ``tests/test_synthesis.py``: Yosys maps a rising-edge counter onto no
       cup_detff13_1, and onto four of them once dont_use is removed from a copy.
   * - P2
     - No timing view covered ss, -40 C, 1.08 V, where writing a 1 is slowest.
     - Serious
     - slow_1p08V_m40C is a corner of the configuration now and a Liberty corner from the
       first Liberty.
     - signoff run, logic and the write bench run there on the extracted netlist at 100 MHz,
       the bench with 24 mismatch samples, and liberty and arcs pass on its Liberty. The
       two-flop chain of ``tests/test_sta.py`` has -0.934 ns of slack there at 4 ns.
   * - P3
     - Slow NMOS with fast PMOS was never simulated.
     - Serious
     - sf_1p08V_m40C and fs_1p08V_m40C are corners of the configuration.
     - signoff run, logic and the write bench run there on the extracted netlist.
   * - P4
     - Release 2 characterisation exceeded the CI limit.
     - Blocker
     - As R4.
     - As R4 for release 1. The release 2 corners are listed in ``signoff/pending``.
   * - D1
     - cup_detff13_1 loses a stored 0 held by charge alone in standby.
     - Blocker
     - cup_detff13_1 stays as drawn in the thesis, and cup_detff17_1 adds clock-gated keepers.
     - signoff run, row hold_states_lost misses at every standby corner and bias, and is
       listed with the retention times (0.443 ms at typ_1p20V_25C down to 0.708 us at
       leak_1p32V_125C, at zero bias). cup_detff17_1 keeps every state for 1 s at every
       standby corner and bias (row detff17_hold_states_lost), and its DC operating point
       keeps every state (row detff17_hold_op_states_lost). The fault
       keeper_clock_wrong_phase, MG2 gated by CK, fails that row in signoff run, faults.
   * - D2
     - First-cut sizes could not write a 1 at ss, -40 C, 1.08 V.
     - Serious
     - Sizes chosen with the write bench on the extracted layout at every corner, with 24
       mismatch samples at the cold slow and mixed corners.
     - signoff run, rows write_errors (0 at all six corners) and write_errors_mismatch (no
       failing sample of 24 at slow_1p08V_m40C or sf_1p08V_m40C).
   * - D3
     - A DC operating point can land in the other state.
     - Serious
     - Standby figures only from runs that write the state with clock edges.
     - The standby and hold benches and the characteriser's leakage write each state with
       clock edges and start their DC operating point from the written node voltages. A
       state read back wrong fails the standby run (``tests/test_standby.py``).
   * - D4
     - An abutment row might start without a tap and leave its tub open.
     - To be measured
     - None needed.
     - Measured in signoff run: the abutment array (abutment/placed.gds) is 39.36 um wide,
       its NWell runs from 0.40 um to 38.96 um, so every row begins and ends with cup_tap.
       In the routed block, ``python3 -m cupwell.block`` fails unless every row begins and
       ends with cup_tap and has no gap (``tests/test_block.py``).
   * - D5
     - The 13-transistor cell is slow to write at the cold corners.
     - Serious
     - The cold corners run at 100 MHz, and cup_detff13_1 has step_ns = 5 in signoff.
     - signoff run, logic and the write bench at the cold corners.
   * - S1
     - A declared tap hides a dropped p-well contact.
     - Blocker
     - cup_tap is library.endcap only.
     - signoff run, fault pwell_contact_dropped is caught by lvs.
   * - S2
     - cup_tap's outer edge cannot face another cell.
     - Blocker
     - cup_tap stands only at row ends.
     - signoff run, drc and abutment pass. In the routed block, cup_tap is placed by
       ``place_endcaps`` only, and ``python3 -m cupwell.block`` fails on a cup_tap between
       the row ends (``tests/test_block.py``).
   * - S3
     - The budgets did not add up.
     - Serious
     - Budgets redone from measured run costs.
     - ``make lib`` prints the runs and counted core-seconds of each corner and fails above
       60. A run at ``-j 1`` counted 34.8 to 37.9 core-seconds a corner. The other CI steps
       have no counted share yet and are listed.
   * - S4
     - The work order broke the landing order.
     - Serious
     - Central cell, its Liberty and the routed block first.
     - The first work item built cup_tap and cup_detff13_1 only.
   * - S5
     - A per-state total beside per-pin leakage counts twice.
     - Serious
     - Per-pin groups only.
     - The Liberty has one leakage_power group for each supply pin, stored state and CK
       level, and no total group. signoff run, arcs compares three states a corner with
       ngspice, and the typical Liberty agrees with the standby bench within 1%
       (``tests/test_standby.py``).
   * - T1
     - Two extracted cup_detff13_1 in a chain lost data at the rising edges where one Q rose
       as the next fell, at every function corner but sf_1p08V_m40C and at ff, 1.32 V,
       -40 C. The clock inverter (0.15/0.30 um) let CKB fall about 85 ps after CK rose, so
       both pairs of switches conducted together.
     - Blocker
     - Clock inverter widened to 0.70/0.60 um. The latch pull-ups MP1 and MP2 were made
       longer (L 0.25 um), because with the wider inverter alone the chain still lost 3 bits
       at slow_1p08V_125C, where the next cell's first latch was still being written a 0
       against MP1 when it closed.
     - signoff run, row chain_errors (0 at all six corners), from ``benches/chain.sp``.
       ``tests/test_chain_bench.py`` runs the bench on stand-in cells.
       ``make block`` times the routed block with OpenSTA at the three Liberty corners
       and fails on a negative hold slack at either edge. The least is 0.045 ns.
   * - T2
     - Setup judged by the stored value alone let CK-to-Q grow without bound (3.52 ns
       against 0.20 ns at tt with 0 ps of setup).
     - Serious
     - Setup and hold by a 10% push-out of CK-to-Q, confirmed at the value and one grid step
       tighter.
     - ``make lib`` confirms every committed value at the three corners and fails on a miss.
       ``tests/test_second_simulation.py`` checks four values with hand-written ``.meas``
       decks, which pass at the Liberty's value and fail at half the least searched value
       (or 30 ps below it where that is more), and two midpoints, which pass at their
       interpolated value. The characteriser's decks let the truncation error set
       their steps at each edge, and ``tests/test_converged_liberty.py`` runs six hold values
       at a 2 ps and a 1 ps step and lists the one that misses, by 0.07%.
   * - T3
     - A reverse bias of 0.6 V put 1.80 V to 1.92 V across devices rated at 1.6 V.
     - Blocker
     - VNW at most 1.60 V and VPW at least -0.28 V at every standby corner, and every bias
       run reports its largest VGB, VDB and VSB.
     - signoff run, spec rows standby_vgb, standby_vdb and standby_vsb (at most 1.6 V) at
       the three standby corners. Every corner reaches exactly 1.6 V at reverse bias. The
       bias sweep is not built yet and is listed.
   * - T4
     - The extracted netlist has no tub junction, so standby figures left out up to 222 pW
       of the VNW current at 125 C.
     - Serious
     - The kit's isolbox diodes, sized from each cell's drawn areas, in every standby,
       sweep and leakage run and in signoff's re-simulation.
     - ``python3 -m cupwell.isolation cup_detff13_1`` sizes the diodes from the drawn p-well and nBuLay
       of the GDS. The characteriser's leakage decks, the standby and hold benches and
       signoff's fixture of cup_detff13_1 hold them (``tests/test_isolation.py`` checks the
       fixture against the drawing). ``tests/test_standby.py`` checks their VNW current
       at leak_1p32V_125C with a hand calculation from the kit's diode parameters.

Cases of the second reading
---------------------------

Each case was checked with the shortest run that can show it, where its part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Summary
     - Status
   * - 1
     - A posedge counter is mapped onto a DETFF whose ff group lacks clocked_on_also.
     - Handled by the Liberty (clocked_on_also and dont_use) and ``tests/test_synthesis.py``,
       as P1.
   * - 2
     - No timing view covers the cold slow corner.
     - The case held for the first sizes: after extraction they passed the nominal run but
       16 of 24 mismatch samples wrote a wrong bit at slow_1p08V_m40C. The sizes were changed
       (longer pass switches, stronger latch keepers), and no sample of 24 fails now. The
       corner has its Liberty, which liberty and arcs pass.
   * - 3
     - The mixed corners are never simulated.
     - Handled. sf and fs at 1.08 V and -40 C are corners of the configuration. The first
       sizes failed 1 of 24 mismatch samples at sf_1p08V_m40C after extraction, and the
       present sizes fail none.
   * - 4
     - Release 2 characterisation cannot fit the CI limit.
     - Release 1 fits, as R4 and S3. Release 2 is not built yet and is listed.

Review rows of the third plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Constraint tables are optimistic between their grid points.
     - Serious
     - Every table shown safe at its grid points and at the midpoint of every grid interval.
     - Every ``make`` runs all 16 midpoints of each constraint table of both DETFFs at the
       three Liberty corners, at the value that interpolation gives there, and fails unless
       each passes by the push-out rule at the lightest load, 1 fF. The search raised 23 to
       31 of the 72 grid values of each cell and corner, by up to 2.36 ns at
       slow_1p08V_m40C (README, Setup and hold). ``tests/test_second_simulation.py``
       runs two typical midpoints in its own deck at a 5 ps step, one of each table that
       U1 found optimistic at its falling edge, and the two hold values that it found one
       step short now pass. ``tests/test_characterise.py`` checks a midpoint 10.1% over
       its reference fails and 9.9% passes, and the raise on stand-in decks.
   * - U2
     - The keepers of cup_detff17_1 cost setup time for a rising D.
     - Serious
     - Sizes chosen with the write and chain benches, the penalty stated.
     - signoff run, rows detff17_write_errors, detff17_write_errors_25f, detff17_chain_errors
       and detff17_chain_errors_mismatch pass on the extracted cup_detff17_1.
       detff17_write_errors_25f_mismatch_cold (2 of 48 samples at slow_1p08V_m40C) and
       detff17_write_errors_25f_mismatch (1 of 24 at slow_1p08V_125C) miss and are listed.
       The README gives the setup of both DETFFs from ``python3 -m cupwell.characterise
       --search`` (at most 70 ps more for a rising D at the falling edge) and the sizes tried.
       The Liberty of cup_detff17_1 gives its setup at each corner (README, Timing and
       leakage).
   * - U3
     - Standby power left out the current drawn through the input pins.
     - Serious
     - Standby power summed over every source of the bench.
     - The standby bench counts the four supplies and the CK and D sources, with the pins'
       share as its own figure, in signoff run (benches standby and standby_detff17). With
       a stored 0 and D at 1, the D source of cup_detff17_1 drives 23.8 pA at
       typ_1p20V_25C and 8.95 nA at leak_1p32V_125C through the off switch and the keeper.
       ``tests/test_standby.py`` checks the sum at one point by hand with a pin current in
       it, and picks the largest state by its total with the pins in both orders.
   * - U4
     - A block with kit logic cannot be floorplanned by OpenROAD's own commands.
     - Blocker for a read-out block
     - A band script that makes the rows across the least clean gap.
     - ``block/band.tcl`` makes the kit rows and a band of four CupSite rows with
       ``odb::dbRow_create``, each kit row facing the band with its VSS edge across 1.26 um.
       The read-out block (both DETFFs, cup_inv_1, cup_tie, cup_fill_1 and cup_tap in the
       band, the counter's logic on kit cells) passes signoff run, routed, with the kit's DRC
       and LVS. ``tests/test_band_gap.py`` runs the kit's DRC on the band at 1.26 um (clean)
       and 0.84 um (NBL.d, NBL.e and NBL.f fail). ``make block`` fails on a kit row nearer
       than the gap or facing the band with its VDD edge (``tests/test_block.py``).
   * - U5
     - The cells cannot drive the thesis's 25 fF at 500 MHz at the slow corner.
     - Serious
     - A 25 fF case of the write bench, and the output stage sized against it.
     - signoff run, rows write_errors_25f, write_errors_25f_mismatch (160 samples at the
       slow corners) and write_errors_25f_mismatch_sf, and their cup_detff17_1 rows. MI3N
       is doubled at L = 0.15 um. Their misses are listed.
       The thesis bench, with cup_inv_1 driving D and CK, reads no wrong edge at
       typ_1p20V_25C and slow_1p08V_125C for either DETFF (rows thesis_errors and
       detff17_thesis_errors), but its least D-to-Q at slow_1p08V_125C is longer than the
       1 ns bit time, so a chain whose every Q drives 25 fF would not run at 500 MHz there.
   * - U6
     - cup_detff13_1 missed the 0.6 standby limit with D at the other level.
     - Serious
     - The limit judges every condition, D at either level.
     - signoff run, row standby_ratio_to_kit judges the largest of all eight conditions
       with the pins counted, 0.591 at typ_1p20V_25C after MN1 and MN3 were narrowed to
       0.55 um. The stored 0 that is lost with D at the other level is listed (D1).
   * - U7
     - Raising constraint values breaks the confirmation, and a denser grid breaks the share.
     - Serious
     - 3 by 3 with midpoints, raised values confirmed by a pass, the least searched value
       kept in a committed record.
     - Every ``make`` confirms the least searched values of
       ``lib/cupwell_CORNER_search.toml`` by a pass and a failure a step tighter, and each
       raised value of the Liberty by a pass. Each cell and corner counted 38.5 to 49.0
       core-seconds against the 60 of its share in ``make lib`` (README, Setup and hold).
       A midpoint between 0.25 and 1.2 ns of slew now raises only the value at 1.2 ns,
       because raising both had put 1.58 ns of cold hold at 0.25 ns of CK slew into
       cup_detff17_1's table and failed the read-out block's hold by 289 ps; a raised value
       that fails is raised a step more (``tests/test_characterise.py``).
   * - U8
     - The bench share is exceeded once a second DETFF lands.
     - Serious, a blocker at release 2
     - 15 core-minutes a DETFF on 4 of the machine's 8 cores, the kit cell counted once.
     - The benches of cup_detff13_1 measured 27.8 core-minutes and those of cup_detff17_1
       23.8 core-minutes in signoff run's spec check, given in the README beside the share.
       Both excesses are listed as budget:benches:cup_detff13_1 and
       budget:benches:cup_detff17_1. The counted CI steps
       are listed as plan:budget:ci_steps.
   * - U9
     - A Liberty file cannot be added to a locked corner that has one.
     - Serious
     - One Liberty file a corner holding every cell.
     - signoff run, liberty, arcs, logic and rebuilt pass with both DETFFs, cup_inv_1 and
       cup_tie in each corner's one file. Both characterisers (``cupwell.characterise`` and
       ``cupwell.gates``) write each cell's group into the corner's file, and
       ``tests/test_liberty.py`` checks that cells written in either order give the same
       file. The standby-bias corner comes with its Liberty, listed as plan:liberty:corners.
