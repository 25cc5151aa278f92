# Cupwell

Cupwell is a flip-flop library for IHP SG13G2 built around a low-power double-edge-triggered
D flip-flop (DETFF) for a detector read-out chip. The data path samples on both clock edges
and idles between beam spills, so the library is optimised for standby leakage. Every NMOS
sits in an isolated p-well biased through its own pin, VPW, and every NWell is biased through
VNW, so that both wells can be reverse-biased in standby.

The anchor cell, `cup_detff13_1`, is the 13-transistor DETFF of the thesis "Low-Power
Double-Edge-Triggered D Flip-Flop" (in translation, section 3.2), re-sized for sg13_lv
devices at 1.2 V, with a local clock inverter that makes CKB from the single CK pin. It holds
a stored 0 by charge alone, so its clock must keep running. `cup_detff17_1` adds a
clock-gated pull-down to each latch input, and keeps its state with the clock parked between
beam spills.

## Cells

| Cell | Function | Transistors | Size (um) |
|---|---|---|---|
| cup_tap | well ties and tub closure at each row end | 0 | 2.40 x 5.88 |
| cup_inv_1 | Y = !A | 2 | 2.40 x 5.88 |
| cup_tie | constant outputs HI and LO | 4 | 2.40 x 5.88 |
| cup_detff13_1 | Q takes D at each edge of CK | 13 + 2 | 8.64 x 5.88 |
| cup_detff17_1 | as cup_detff13_1, with a static hold of each stored level | 17 + 2 | 10.56 x 5.88 |
| cup_fill_1 | filler of one site, with its own contacts on both guard strips | 0 | 0.48 x 5.88 |

Every cell has the supply pins VDD, VSS, VPW and VNW. The row template is described in
[doc/template.rst](doc/template.rst), the read-out block and how to place cupwell cells in a
kit block in [doc/block.rst](doc/block.rst), and the findings of the design review with their status in
[doc/design_review.rst](doc/design_review.rst).

### Flip-flop pins

Both DETFFs have these pins.

| Pin | Direction | Function |
|---|---|---|
| CK | input | clock, both edges |
| D | input | data |
| Q | output | data taken at the last edge of CK |
| VDD, VSS | supply | 1.20 V and 0 V |
| VPW | supply | p-well bias, 0 V in operation |
| VNW | supply | NWell and nBuLay bias, VDD in operation |

### cup_detff13_1 devices

The device names follow section 3.2 of the thesis, and the schematic is
`cells/cup_detff13_1/cup_detff13_1.cdl`.

| Device | Kind | W / L (um) | Function |
|---|---|---|---|
| MN1, MN3 | sg13_lv_nmos | 0.55 / 0.18 | pass switches from D into the two latches |
| MI1N, MI2N | sg13_lv_nmos | 0.83 / 0.13 | latch inverters I1 and I2, low switching threshold |
| MI1P, MI2P | sg13_lv_pmos | 0.15 / 0.13 | |
| MP1, MP2 | sg13_lv_pmos | 0.15 / 0.25 | latch pull-ups, long so that a 0 is written quickly |
| MN2, MN4 | sg13_lv_nmos | 0.50 / 0.20 | output switches onto N5 |
| MI3N | sg13_lv_nmos | 1.66 / 0.15, two fingers | output inverter I3, low switching threshold |
| MI3P | sg13_lv_pmos | 0.30 / 0.13, two fingers | |
| MP3 | sg13_lv_pmos | 0.15 / 0.40 | keeper of N5 |
| MICN, MICP | sg13_lv_nmos, sg13_lv_pmos | 0.70 / 0.13, 0.60 / 0.13 | clock inverter IC, wide so that CKB follows CK closely |

### cup_detff17_1 devices

cup_detff17_1 holds the thirteen devices and the clock inverter of cup_detff13_1 at the sizes
above, except MN2, MN4 and MP3, and adds a keeper below each latch input (schematic
`cells/cup_detff17_1/cup_detff17_1.cdl`). Each keeper holds a 0 on N1 or N3 only while its
latch is opaque, so it never fights a write while the latch is transparent. The output
switches are narrower than those of cup_detff13_1, because the keepers leave less room under
the standby limit (see Output stage).

| Device | Kind | W / L (um) | Function |
|---|---|---|---|
| MN2, MN4 | sg13_lv_nmos | 0.47 / 0.20 | output switches onto N5 |
| MP3 | sg13_lv_pmos | 0.15 / 0.25 | keeper of N5, shorter than in cup_detff13_1 so that the cell keeps its width |
| MK1, MG1 | sg13_lv_nmos, in series | 0.15 / 0.13 each | N1 to VSS, MK1 gated by N2 and MG1 by CK, so a low N1 is held while CK is high |
| MK2, MG2 | sg13_lv_nmos, in series | 0.15 / 0.13 each | N3 to VSS, MK2 gated by N4 and MG2 by CKB, so a low N3 is held while CK is low |

The layout places the first latch, the two input switches and the second latch in one NMOS
row, with each keeper beside its latch and sharing its inverter's VSS contact, and the output
stage and clock inverter at the right. The cell is four sites wider than cup_detff13_1.

| Cell | Area | Transistors | Run |
|---|---|---|---|
| cup_detff13_1 | 50.80 um2 (8.64 x 5.88 um) | 13 + 2 | signoff run, lvs, figure cup_detff13_1.area_um2 |
| cup_detff17_1 | 62.09 um2 (10.56 x 5.88 um) | 17 + 2 | signoff run, lvs, figure cup_detff17_1.area_um2 |
| sg13g2_dfrbpq_1 | 48.99 um2 (12.96 x 3.78 um), single-edge with reset | | the kit's LEF |

### cup_inv_1 and cup_tie

cup_inv_1 is a drive-1 inverter with the device sizes of the kit's sg13g2_inv_1, so that
it drives the thesis bench as the kit's inverter drives sg13g2_dfrbpq_1. cup_tie gives a
constant 1 on HI and a constant 0 on LO for inputs that a design ties off. No gate is tied
straight to a rail, and each output is driven through its own transistor, as in the kit's
tie cells. Both cells are five sites wide, the least width at which Magic extracts a PMOS
of this template in a lone cell (doc/template.rst).

| Device | Cell | Kind | W / L (um) | Function |
|---|---|---|---|---|
| MN | cup_inv_1 | sg13_lv_nmos | 0.74 / 0.13 | pulls Y low |
| MP | cup_inv_1 | sg13_lv_pmos | 1.12 / 0.13 | pulls Y high |
| MND | cup_tie | sg13_lv_nmos | 0.30 / 0.13 | diode to VSS that holds N1, the gate of MPHI, low |
| MPHI | cup_tie | sg13_lv_pmos | 1.12 / 0.13 | drives HI to VDD |
| MPD | cup_tie | sg13_lv_pmos | 0.30 / 0.13 | diode to VDD that holds N3, the gate of MNLO, high |
| MNLO | cup_tie | sg13_lv_nmos | 0.74 / 0.13 | drives LO to VSS |

### Keepers and setup

A keeper is on as its latch closes, so it pulls down a 1 that the NMOS switch has only
partly written (finding U2). On the extracted layout the penalty falls mostly on the falling
edge, where the second keeper loads N3 and N4 while MN3 writes. Each change below was tried on a copy of the project with the edited sizes, on the
extracted netlist, with `python3 -m cupwell.characterise --cell cup_detff17_1 --search` at
typ_1p20V_25C and slow_1p08V_125C, the write bench and the standby bench. The probes are not
part of the project.

Setup for a rising D at 0.02 ns slews, in ps, as rising edge and falling edge. These
searches judged the push-out at 10 fF and took their reference from the delay table. The
present values of both cells are in Timing and leakage.

| Sizes | typ_1p20V_25C | slow_1p08V_125C | Other results |
|---|---|---|---|
| cup_detff13_1, no keepers | 290, 210 | 550, 410 | its Liberty at the time |
| the device table | 280, 240 | 540, 470 | standby ratio 0.593 at typ_1p20V_25C, the misses listed below |
| MG1 and MG2 at L = 0.30 um | 280, 240 | 540, 470 | one site wider, one write mismatch sample at slow_1p08V_m40C still fails |
| MG1 and MG2 at L = 0.50 um | not searched | not searched | one write mismatch sample at slow_1p08V_m40C and 5 of 24 at 25 fF fail |
| MN1 and MN3 at 0.70 um | 250, 220 | 490, 430 | standby ratio 0.635, over the 0.6 limit |
| MN3 alone at 0.70 um | 280, 220 | 540, 430 | standby ratio 0.616, from the gate leakage of the wider MN3 with CK high |
| MI1P and MI2P at L = 0.20 um or 0.25 um | not searched | not searched | the write at slow_1p08V_125C with 25 fF fails without mismatch, because N5 rises through the weaker PMOS |

Across the nine points of each table of `make search`, cup_detff17_1 needs no more setup for
a rising D than cup_detff13_1 at the rising edge, and at most 40 ps (typ_1p20V_25C) or 70 ps
(slow_1p08V_125C) more at the falling edge. A longer clock device changes nothing, so the
penalty comes from the load that the keepers add, not from a fight at the edge. A stronger write of 1 lowers it, but
the wider switch leaks more with CK parked, and the standby limit leaves no room for it.
The misses that remain are listed in `signoff/pending`. At slow_1p08V_m40C with 25 fF and
mismatch, two samples of 48 write a rising D to only 0.54 V by the rising edge, with I1 at
its switching threshold, and MK1 and MG1 then pull N1 back to 0, as the node voltages of
one of those runs show. cup_detff13_1 has no pull-down on N1, so only MP1 acts on such a
level, and one of its 160 samples there reads one edge wrong. At slow_1p08V_125C with 25 fF,
1 of 24 samples misses, because its output switches are narrower than those of
cup_detff13_1 (see Output stage).

## Building and testing

You need the tools of this machine kind on PATH (Python 3.11, Magic 8.3, netgen, KLayout,
ngspice, OpenROAD, OpenSTA, Yosys and Icarus Verilog) and the IHP SG13G2 kit under
`$PDK_ROOT`. You also need the sign-off command
`signoff`, which judges every cell. Only a run whose last line is `SIGNOFF PASS` is signed
off, and open items are listed in `signoff/pending`.

```
make        # draws the cells, characterises them and routes the block, into build/
make test   # unit tests and signoff run signoff/cupwell.toml
```

After a layout change, run `make lef` and commit the LEF files in `lef/`, because signoff
compares them with the rebuilt ones.

## Characterisation

`make` also characterises cup_detff13_1, cup_detff17_1, cup_inv_1 and cup_tie at
typ_1p20V_25C, slow_1p08V_125C and slow_1p08V_m40C, with zero well bias. Each corner has one
Liberty file in `build/lib/` that holds every cell, as the kit's library has, and each
characteriser run writes its cell's group into it. `make` also writes each cell's Verilog model with its specify
block into `build/verilog/`. The characteriser (`python3 -m cupwell.characterise --cell
CELL`) runs ngspice on the netlist that `signoff extract` writes, one thread a run and as
many runs side by side as the machine has cores (`-j` sets the count). Every deck has a
fixed seed and an explicit maximum step, and one deck holds a whole table. The delay and
constraint decks set ngspice's truncation error factor to 0.0025 (`trtol`, 7 by default), so
that the steps through each edge of Q are short wherever Q moves fast. Run again at half that
factor and half the maximum step, the delay deck moves no delay or transition by more than
0.6%, and no output or data energy or capacitance by more than 0.1% (a probe of both cells at
the three corners, outside the project). The smallest energies, those of a rising CK with Q
steady, move by up to 2.4% (0.014 fJ of 0.57 fJ).

| Liberty figure | How it is measured |
|---|---|
| CK-to-Q delay and Q slew | 5 CK slews by 5 loads, for both edges of CK and both senses of Q, 50% and 20 to 80% |
| Setup and hold | 3 D slews by 3 CK slews (0.02, 0.25 and 1.2 ns), both senses of D against both edges of CK |
| Pin capacitance | charge over swing of CK and D at 0.1 ns slew |
| Internal power | supply energy less the load's CV2, from the delay deck |
| Leakage | each supply pin in each stored state and CK level, with D at the stored level |

cup_inv_1 and cup_tie are characterised by `python3 -m cupwell.gates --cell CELL`. The
inverter gets the same 5 by 5 delay, slew and energy tables from A to Y, the capacitance
of A, and its leakage with A low and A high. The tie has no arc, so its Liberty group holds
its constant functions and its leakage. Neither cell is dont_use, so synthesis may map onto
them. Every leakage run adds the tub's isolbox diodes, as the flip-flops' runs do. The table
compares cup_inv_1 with the kit's sg13g2_inv_1, whose devices have the same sizes, at a
0.1 ns input slew and 25 fF, read from `lib/` (written by `make lib`) and from the kit's
Liberty, interpolated between grid points.

| Corner | Cell | A capacitance | Y rise, fall | Leakage (mean of states) |
|---|---|---|---|---|
| typ_1p20V_25C | cup_inv_1 | 3.00 fF | 121.2 ps, 108.0 ps | 45.8 pW |
| typ_1p20V_25C | sg13g2_inv_1 | 2.87 fF | 133.5 ps, 123.2 ps | 63.0 pW |
| slow_1p08V_125C | cup_inv_1 | 2.88 fF | 167.7 ps, 151.1 ps | 383.9 pW |
| slow_1p08V_125C | sg13g2_inv_1 | 2.70 fF | 181.1 ps, 170.1 ps | 306.5 pW |
| slow_1p08V_m40C | cup_inv_1 | 2.89 fF | 168.7 ps, 152.0 ps | 1.28 pW |

The kit has no Liberty at slow_1p08V_m40C. At 125 C the tub's junctions add to the
inverter's leakage, which the kit's cell, with no isolated well, does not have. cup_tie
leaks 31.9, 91.6 and 1.70 pW at the three corners. signoff's arcs check simulates the
inverter's figures again, but none of the tie's, so `tests/test_tie_leakage.py` compares the
tie's leakage at typ_1p20V_25C and slow_1p08V_125C with a 10 ms transient from power-up,
within 5% of its total (equal to the Liberty within 0.01 pW in the last run).

The gates' runs are counted as the flip-flops' are. cup_inv_1 took 4.0, 3.8 and 3.8
core-seconds at the three corners in `make lib`, against a share of 15 for each cell and
corner, and cup_tie one operating point of under 0.2 s at each corner.

### Setup and hold

Setup and hold are defined by push-out. A value is the least time on a 10 ps grid at which
the cell stores the right value with a CK-to-Q delay at most 10% longer than with a long
setup. The definition uses the lightest load of the delay tables, 1 fF, where the delay is
shortest and a 10% push-out is reached soonest. The long-setup delay is run in the
constraint decks themselves, with their step, at each CK slew of the table and between its
grid points. At the delay tables' CK slews it lies within 0.2% of the Liberty's delay.

A constraint table is read by linear interpolation, so a value between grid points must be
safe too. `make search` finds the least value at each grid point and then runs every
midpoint of a grid interval, in D slew, in CK slew and in both (16 a table), at the value
that interpolation gives there. Where a midpoint fails, its own least value is searched and
grid values around it are raised by the steps that bring the interpolated value up to it,
until every midpoint passes. Along each slew, a midpoint between 0.25 and 1.2 ns raises only
the value at 1.2 ns, by twice the steps (four times where both slews lie in that interval),
and a midpoint between 0.02 and 0.25 ns raises both values. A raised grid value is run too,
and one that fails is raised a step more. The Liberty holds the raised values. The least
searched values stay in `lib/cupwell_CORNER_search.toml`, which the same search writes.

```
make search   # searches setup and hold again and copies the Liberty and search records into lib/
```

Commit the files in `lib/` and the Verilog models in `cells/*/` afterwards, because signoff
compares them with the rebuilt ones. signoff does not simulate the constraints of a cell
with clocked_on_also, so every `make` confirms the committed tables without searching. It
fails on any run that does not give the verdict below.

| Run of each table | Value | Verdict |
|---|---|---|
| each grid point | least searched value | pass |
| each grid point | one 10 ps step tighter | fail |
| each grid point that was raised | the Liberty's value | pass |
| each of the 16 midpoints | the interpolated value | pass |

`make search` on both cells at the three corners raised these grid values.

| Cell | Corner | Grid values raised, of 72 | Largest raise | Table and slews (D, CK) of the largest raise |
|---|---|---|---|---|
| cup_detff13_1 | typ_1p20V_25C | 25 | 360 ps | setup of a falling D at the falling edge, 1.2 and 1.2 ns |
| cup_detff13_1 | slow_1p08V_125C | 27 | 200 ps | setup of a falling D at the falling edge, 1.2 and 1.2 ns, and hold of a rising D at the falling edge, 1.2 and 0.25 ns |
| cup_detff13_1 | slow_1p08V_m40C | 29 | 2360 ps | hold of a rising D at the falling edge, 1.2 and 1.2 ns |
| cup_detff17_1 | typ_1p20V_25C | 23 | 360 ps | setup of a falling D at the falling edge, 1.2 and 1.2 ns |
| cup_detff17_1 | slow_1p08V_125C | 31 | 220 ps | hold of a rising D at the falling edge, 1.2 and 0.25 ns, and 1.2 and 0.02 ns |
| cup_detff17_1 | slow_1p08V_m40C | 23 | 2200 ps | hold of a rising D at the falling edge, 1.2 and 1.2 ns |

At slow_1p08V_m40C the least hold of a rising D at the falling edge is -670 ps (cup_detff13_1)
and -1510 ps (cup_detff17_1) at a 0.02 ns D slew and a 1.2 ns CK slew, because MN3 writes a 1
so slowly that an earlier rise of D is not taken. At 0.25 ns of CK slew it is 350 and 390 ps.
The midpoint between them, at 0.725 ns, needs more than the mean of the two. Raising both
values would carry that excess to 0.25 ns of CK slew, where a block's clock lies, and on an
earlier Liberty that failed the read-out block's cold hold by 289 ps. Raising only the value
at 1.2 ns keeps the table within a step of the searched values between 0.02 and 0.25 ns of
CK slew.

`tests/test_converged_liberty.py` re-simulates some of the Liberty's entries on the
extracted netlist at a 2 ps and a 1 ps maximum step, and fails on any figure that moves by
more than 1% between the two. It compares four Q transitions at 1 fF with their tables,
within 5% or 2 ps (they agree within 0.7%), and runs six hold values at the Liberty's value
by the push-out rule. One of them is a listed miss of the test. cup_detff17_1's hold of a
falling D at the rising edge, at 1.2 ns D slew and 0.02 ns CK slew at slow_1p08V_125C, is
-110 ps, which the characteriser's deck passes at a push-out of 9.97%, and the test's deck,
whose Q gets its first level from a clock edge and not from an initial condition, at
10.07%.

The characteriser counts its ngspice runs and their transient iterations, and fails when a
cell costs more than 60 core-seconds at a corner, the counted iterations times their mean
cost on this machine.

| Cell | typ_1p20V_25C | slow_1p08V_125C | slow_1p08V_m40C |
|---|---|---|---|
| cup_detff13_1 | 39.8 | 38.5 | 47.5 |
| cup_detff17_1 | 40.8 | 40.1 | 49.0 |

Each cell and corner took 15 ngspice runs in `make lib`, counted in core-seconds as above.
The search (`make search`) is not counted against the share. It took 179 to 312
core-seconds a cell and corner.

Each state for leakage is written by clock edges, and the clock then stays parked for 1 ms
with a 10 us maximum step, so that the nodes held by charge settle. The figure is the DC
operating point started from the node voltages at the end of that window. Where that
operating point loses the stored level, as a stored 0 does at slow_1p08V_m40C, the figure is
the mean of the window's last tenth. The extracted netlist has no junction for the tub, so
the leakage decks add the kit's isolbox diodes (dpwdnw from VPW to VNW, ddnwpsub from VNW to
the substrate), sized from the cell's drawn p-well (19.61 um2, 21.82 um) and nBuLay
(58.06 um2, 30.72 um) by `python3 -m cupwell.isolation cup_detff13_1`. signoff gets the same
lines through the cell's fixture. The leakage decks set gmin to 1e-15 S, because ngspice's default gmin
across each of the diodes' junctions adds about 12 pA to VNW. At slow_1p08V_125C the diodes
carry about 150 pA, a fifth of the cell's leakage there.

## Read-out block

`make` also builds `readout`, a read-out block in which a band of four cupwell rows sits
between rows of the kit's sg13g2_stdcell cells, with OpenROAD, and times it with OpenSTA. The
band holds a 32-bit shift register of both DETFFs with a pair of cup_inv_1 between every two
stages, the 8-bit register of cup_detff17_1 of a counter that counts on both edges of CK, and
cup_tie for the block's identity. The counter's next state is synthesized by Yosys onto the
kit's cells, which stand on the kit rows. [doc/block.rst](doc/block.rst) is the guide to
putting cupwell cells into a kit block this way, with the band script and its gap rule. To see
the block, open `build/block/readout.png`, or load `build/block/readout.gds` in KLayout.

| Figure | Value | Run |
|---|---|---|
| Block size | 158.40 x 45.36 um (7185 um2), core 148.80 x 33.60 um | `make block` |
| Rows | four CupSite rows of 310 sites, and one CoreSite row below and one above, 1.26 um from the band | `make block` |
| Cells in the band | 16 cup_detff13_1, 24 cup_detff17_1, 62 cup_inv_1, 1 cup_tie, 8 cup_tap, and cup_fill_1 in every gap | `make block` |
| Cells on the kit rows | 14 kit logic cells, and sg13g2_fill_2 and sg13g2_fill_1 in every gap | `make block` |
| Utilisation (logic cell width over row width) | band 91.2%, kit rows 14.7% | `make block` |
| Worst setup slack at the 10 ns period, launched at the rising and the falling edge | typ_1p20V_25C 3.863 and 3.767 ns, slow_1p08V_125C 3.026 and 2.895 ns, slow_1p08V_m40C (band alone) 2.647 and 2.380 ns | `make block`, OpenSTA on the routed netlist and its SPEF |
| Highest clock rate at which setup is met, with an ideal edge at the CK pin, which the SDC assumes | typ_1p20V_25C 405.5 MHz, slow_1p08V_125C 237.5 MHz, slow_1p08V_m40C (band alone) 190.8 MHz | `make block` |
| CK slew at the flip-flops, from the routed wire with an ideal edge at the pin | 0.021 to 0.077 ns at typ_1p20V_25C, 0.021 to 0.075 ns at slow_1p08V_125C and slow_1p08V_m40C | OpenSTA on the routed netlist and its SPEF |
| Worst hold slack at the rising and the falling edge of CK | typ_1p20V_25C 0.145 and 0.288 ns, slow_1p08V_125C 0.286 and 0.412 ns, slow_1p08V_m40C (band alone) 0.293 and 0.179 ns | `make block` |
| Function of the synthesized netlist over 600 edges, against a shift register and a counter of both edges | no error | `tests/test_readout_function.py`, Icarus |
| Kit DRC and LVS of the block | no violation, 934 devices match | signoff run, routed |
| Own KLayout LVS | match with all 432 NMOS bodies of the band on VPW, and VPW joined to VSS when one band row's right-hand cup_tap is removed | `tests/test_block_lvs.py` |
| Synthesize, place, route, merge and draw | 10.9 s with 4 threads, against a share of 5 minutes on 2 cores | `python3 -m cupwell.block -j 4`, printed by the run |

At typ_1p20V_25C and slow_1p08V_125C the block is timed whole, on the kit's Liberty and
cupwell's. The kit has no Liberty at slow_1p08V_m40C, so there the band is timed alone, from
the routed netlist without the kit's instances and with the same SPEF. That leaves out the
counter's paths through the kit's logic at the cold corner, and only the shift register is
timed there. Each setup path runs half a period, from one edge of CK to the other, so the
highest rate is the inverse of the period less twice the worst setup slack. The SDC sets no
input transition on CK and the band has no clock tree yet, so a slower CK edge at the
flip-flops, such as one from a kit clock buffer over a long wire, lowers these rates, and the
shift register then fails below the stated rate at slow_1p08V_m40C. The benches run the cold
corners at 100 MHz (finding D5). A negative setup or hold slack at any corner fails
`make`.

A direct link from Q to the next D of cup_detff17_1 missed hold by 4 ps at slow_1p08V_m40C in
a block with a pair of cup_inv_1 after every fourth stage, so every stage now has its pair.
CK drives all 40 flip-flops from its pin, and the band's own clock tree of cup_clkbuf_2 is
listed in `signoff/pending` (release 2).

## Standby

The data path idles between beam spills with the clock parked, so each stored state must
hold while the cell leaks as little as possible. The standby bench (`python3 -m
cupwell.standby --cell CELL CORNER`) writes each state with clock edges, parks CK high or
low, holds D at the stored level or at the other level, and measures every source of the
bench after 1 ms. A parked shift register holds each D at its neighbour's level, so both
levels of D are ordinary standby conditions. The figure is the DC operating point started
from the stored state, and a state read back wrong is counted as lost. Each run adds the
isolbox diodes of the tub, and runs sg13g2_dfrbpq_1 (RESET_B high, from the kit's SPICE
netlist) through the same conditions. The reverse bias is the provisional standby point,
VPW = -0.28 V and VNW = 1.60 V.

Total standby power is the sum of voltage times current over every source of the bench, the
four supplies and the sources that drive CK and D (and RESET_B of the kit's cell). A source
parked at 0 V delivers no power, whatever current it sinks.

Total standby power in pW, from signoff run, spec, benches standby (cup_detff13_1) and
standby_detff17 (cup_detff17_1). sg13g2_dfrbpq_1 runs in both benches and reads the same. A
condition marked lost read back the wrong state after 1 ms.

| Corner | CK | Q | D | cup_detff13_1, zero bias | cup_detff13_1, reverse bias | cup_detff17_1, zero bias | cup_detff17_1, reverse bias | sg13g2_dfrbpq_1 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | low | 0 | 0 | 229.1 | 185.5 | 216.0 | 167.7 | 441.2 |
| typ_1p20V_25C | low | 0 | 1 | lost | 93860 | 238.4 | 162.9 | 552.2 |
| typ_1p20V_25C | low | 1 | 1 | 201.8 | 145.1 | 206.0 | 144.7 | 506.6 |
| typ_1p20V_25C | low | 1 | 0 | 297.9 | 184.5 | 299.5 | 184.0 | 531.1 |
| typ_1p20V_25C | high | 0 | 0 | 257.5 | 198.6 | 244.4 | 180.8 | 445.6 |
| typ_1p20V_25C | high | 0 | 1 | lost | 55450 | 266.8 | 176.0 | 520.9 |
| typ_1p20V_25C | high | 1 | 1 | 230.2 | 158.2 | 234.4 | 157.8 | 525.2 |
| typ_1p20V_25C | high | 1 | 0 | 326.2 | 197.6 | 327.9 | 197.1 | 514.7 |
| slow_1p08V_125C | low | 0 | 0 | 811.6 | 720.8 | 762.9 | 647.2 | 2232 |
| slow_1p08V_125C | low | 0 | 1 | lost | lost | 1225 | 805.9 | 2867 |
| slow_1p08V_125C | low | 1 | 1 | 918.2 | 659.7 | 983.5 | 703.9 | 2427 |
| slow_1p08V_125C | low | 1 | 0 | 1718 | 946.0 | 1746 | 977.6 | 2668 |
| slow_1p08V_125C | high | 0 | 0 | 944.8 | 826.2 | 896.1 | 752.6 | 2136 |
| slow_1p08V_125C | high | 0 | 1 | lost | lost | 1358 | 911.3 | 2634 |
| slow_1p08V_125C | high | 1 | 1 | 1051 | 765.1 | 1117 | 809.3 | 2527 |
| slow_1p08V_125C | high | 1 | 0 | 1851 | 1051 | 1879 | 1083 | 2390 |
| leak_1p32V_125C | low | 0 | 0 | 37940 | 15680 | 34020 | 14320 | 96510 |
| leak_1p32V_125C | low | 0 | 1 | lost | lost | 54260 | 21470 | 137200 |
| leak_1p32V_125C | low | 1 | 1 | 38650 | 15980 | 43170 | 17240 | 121000 |
| leak_1p32V_125C | low | 1 | 0 | 69800 | 28580 | 72690 | 29310 | 133000 |
| leak_1p32V_125C | high | 0 | 0 | 44940 | 18200 | 41020 | 16840 | 93590 |
| leak_1p32V_125C | high | 0 | 1 | lost | lost | 61270 | 23990 | 122600 |
| leak_1p32V_125C | high | 1 | 1 | 45650 | 18500 | 50180 | 19770 | 124100 |
| leak_1p32V_125C | high | 1 | 0 | 76810 | 31110 | 79700 | 31840 | 121500 |

| Figure | typ_1p20V_25C | slow_1p08V_125C | leak_1p32V_125C | Run |
|---|---|---|---|---|
| Largest total over all eight conditions at zero bias, over that of sg13g2_dfrbpq_1, cup_detff13_1 | 0.591 | 0.646 | 0.560 | signoff run, spec, row standby_ratio_to_kit (limit 0.6 at typ_1p20V_25C) |
| The same, cup_detff17_1 | 0.594 | 0.656 | 0.581 | row detff17_standby_ratio_to_kit |
| Worst ratio of reverse-bias to zero-bias total, D at the stored level, cup_detff13_1 | 0.809 | 0.888 | 0.413 | row standby_reverse_bias_gain |
| Worst ratio of reverse-bias to zero-bias total over all eight conditions, cup_detff13_1 | 465 | 0.888 | 0.413 | row standby_reverse_bias_gain_every |
| The same, cup_detff17_1 | 0.776 | 0.848 | 0.421 | row detff17_standby_reverse_bias_gain |
| Largest VGB, VDB and VSB of any device, both DETFFs | 1.6 V | 1.6 V | 1.6 V | rows standby_vgb, standby_vdb, standby_vsb and their detff17 rows |

The largest condition of both DETFFs at every standby corner is CK high with Q = 1 and D = 0,
where MP1 holds N1 against the off current of MN1. At typ_1p20V_25C the CK source supplies
111.6 pW of it for cup_detff13_1 and 109.6 pW for cup_detff17_1, the gate leakage of the
devices that CK drives. The largest of sg13g2_dfrbpq_1 is CK low with Q = 0 and D = 1.
Before MN1 and MN3 were narrowed (see Output stage), the worst condition of cup_detff13_1 was
CK low with Q = 1 and D = 0, where MP2 holds N3 against MN3, at a ratio of 0.605 over the four
supplies alone (finding U6).

With D at the other level, a stored 0 of cup_detff13_1 is lost, because the low level on N1
or N3 is held by charge alone (finding D1). At typ_1p20V_25C with reverse bias it still reads
0 after 1 ms, but the node has risen and the next inverter conducts, so the cell draws 93.9 nW
with CK low and 55.5 nW with CK high, and reverse bias raises the standby power there. These
conditions are listed in `signoff/pending`. The keepers of cup_detff17_1 hold that 0. Where both
cells keep the state at typ_1p20V_25C and zero bias, cup_detff17_1 draws from 13.1 pW less
to 4.2 pW more than cup_detff13_1. With a stored 0 and D at 1, current flows from the D
source through the off switch and the keeper to VSS, 23.8 pA at typ_1p20V_25C and 8.95 nA at
leak_1p32V_125C (finding U3), which the totals count.

The reverse bias puts exactly 1.6 V across PMOS devices whose gate or drain sits at 0 V, the
kit's rating, so the standby point has no margin on device voltage.

### Hold

The hold bench (`python3 -m cupwell.hold --cell CELL`) writes each state, parks CK high or
low, moves D to the other level and runs 1 s of standby with a 1 ms maximum step and the
isolbox diodes. A 1 ms step decides whether a state is kept, but it finds the trip too early,
so each lost state is run again over ten times its first loss time with a step of a 2000th
of that window. A state that the edges never write counts as lost at once. The bench also
starts a DC operating point from each stored state.

Every stored 1 of cup_detff13_1 is kept for 1 s, and every stored 0 is lost, because N1 and
N3 hold a 0 by charge alone. This is a listed miss of cup_detff13_1 (finding D1). Its DC
operating point also loses every stored 0. At the -40 C corners (slow_1p08V_m40C,
sf_1p08V_m40C and fast_1p32V_m40C) a stored 0 is also lost within 1 s with D at the stored
level, at zero and at reverse bias and with CK parked high or low, because the off current
of MN1 or MN3 no longer outruns the leakage of the high side. cup_detff17_1 keeps every
state there. cup_detff17_1 keeps all eight states for 1 s at
every standby corner, and its operating point keeps each of them (rows
detff17_hold_states_lost and detff17_hold_op_states_lost). sg13g2_dfrbpq_1 holds its state
in static latches and is not run in the hold bench.

| Corner | Bias | cup_detff13_1, retention of a 0 with CK high and low | Least clock rate that keeps a 0 in cup_detff13_1 | cup_detff17_1 |
|---|---|---|---|---|
| typ_1p20V_25C | zero | 0.487 ms, 0.443 ms | 1.13 kHz | every state kept 1 s |
| typ_1p20V_25C | reverse | 1.91 ms, 1.74 ms | 288 Hz | every state kept 1 s |
| slow_1p08V_125C | zero | 34.3 us, 31.2 us | 16.0 kHz | every state kept 1 s |
| slow_1p08V_125C | reverse | 75.4 us, 68.2 us | 7.33 kHz | every state kept 1 s |
| leak_1p32V_125C | zero | 0.790 us, 0.708 us | 706 kHz | every state kept 1 s |
| leak_1p32V_125C | reverse | 2.95 us, 2.66 us | 188 kHz | every state kept 1 s |

Each figure comes from `signoff run`, spec, rows hold_states_lost and
detff17_hold_states_lost, whose benches print every retention time. Each latch holds its
level by charge alone for half a period of a running clock, so the least rate is one over
twice the shorter retention. Between beam spills, the clock of a data path built from
cup_detff13_1 must therefore keep running at this rate, or the data must be held in
cup_detff17_1.

## Results

Each figure below comes from `signoff run signoff/cupwell.toml` as CI runs it, on the
netlist that signoff extracts from the layout, unless the Run column says otherwise.

| Figure | cupwell | Reference | Run |
|---|---|---|---|
| cup_detff13_1 area | 50.80 um2 (8.64 x 5.88 um) | sg13g2_dfrbpq_1, 48.99 um2 (12.96 x 3.78 um in the kit's LEF), single-edge with reset | lvs, figure cup_detff13_1.area_um2 |
| cup_detff13_1 transistors | 13 + 2 (clock inverter), MI3N and MI3P drawn as two fingers each | 13 in the thesis, whose bench drives CKB from outside | the schematic, matched by lvs |
| cup_detff13_1 wiring capacitance | 13.23 fF | | pex, figure cup_detff13_1.wiring_fF |
| Write errors at the six corners, 10 fF on Q | 0 | | spec, row write_errors |
| Write errors over 24 mismatch samples at each cold slow and mixed corner, 10 fF | 0 | | spec, row write_errors_mismatch |
| Write errors at the six corners, 25 fF on Q | 0 | 2 of 16 edges at slow_1p08V_125C before the output stage was resized (finding U5) | spec, row write_errors_25f |
| Write errors over 160 mismatch samples at slow_1p08V_125C and slow_1p08V_m40C, 25 fF | sample 144 at slow_1p08V_m40C wrong at 1 rising edge, where MN1 writes a rising D too slowly into N1, the other 319 clean (listed) | 21 of 24 samples failed at slow_1p08V_125C before the first resizing | spec, row write_errors_25f_mismatch |
| Write errors over 48 mismatch samples at sf_1p08V_m40C, 25 fF | 0 | | spec, row write_errors_25f_mismatch_sf |
| Slowest Q change of the write bench, 25 fF | typ_1p20V_25C 436 ps, slow_1p08V_125C 775 ps (921 ps in the slowest of 160 samples), slow_1p08V_m40C 2889 ps (4608 ps in the slowest of the 159 clean samples), sf_1p08V_m40C 1781 ps (2616 ps in the slowest of 48), fs_1p08V_m40C 704 ps, fast_1p32V_m40C 264 ps | 985 ps at slow_1p08V_125C before the resizing, against a 1000 ps half period | spec, bench write, figure delay |
| Write errors at 0.9 times the period, with 24 mismatch samples | 10 fF: none of 24 samples wrong at slow_1p08V_125C (1.8 ns) or at slow_1p08V_m40C (9 ns). 25 fF: 3 of 24 wrong at slow_1p08V_125C, at most 2 edges, and none at slow_1p08V_m40C | 10 fF before the resizing: sample 7 wrong at 2 edges at slow_1p08V_125C and at 1 edge at slow_1p08V_m40C | `signoff sim signoff/cupwell.toml write --corner C --samples 24 --at period=P` |
| Function mismatches with Icarus on the Verilog model, 96 edges at each of the six function corners | 0 | | spec, row function_mismatches |
| Chain errors at the six corners | 0 | 21 at typ_1p20V_25C with the first clock inverter and a link load of 0.7 fF (`signoff sim signoff/cupwell.toml chain --corner typ_1p20V_25C`) | spec, row chain_errors |
| Chain errors over 24 mismatch samples | 0 at slow_1p08V_125C and fast_1p32V_m40C | 13 and 2 in samples 9 and 13 at slow_1p08V_125C before the resizing | spec, row chain_errors_mismatch |
| cup_detff13_1 clock inverter | MICN 0.70 / 0.13 um, MICP 0.60 / 0.13 um | 0.15 / 0.13 um and 0.30 / 0.13 um before the chain bench | the schematic, matched by lvs |

cup_detff17_1 runs through the same benches, as rows named detff17_ in
`signoff/cup_detff17_1.toml`.

| Figure | cup_detff17_1 | Run |
|---|---|---|
| Wiring capacitance | 15.38 fF | signoff run, pex, figure cup_detff17_1.wiring_fF |
| Write errors at the six corners, 10 fF and 25 fF on Q | 0 | spec, rows detff17_write_errors and detff17_write_errors_25f |
| Write errors over 24 mismatch samples at each cold slow and mixed corner, 10 fF | 0 | spec, row detff17_write_errors_mismatch |
| Write errors over 24 mismatch samples at slow_1p08V_125C, 25 fF | sample 5 wrong at 1 falling edge, slowest Q change 941 ps (listed) | spec, row detff17_write_errors_25f_mismatch |
| Write errors over 48 mismatch samples at slow_1p08V_m40C and sf_1p08V_m40C, 25 fF | samples 38 and 39 at slow_1p08V_m40C wrong at the 4 rising edges that write a 1, where MK1 and MG1 pull a partly written N1 back (listed), the others clean | spec, row detff17_write_errors_25f_mismatch_cold |
| Slowest Q change of the write bench, 10 fF | typ_1p20V_25C 337 ps, slow_1p08V_125C 587 ps, slow_1p08V_m40C 1927 ps, sf_1p08V_m40C 1270 ps, fs_1p08V_m40C 515 ps, fast_1p32V_m40C 204 ps | spec, bench write_detff17, figure delay |
| Slowest Q change of the write bench, 25 fF | typ_1p20V_25C 459 ps, slow_1p08V_125C 816 ps, slow_1p08V_m40C 2908 ps, sf_1p08V_m40C 1801 ps, fs_1p08V_m40C 734 ps, fast_1p32V_m40C 281 ps | spec, bench write_detff17, figure delay |
| Chain errors at the six corners, and over 24 mismatch samples at slow_1p08V_125C and fast_1p32V_m40C | 0 | spec, rows detff17_chain_errors and detff17_chain_errors_mismatch |
| Function mismatches with Icarus on the Verilog model, 96 edges at each of the six function corners | 0 | spec, row detff17_function_mismatches |
| Logic against the Verilog model | pass | signoff run, logic |

### Timing and leakage

Both DETFFs have the same Liberty groups, at the three Liberty corners. The kit's flip-flop
takes D only at the rising edge of CLK, and its figures come from the kit's typical Liberty,
interpolated where its grid differs. Delays are at a 0.1 ns CK slew and 25 fF on Q, and setup
and hold at 0.02 ns slews of D and CK. Leakage is the sum of the four pin groups of a state,
with D at the stored level.

| Figure | cup_detff13_1 | cup_detff17_1 | sg13g2_dfrbpq_1 | Run |
|---|---|---|---|---|
| CK-to-Q at typ_1p20V_25C, rising edge | Q rise 334 ps, Q fall 454 ps | Q rise 336 ps, Q fall 473 ps | Q rise 265 ps, Q fall 252 ps | `make lib`, lib/cupwell_typ_1p20V_25C.lib |
| CK-to-Q at typ_1p20V_25C, falling edge | Q rise 395 ps, Q fall 449 ps | Q rise 425 ps, Q fall 472 ps | no falling-edge arc | `make lib` |
| CK-to-Q at slow_1p08V_125C, rising edge | Q rise 572 ps, Q fall 792 ps | Q rise 575 ps, Q fall 831 ps | | `make lib`, lib/cupwell_slow_1p08V_125C.lib |
| CK-to-Q at slow_1p08V_125C, falling edge | Q rise 665 ps, Q fall 770 ps | Q rise 717 ps, Q fall 811 ps | | `make lib` |
| CK-to-Q at slow_1p08V_m40C, rising edge | Q rise 519 ps, Q fall 2910 ps | Q rise 523 ps, Q fall 2927 ps | the kit has no Liberty at this corner | `make lib`, lib/cupwell_slow_1p08V_m40C.lib |
| CK-to-Q at slow_1p08V_m40C, falling edge | Q rise 615 ps, Q fall 2716 ps | Q rise 670 ps, Q fall 2842 ps | | `make lib` |
| Setup at typ_1p20V_25C | rising edge D rise 290 ps, D fall 100 ps. Falling edge 210 ps, 60 ps | rising edge 290 ps, 110 ps. Falling edge 250 ps, 60 ps | 112 ps for either sense, at 0.0186 ns slews | `make search` |
| Hold at typ_1p20V_25C | rising edge D rise 60 ps, D fall 10 ps. Falling edge 30 ps, -20 ps | rising edge 60 ps, 10 ps. Falling edge 20 ps, -30 ps | D rise -59 ps, D fall -34 ps | `make search` |
| Setup at slow_1p08V_125C | rising edge 560 ps, 180 ps. Falling edge 420 ps, 100 ps | rising edge 550 ps, 190 ps. Falling edge 480 ps, 100 ps | | `make search` |
| Hold at slow_1p08V_125C | rising edge 50 ps, 20 ps. Falling edge 100 ps, -30 ps | rising edge 70 ps, 30 ps. Falling edge 60 ps, -30 ps | | `make search` |
| Setup at slow_1p08V_m40C | rising edge 2060 ps, 120 ps. Falling edge 1630 ps, 90 ps | rising edge 2080 ps, 140 ps. Falling edge 1960 ps, 100 ps | | `make search` |
| Hold at slow_1p08V_m40C | rising edge 40 ps, 20 ps. Falling edge 250 ps, -40 ps | rising edge 40 ps, 20 ps. Falling edge 280 ps, -40 ps | | `make search` |
| Pin capacitance at typ_1p20V_25C | CK 6.07 fF. D 3.53 fF rising, 7.13 fF falling | CK 7.63 fF. D 3.97 fF rising, 7.46 fF falling | CLK 2.77 fF, D 1.42 fF | `make lib` |
| Leakage at typ_1p20V_25C, CK low | Q = 0 229.1 pW, Q = 1 201.3 pW | Q = 0 216.0 pW, Q = 1 205.5 pW | 474 to 594 pW by state, with RESET_B high | `make lib` |
| Leakage at typ_1p20V_25C, CK high | Q = 0 193.2 pW, Q = 1 160.0 pW | Q = 0 178.9 pW, Q = 1 166.1 pW | | `make lib` |
| Mean leakage over the states | typ_1p20V_25C 195.9 pW, slow_1p08V_125C 924.7 pW, slow_1p08V_m40C 8.3 pW | 191.6 pW, 933.0 pW, 8.3 pW | 510.5 pW at typ_1p20V_25C | `make lib` |
| Slack of the two-flop chain at a 4 ns period, launched at the rising and at the falling edge | typ_1p20V_25C 1.588 and 1.507 ns, slow_1p08V_125C 1.253 and 1.095 ns, slow_1p08V_m40C -0.605 and -0.534 ns | 1.570 and 1.476 ns, 1.226 and 1.056 ns, -0.564 and -0.601 ns | | OpenSTA in `tests/test_sta.py` |

signoff run's arcs check compares two or three leakage states of each cell at each corner
with ngspice, within a factor of 1.35, and leaves out a state that a DC operating point
loses. For cup_detff13_1 those are both stored 0s at slow_1p08V_m40C. cup_detff17_1 loses no
state at any corner, so none of its states is left out, and `tests/test_standby.py` compares
all four states of its Liberty at each of the three corners with the standby bench. They
agree within 0.002%, against a limit of 1%.

Each flip-flop path of the chain runs over half a period, from one edge of CK to the other.
At slow_1p08V_m40C, a falling Q is slow, because the NMOS output switches pass a weak high
level onto N5 and the keeper MP3 completes the rise only as Q falls. The cold corner's half
period therefore needs about 2.6 ns, so a 4 ns clock misses there, and the cold corners run
at 100 MHz.

When CK is parked high, the CK source supplies up to 111.6 pW at typ_1p20V_25C (see Standby).
The per-pin leakage groups of the Liberty leave it out, because it flows from the driving
cell's supply.

The cell is taller than the kit's cells (5.88 um against 3.78 um) because of the isolation
ring, the guard strips and the two bias tracks. Its devices sit in one row at each rail with
a routing channel between them, which keeps its area within 4% of the kit's flip-flop.

The write bench (`benches/write.sp`) clocks the cell through 16 counted edges that write both
levels at both edges, with a 10 fF load on Q, or with the thesis's 25 fF in the rows
write_errors_25f, write_errors_25f_mismatch and write_errors_25f_mismatch_sf (`load` in the
deck). It counts the edges after which Q is wrong, and prints the slowest Q change beside the
count so that mismatch shows in an analog figure.

The function bench (`python3 -m cupwell.function --cell cup_detff13_1`) drives the extracted cell in ngspice and
the cell's Verilog model in Icarus with the chain bench's 96 bits, one at each edge of CK, and
counts the edges at which the two give a different Q, read 60 ps before the next edge. Icarus
does not run the model's timing checks, so the bench compares function only.

The chain bench (`benches/chain.sp`) joins three cells Q to D and clocks them through 96
bits, the four thesis patterns (00000000, 11111111, 11001100, 10101010) and then 64 bits from
a fixed seed, so that one Q rises while the next falls, and the reverse, at both edges of CK.
It counts the reads at which a cell does not hold the bit that entered the chain as many edges
earlier as its place. Its bit list and data source are written by `python3 -m cupwell.stimulus`.
The last Q carries 5 fF, and each link carries 0.84 fF, the shortest route from Q to the D of
an abutted neighbour. That route runs from Q's Metal2 at x = 0.49 um to the grid line
x = 4.08 um through the neighbour's D pad, which lies on the neighbour's centre line whichever
way round it is placed, so it is 4.6 um of Metal3 at 0.183 fF/um, the Metal3 figure of the
OpenROAD flow's ihp-sg13g2 platform. The least load is used because the earliest Q gives the
closest race with the next cell's closing latch. Beside the count, the bench prints the
latest and the earliest Q change from the middle of its edge (delay and earliest).

Both benches run at these corners, on the extracted netlist.

| Corner | Process | VDD | Temperature | CK |
|---|---|---|---|---|
| typ_1p20V_25C | tt | 1.20 V | 25 C | 500 MHz |
| slow_1p08V_125C | ss | 1.08 V | 125 C | 500 MHz |
| slow_1p08V_m40C | ss | 1.08 V | -40 C | 100 MHz |
| sf_1p08V_m40C | sf | 1.08 V | -40 C | 100 MHz |
| fs_1p08V_m40C | fs | 1.08 V | -40 C | 100 MHz |
| fast_1p32V_m40C | ff | 1.32 V | -40 C | 500 MHz |

The sizes were chosen on the extracted layout, because the schematic lacks the diffusion and
wiring capacitance and passed with sizes that failed after extraction. The NMOS pass switches
MN1 to MN4 use L = 0.18 um and 0.20 um, because the kit's models give a longer device a lower
threshold, so the switch passes a higher level where writing a 1 is hardest.

The clock inverter makes CKB from CK. While CKB lags a rising CK, both pairs of switches
conduct, and with the first inverter (0.15 / 0.30 um) a chain lost data at the rising edges
where one Q rose as the next fell. The wider inverter keeps that overlap short. In a probe on
the extracted netlist with only the inverter widened, the chain still lost 3 bits at
slow_1p08V_125C, where the next cell's first latch was still being written a 0 against MP1
when it closed, so MP1 and MP2 were made longer (L = 0.25 um). The same probes put the one
failing write sample at 0.9 times the period on the wider inverter, with either length of
pull-up, because the first latch now closes sooner after a rising CK. The cell keeps the
thesis's 13 transistors.

### Thesis bench

The thesis bench repeats the comparison of section 4 and tables 1 and 2 of the thesis on
the extracted layouts (`python3 -m cupwell.thesis`, benches thesis and thesis_detff17 in
`signoff/thesis.toml`). cup_inv_1 drives D and CK of the DETFF from ideal sources with
100 ps edges, CK runs at 500 MHz with 50% duty, and Q carries 25 fF. The thesis's figure of
its bench is not in the text copy, so only Q is loaded. Data power is the power of the
inverter that drives D, clock power that of the inverter that drives CK, and internal power
that of the flip-flop, each read from its own supply sources and averaged over one pattern
after one pattern of warm-up. The total is read from the shared supplies. sg13g2_dfrbpq_1,
driven by the kit's sg13g2_inv_1, runs at 1 GHz with the same bits, so both take one bit a
nanosecond. Both kit cells run on the netlists that `signoff extract` writes from the kit's
layouts, as the cupwell cells do. With the kit's plain SPICE netlists the kit flip-flop draws
visibly less, so a rerun on those would not reproduce the table. The D-to-Q delay is the least delay from D at the flip-flop's pin to Q over the
D arrival times before an edge (80 ps steps, then 20 ps steps around the least), for each
edge and each sense of D, and the table gives the largest of these. The PDP is the total
power at 11001100 times that delay.

| Flip-flop | Corner | Transistors | D-to-Q (ps) | 00000000 (uW) | 11111111 (uW) | 11001100 (uW) | 10101010 (uW) | PDP (fJ) |
|---|---|---|---|---|---|---|---|---|
| cup_detff13_1 | typ_1p20V_25C | 13 + 2 | 583 | 9.68 | 9.78 | 33.38 | 54.31 | 19.5 |
| cup_detff17_1 | typ_1p20V_25C | 17 + 2 | 654 | 12.15 | 12.18 | 36.67 | 58.24 | 24.0 |
| sg13g2_dfrbpq_1, 1 GHz | typ_1p20V_25C | 32 | 387 | 29.77 | 29.83 | 54.66 | 79.53 | 21.2 |
| cup_detff13_1 | slow_1p08V_125C | 13 + 2 | 1097 | 7.84 | 7.92 | 26.61 | 36.21 | 29.2 |
| cup_detff17_1 | slow_1p08V_125C | 17 + 2 | 1186 | 9.85 | 9.87 | 29.40 | 36.31 | 34.9 |
| sg13g2_dfrbpq_1, 1 GHz | slow_1p08V_125C | 32 | 631 | 24.05 | 24.09 | 44.18 | 64.26 | 27.9 |
| Thesis, figure 5 design, 180 nm | 25 C | 13 | 160 | 12.87 | 12.66 | 36.64 | 57.36 | 5.86 |

Every figure of the cupwell cells and the kit's flip-flop comes from `signoff run
signoff/cupwell.toml` (spec, the command log of benches thesis and thesis_detff17 at each
corner). The last row is the thesis's, in 180 nm, as context only, because its bench drives
CKB from outside and its loads are not known beyond Q. Q was right after all 64 edges of
every run (rows thesis_errors and detff17_thesis_errors).

| Power at 11001100 (uW) | Corner | Data | Clock | Internal | Total over sg13g2_dfrbpq_1's |
|---|---|---|---|---|---|
| cup_detff13_1 | typ_1p20V_25C | 3.01 | 6.02 | 24.35 | 0.611 |
| cup_detff17_1 | typ_1p20V_25C | 3.46 | 7.16 | 26.05 | 0.671 |
| sg13g2_dfrbpq_1 | typ_1p20V_25C | 1.52 | 7.93 | 45.21 | |
| cup_detff13_1 | slow_1p08V_125C | 2.40 | 4.86 | 19.35 | 0.602 |
| cup_detff17_1 | slow_1p08V_125C | 2.80 | 5.82 | 20.78 | 0.665 |
| sg13g2_dfrbpq_1 | slow_1p08V_125C | 1.23 | 6.39 | 36.56 | |

The goal for the total power at 11001100 is 0.6 of sg13g2_dfrbpq_1's (stretch rows
thesis_power_ratio and detff17_thesis_power_ratio, which are printed and gate nothing), and
neither DETFF meets it yet. The DETFFs draw less clock and internal power, because they
clock at half the rate, but about twice the data power, because D loads the data inverter
with two switches (D is 3.5 to 7.1 fF against 1.4 fF for the kit's D). At slow_1p08V_125C
the least D-to-Q of both DETFFs is longer than the 1 ns bit time, because 25 fF takes most
of the half period (finding U5). The thesis bench itself has no error there, because its D
moves half a bit before each edge, but a chain of DETFFs that each drive 25 fF would not run
at 500 MHz at that corner.

Two own checks cover the figures that signoff does not simulate again
(`tests/test_thesis.py`). A power run of cup_detff13_1 at 11001100 must give data, clock
and internal power that add up to the total of the shared supplies within 1%, as every run
of the bench must too. Its clock power (6.02 uW) must lie within 25% of a hand calculation
from CK's Liberty capacitance (6.07 fF), the driving inverter's output capacitance (1.95 fF,
from a small-signal AC run of the lone cup_inv_1 with A low and high), VDD and the clock
rate, which gives 5.78 uW. Twice or half the power, or the data power in its place, fails.

### Output stage

A falling Q is the slow one. N5 rises only to VDD less an NMOS threshold through MN2 or MN4,
and at the slow corners that level lies close to the switching threshold of I3, so MI3N pulls
Q down slowly and the keeper MP3 completes the rise of N5 only once Q has fallen. With 25 fF
on Q, a mismatch sample whose I3 or output switch is shifted left Q near mid-supply for a
whole half period (finding U5 and rows write_errors_25f_mismatch and
detff17_write_errors_25f_mismatch_cold). The stage is sized against that case.

| Device | Size | Why |
|---|---|---|
| MI3N | two fingers of 0.83 um at L = 0.15 um | the kit's models give a longer NMOS a lower threshold, so I3 switches lower and pulls down harder at the weak level on N5 |
| MI3P | two fingers of 0.15 um | the least width, so that I3 switches low while a rising Q keeps its pace |
| MN2, MN4 | 0.50 um (0.47 um in cup_detff17_1) at L = 0.20 um | wide enough to charge N5 within the half period at slow_1p08V_125C, narrow enough for the standby limit |
| MP3 | 0.15 um at L = 0.40 um (0.25 um in cup_detff17_1) | a long keeper leaks less when it is off and conducts more near its threshold |

The output stage sets the standby margin. With Q = 1, MI3N and the off output switch leak,
and CK drives the gate of the on switch, so the worst standby condition (CK high, Q = 1,
D = 0) grows with MI3N's length and with the switch width. At typ_1p20V_25C the sizes above
leave the ratio to sg13g2_dfrbpq_1 at 0.591 and 0.594 (see Standby). At slow_1p08V_125C the
Q = 1 conditions draw 10 to 31% more than with the earlier output stage (MI3N at
L = 0.13 um, MN2 and MN4 at 0.55 um, MP3 at L = 0.18 um).

MN1 and MN3 went from 0.60 to 0.55 um for standby. In the worst standby conditions MP1 or MP2
holds N1 or N3 high against the off current of MN1 or MN3 with D at 0, and a narrower switch
leaks less. A longer MN3 would leak more,
because the kit's models give a longer NMOS a lower threshold: its off current at
typ_1p20V_25C is about 24 pA/um at L = 0.13 um, 52 at 0.18 um, 67 at 0.20 um and 139 at
0.30 um. MP1 and MP2 stay at the least width.

Each change below was probed on a copy of the project, on the extracted netlist of the
earlier output stage with the edited sizes, with the write bench at 10 fF and 25 fF and the
chain bench, nominal and with 24 mismatch samples, at the six function corners. The probes
are not part of the project.

| Change tried | Result |
|---|---|
| MI3P wider, MI3N unchanged | the falling Q stays as slow |
| MP3 at 0.45 um | 5 write errors |
| MN2 and MN4 at L = 0.13 um or 0.16 um | the 25 fF write fails at the cold corners, and chain mismatch samples fail |
| MN1 and MN3 at L = 0.15 um or 0.13 um | the write of a 1 fails at the cold corners |
| MN1 and MN3 at 0.50 um | a 10 fF mismatch sample fails at slow_1p08V_m40C |
| MICP at 0.50 um | a 25 fF mismatch sample fails at slow_1p08V_125C |
| MI3N at 1.40 um | 25 fF write and chain mismatch samples fail |
| MN1 and MN3 kept at 0.60 um, the rest as in the earlier output stage | every case clean with 24 samples, standby ratio 0.597 |

### Bench cost

The spec check of `signoff run` runs every bench of both DETFFs, the write, chain, function,
standby and hold benches with their mismatch samples. The standby bench prints the time of
each cell's runs, and the runs of sg13g2_dfrbpq_1 took 3.7, 3.4 and 3.9 s at typ_1p20V_25C,
slow_1p08V_125C and leak_1p32V_125C in each standby bench.

| DETFF | Bench cost, one thread a run | Share (Budgets) |
|---|---|---|
| cup_detff13_1 | 1668 core-seconds, 27.8 core-minutes, listed in `signoff/pending` | 15 core-minutes |
| cup_detff17_1 | 1428 core-seconds, 23.8 core-minutes, listed in `signoff/pending` | 15 core-minutes |

These figures come from one pair of `signoff run signoff/cupwell.toml --only spec` on copies
of the project with one thread a run and the thesis bench left out of the configuration (both
DETFFs: 3107 core-seconds in 397 s of wall time on 8 cores, cup_detff13_1's rows alone: 1679
core-seconds), measured with `/usr/bin/time` as user and system time. By their run counts
at 3 to 4 s a run, the write rows with 25 fF and mismatch (160 samples at two corners for
cup_detff13_1, 48 at two corners for cup_detff17_1) take about 1180 and 360 core-seconds.

Each figure is the spec check less the runs of sg13g2_dfrbpq_1, and for cup_detff17_1 less
the check of cup_detff13_1's rows alone. The thesis bench prints the wall time of its
ngspice runs, one thread each, and in `signoff run` on 8 cores it took 38.1 and 45.5
core-seconds for cup_detff13_1 at typ_1p20V_25C and slow_1p08V_125C, and 49.8 and 43.6 for
cup_detff17_1, each with its runs of sg13g2_dfrbpq_1, or 3.0 core-minutes in all against the
plan's 15 for the thesis bench, the bias sweep, energy per bit and charge injection
together. In `.ci/run` on 2 cores of this machine (a clean clone at the commit that shared
one runner between the second simulation and the converged re-simulation, `taskset -c 0,1`),
with the write rows of 160 and 48 mismatch samples at 25 fF, signoff's report gave the spec
check 1418 s of wall time, and the whole of `.ci/run` took 1781 s.