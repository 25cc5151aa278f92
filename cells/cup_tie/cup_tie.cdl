* cup_tie schematic

.SUBCKT cup_tie HI LO VDD VNW VPW VSS
*.PININFO HI:O LO:O VDD:B VNW:B VPW:B VSS:B

* high side: a diode-connected NMOS holds the gate of the output PMOS low
MND N1 N1 VSS VPW sg13_lv_nmos w=0.30u l=0.13u
MPHI HI N1 VDD VNW sg13_lv_pmos w=1.12u l=0.13u

* low side: a diode-connected PMOS holds the gate of the output NMOS high
MPD N3 N3 VDD VNW sg13_lv_pmos w=0.30u l=0.13u
MNLO LO N3 VSS VPW sg13_lv_nmos w=0.74u l=0.13u
.ENDS
