* probe inverter schematic

.SUBCKT probe_inverter A Y VDD VNW VPW VSS
*.PININFO A:I Y:O VDD:B VNW:B VPW:B VSS:B
MN Y A VSS VPW sg13_lv_nmos w=0.50u l=0.13u
MP Y A VDD VNW sg13_lv_pmos w=0.80u l=0.13u
MK Y B VDD VNW sg13_lv_pmos w=0.15u l=0.35u
MW Y A VSS VPW sg13_lv_nmos w=0.83u l=0.13u
ML Y A VSS VPW sg13_lv_nmos w=0.50u l=0.20u
.ENDS
