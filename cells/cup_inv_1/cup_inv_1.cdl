* cup_inv_1 schematic

.SUBCKT cup_inv_1 A Y VDD VNW VPW VSS
*.PININFO A:I Y:O VDD:B VNW:B VPW:B VSS:B
MN Y A VSS VPW sg13_lv_nmos w=0.74u l=0.13u
MP Y A VDD VNW sg13_lv_pmos w=1.12u l=0.13u
.ENDS
