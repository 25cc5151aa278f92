Routed shift register
=====================

The block ``shift32`` is a 32-bit shift register of ``cup_detff13_1``, placed and routed with
OpenROAD on four rows of the cupwell template. It shows that the cells abut, close their tubs,
take all four supplies and route in a real block, and it is clean in the kit's KLayout DRC and
LVS. ``make`` builds it into ``build/block/``, and nothing routed is committed.

Ports
-----

=====  =========  ======  ==============================================
Port   Direction  Layer   Function
=====  =========  ======  ==============================================
CK     input      Metal4  clock, both edges
D      input      Metal4  data into ``bit0``
Q      output     Metal4  data out of ``bit31``
VDD    supply     Metal4  straps over the rows
VSS    supply     Metal4  straps over the rows
VPW    supply     Metal2  first row's VPW track, at the left die edge
VNW    supply     Metal2  first row's VNW track, at the left die edge
=====  =========  ======  ==============================================

Every flip-flop is dont_use in the Liberty, so the netlist ``block/shift32.v`` instantiates
``cup_detff13_1`` by name, and ``bit0`` to ``bit31`` are joined Q to D. The clock constraint
(10 ns, the rate of the cold corners) is in ``block/shift32.sdc``.

Floorplan and rows
------------------

``block/floorplan.tcl`` holds the numbers. The core has four rows of 208 CupSite sites and
starts at (4.80, 5.88) um, so the rows lie on the 0.42 um Metal1 tracks and the 0.48 um
Metal2 tracks of the kit's technology LEF, which ``make_tracks`` takes unchanged. Rows
alternate between N and FS. ``place_endcaps`` puts ``cup_tap`` at both ends of every row,
and ``filler_placement`` fills every gap with ``cup_fill_1`` after detailed placement, so
that every row runs from one tap to the other with its rails, bias tracks, ring and nBuLay
unbroken.

Each cell's LEF lists its own Via1 cuts and internal Metal2 as obstructions, so the router
never lands a via on a cell's via (V1.a) and never crosses the cell's own Metal2.

Power grid
----------

VDD and VSS run on the cells' Metal1 rails, and VPW and VNW on their Metal2 bias tracks.
OpenROAD's grid generator cannot follow a Metal2 track that is not at a row edge, so
``block/grid.tcl`` draws each row's VPW and VNW tracks as special wires across the core, at
the y of the row's orientation, and declares VPW and VNW as secondary supplies. The grid
generator then adds the Metal1 rails, the Metal4 straps of all four nets and their via
stacks, down to the rails for VDD and VSS and down to the tracks for VPW and VNW.

=================  =================  =====================================
Item               Value              Notes
=================  =================  =====================================
VPW, VNW tracks    Metal2, 0.30 um    N rows: VPW 0.84 to 1.14 um, VNW 4.80 to 5.10 um
                                      FS rows: VNW 0.78 to 1.08 um, VPW 4.74 to 5.04 um
Straps             Metal4, 1.00 um    VDD, VSS, VNW, VPW 2.00 um apart, every 24 um
=================  =================  =====================================

Routing
-------

Signals route on Metal2 to Metal5. Metal2 is used only between the two bias tracks of a row,
for pin access, because the tracks are special wires of VPW and VNW. The router adds patches
where a via stack at a pin would leave less than the 0.144 um2 of M2.d and M3.d. OpenRCX
rewrites the wires when it extracts them and drops those patches, so the flow writes the
database, the DEF and the netlist before it extracts the parasitics for timing.

Checks
------

``make block`` runs these steps in order and fails on the first that fails.

==========================  ==========================================================
Step                        What it does
==========================  ==========================================================
``python3 -m cupwell.block``  places and routes (``block/flow.tcl``), merges the GDS from
                            the cells' own GDS with KLayout (``block/merge_gds.py``),
                            draws ``build/block/shift32.png`` and fails when a row does
                            not run from tap to tap without a gap or when the placed
                            cells or the routed nets differ from the netlist's
``python3 -m cupwell.timing``  times the block with OpenSTA at the three Liberty corners
                            from the routed netlist and its SPEF, and fails on a
                            negative hold slack at either edge
==========================  ==========================================================

``signoff run`` then judges the block in its routed check (the kit's DRC and LVS of the GDS).
The project's own KLayout LVS (``python3 -m cupwell.block_lvs``, run by
``tests/test_block_lvs.py``) adds a substrate tie beside the block. The block must match with
every NMOS body on VPW, and a copy with one row's right-hand ``cup_tap`` removed must report
VPW and the substrate tie as one net.

To look at the block, open ``build/block/shift32.png``, or load the GDS in KLayout with the
kit's layer properties::

    klayout build/block/shift32.gds -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

The block's figures are in the README.
