* cup_inv_1 with a signal port that its Liberty lacks

.SUBCKT cup_inv_1 A B Y VDD VNW VPW VSS
MN Y A VSS VPW sg13_lv_nmos w=0.74u l=0.13u
MP Y A VDD VNW sg13_lv_pmos w=1.12u l=0.13u
.ENDS
