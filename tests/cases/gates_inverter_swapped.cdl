* cup_inv_1 with its signal ports in the other order

.SUBCKT cup_inv_1 Y A VDD VNW VPW VSS
MN Y A VSS VPW sg13_lv_nmos w=0.74u l=0.13u
MP Y A VDD VNW sg13_lv_pmos w=1.12u l=0.13u
.ENDS
