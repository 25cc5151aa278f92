Row template
============

Every cupwell cell is drawn on one row template for IHP SG13G2. Each NMOS sits in an
isolated p-well (a tub) that is biased through VPW, and every NWell is biased through VNW.
The tub is closed below by an NWell ring over nBuLay, above by the PMOS NWell, and at the
row ends by ``cup_tap``. The numbers live in ``cupwell/template.toml``, and every generator
reads them through ``cupwell.template``, which refuses a missing or garbled value.

Row and site
------------

The row is 14 tracks of 0.42 um, so a cell is 5.88 um high. Rows alternate between the N
and FS orientations, so that neighbouring rows share a VDD or a VSS edge.

A cell that holds PMOS diffusion is at least 2.40 um wide. Magic's GDS reader for the kit
takes p+ diffusion in an NWell over nBuLay narrower than 2.28 um for the vertical PNP
pnpMPA, so a narrower cell extracts a PNP in place of its PMOS and fails LVS on its own,
although it would extract correctly inside a row. A 4-site cup_inv_1 failed signoff's lvs
this way, and the 5-site cell passes.

================  ========================  =====================================
Item              Value                     Notes
================  ========================  =====================================
Site              CupSite, 0.48 x 5.88 um   CLASS CORE, SYMMETRY X Y
Cell width        whole sites               at least 5 with PMOS diffusion
Edge inset        0.12 um                   devices, poly and Metal1 other than
                                            the continuous bands
Signal pins       Metal1, y 1.47 to 4.47    each crosses a line x = 0.24 + 0.48 n
================  ========================  =====================================

Bands
-----

All y values are in the N orientation, measured from the VSS edge, in um. The rails, the
ring, the guard strips, the bias tracks, the PMOS NWell and nBuLay run the full width of a
cell, so they join into continuous lines when cells abut.

=====================  ==============  ===============  ======  =======================
Band                   y               Layer            Net     Rule that sets it
=====================  ==============  ===============  ======  =======================
VSS rail               -0.22 to 0.22   Metal1           VSS     centred on the edge
Isolation ring         -0.42 to 0.42   NWell            VNW     nmosi.d (0.62)
p+ guard strip         0.84 to 1.14    Activ in pSD     VPW     nmosi.c to the ring
VPW track              0.84 to 1.14    Metal2           VPW
NMOS devices           1.47 to 2.30    Activ                    pSD.j (0.30) below,
                                                                nmosi.c (0.39) above
PMOS NWell             2.69 to 6.30    NWell            VNW     nmosi.c, NW.c
PMOS devices           3.00 to 4.47    Activ in pSD             NW.c (0.31), pSD.i (0.30)
n+ guard strip         4.80 to 5.10    Activ            VNW     pSD.d1 (0.03)
VNW track              4.80 to 5.10    Metal2           VNW
VDD rail               5.66 to 6.10    Metal1           VDD     centred on the edge
nBuLay                 -0.42 to 6.30   nBuLay           VNW     nmosi.b (1.24)
Poly                   1.21 to 4.73    GatPoly                  Gat.d (0.07) to the strips
Internal Metal2        1.35 to 4.59    Metal2                   M2.b (0.21) to the tracks
=====================  ==============  ===============  ======  =======================

Magic draws pSD from the diffusion it covers. The p+ strip gets pSD from 0.81 to 1.17
(pSD.c1), and each PMOS gets pSD 0.30 beyond its gate (pSD.i). A cell keeps its PMOS
diffusion 0.335 um from its side edges, so that the pSD of two abutted cells stays 0.31 um
apart (pSD.b) whatever devices face each other.

Device rows and the channel
---------------------------

``cupwell.channel`` places the transistors of a row cell in columns at a pitch of 0.34 um,
alternating between contact columns and gate columns. NMOS diffusion starts at the bottom of
its band and PMOS diffusion ends at the top of its band, so that the routing channel lies
between them. A device wider than one finger is drawn in as many gate columns as name it.

====================  ====================  ==============================================
Item                  y (um)                Use
====================  ====================  ==============================================
NMOS contact row      1.62                  sources strap down to VSS on Metal1
PMOS contact row      4.32                  sources strap up to VDD on Metal1
Channel tracks        2.39, 2.76, 3.13,     one Metal1 track for each net, in the cell's
                      3.50, 3.87            table of tracks
====================  ====================  ==============================================

A drain is joined to its track, and to a drain of the same net in the other row, by a Via1
stacked on its contact and a vertical Metal2 run. A gate's poly runs to its net's track and is
contacted there. An NMOS gate and a PMOS gate of two nets may share a column when the NMOS
net's track lies two tracks below the PMOS net's track. A signal pin is its net's track wire,
stretched to the nearest line x = 0.24 + 0.48 n, or a pad on its one diffusion contact.

Guard strips and contacts
-------------------------

Every cell contacts both guard strips with its own Cont, a Metal1 pad and a Via1 up to the
Metal2 bias track. Every point of a cell's strip must lie within 6 um of the edge of one of
that cell's own contacts on that strip (LU.d, LU.d1), however cells abut or flip. A cell up
to 12 um wide meets this with one centred contact on each strip. The generators refuse a
cell that breaks it, and refuse any device, poly or Metal1 shape outside its band or inside
the edge inset.

Taps and row ends
-----------------

``cup_tap`` closes the tub at the left end of a row and, mirrored, at the right end. It is
never placed inside a row, because its outer edge has no Activ and its n+ strip stops short
of that edge.

======================================  ==================  ======================
cup_tap feature                         Value               Rule
======================================  ==================  ======================
NWell strip, in from the outer edge     0.40 um
NWell strip width                       0.84 um             nmosi.d
p+ strip gap to the NWell strip         0.40 um             nmosi.c (0.39)
n+ strip inset from the outer NWell     0.24 um             NW.e
nBuLay                                  to the outer edge   nmosi.b
Width                                   5 sites (2.40 um)
======================================  ==================  ======================

You declare ``cup_tap`` to signoff as the endcap and never as the tap. With a tap declared,
signoff would treat every row cell as tapless and would tie a floating body to the
schematic's body port, so a cell that lost its own p-well contact would still pass LVS.
Because every cell ties its own wells, a row needs no tap between its ends for LU.a and LU.b.
