# Cupwell

Cupwell is a flip-flop library for IHP SG13G2 built around a low-power double-edge-triggered
D flip-flop (DETFF) for a detector read-out chip. The data path samples on both clock edges
and idles between beam spills, so the library is optimised for standby leakage. Every NMOS
sits in an isolated p-well biased through its own pin, VPW, and every NWell is biased through
VNW, so that both wells can be reverse-biased in standby.

The anchor cell, `cup_detff13_1`, is the 13-transistor DETFF of the thesis "Low-Power
Double-Edge-Triggered D Flip-Flop" (in translation, section 3.2), re-sized for sg13_lv
devices at 1.2 V, with a local clock inverter that makes CKB from the single CK pin.

## Cells

| Cell | Function | Transistors | Size (um) |
|---|---|---|---|
| cup_tap | well ties and tub closure at each row end | 0 | 2.40 x 5.88 |
| cup_detff13_1 | Q takes D at each edge of CK | 13 + 2 | 8.16 x 5.88 |

Every cell has the supply pins VDD, VSS, VPW and VNW. The row template is described in
[doc/template.rst](doc/template.rst), and the findings of the design review with their status
in [doc/design_review.rst](doc/design_review.rst).

### cup_detff13_1 pins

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
| MN1, MN3 | sg13_lv_nmos | 0.60 / 0.18 | pass switches from D into the two latches |
| MI1N, MI2N | sg13_lv_nmos | 0.83 / 0.13 | latch inverters I1 and I2, low switching threshold |
| MI1P, MI2P | sg13_lv_pmos | 0.15 / 0.13 | |
| MP1, MP2 | sg13_lv_pmos | 0.15 / 0.25 | latch pull-ups, long so that a 0 is written quickly |
| MN2, MN4 | sg13_lv_nmos | 0.70 / 0.20 | output switches onto N5 |
| MI3N | sg13_lv_nmos | 0.83 / 0.13 | output inverter I3 |
| MI3P | sg13_lv_pmos | 0.15 / 0.13 | |
| MP3 | sg13_lv_pmos | 0.15 / 0.18 | keeper of N5 |
| MICN, MICP | sg13_lv_nmos, sg13_lv_pmos | 0.70 / 0.13, 0.60 / 0.13 | clock inverter IC, wide so that CKB follows CK closely |

## Building and testing

You need the tools of this machine kind on PATH (Python 3.11, Magic 8.3, netgen, KLayout,
ngspice) and the IHP SG13G2 kit under `$PDK_ROOT`. You also need the sign-off command
`signoff`, which judges every cell. Only a run whose last line is `SIGNOFF PASS` is signed
off, and open items are listed in `signoff/pending`.

```
make        # draws every cell in Magic into build/
make test   # unit tests and signoff run signoff/cupwell.toml
```

After a layout change, run `make lef` and commit the LEF files in `lef/`, because signoff
compares them with the rebuilt ones.

## Results

Each figure below comes from `signoff run signoff/cupwell.toml` as CI runs it, on the
netlist that signoff extracts from the layout, unless the Run column says otherwise.

| Figure | cupwell | Reference | Run |
|---|---|---|---|
| cup_detff13_1 area | 47.98 um2 (8.16 x 5.88 um) | sg13g2_dfrbpq_1, 48.99 um2 (12.96 x 3.78 um in the kit's LEF), single-edge with reset | lvs, figure cup_detff13_1.area_um2 |
| cup_detff13_1 transistors | 13 + 2 (clock inverter) | 13 in the thesis, whose bench drives CKB from outside | the schematic, matched by lvs |
| cup_detff13_1 wiring capacitance | 12.4 fF | | pex, figure cup_detff13_1.wiring_fF |
| Write errors at the six corners | 0 | | spec, row write_errors |
| Write errors over 24 mismatch samples at each cold slow and mixed corner | 0 | | spec, row write_errors_mismatch |
| Write errors at 0.9 times the period, with 24 mismatch samples | sample 7 wrong at 2 edges at slow_1p08V_125C (1.8 ns) and at 1 edge at slow_1p08V_m40C (9 ns), the other 23 clean | | `signoff sim signoff/cupwell.toml write --corner C --samples 24 --at period=P` |
| Chain errors at the six corners | 0 | 21 at typ_1p20V_25C with the first clock inverter and a link load of 0.7 fF (`signoff sim signoff/cupwell.toml chain --corner typ_1p20V_25C`) | spec, row chain_errors |
| Chain errors over 24 mismatch samples | 0 at fast_1p32V_m40C, 13 and 2 in samples 9 and 13 at slow_1p08V_125C | | spec, row chain_errors_mismatch, listed in `signoff/pending` |
| cup_detff13_1 clock inverter | MICN 0.70 / 0.13 um, MICP 0.60 / 0.13 um | 0.15 / 0.13 um and 0.30 / 0.13 um before the chain bench | the schematic, matched by lvs |

The cell is taller than the kit's cells (5.88 um against 3.78 um) because of the isolation
ring, the guard strips and the two bias tracks. Its devices sit in one row at each rail with
a routing channel between them, which keeps its area below that of the kit's flip-flop.

The write bench (`benches/write.sp`) clocks the cell through 16 counted edges that write both
levels at both edges, with a 10 fF load on Q. It counts the edges after which Q is wrong, and
prints the slowest Q change beside the count so that mismatch shows in an analog figure.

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
