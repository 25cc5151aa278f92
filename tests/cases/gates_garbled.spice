* Stand-in netlist of cup_inv_1 cut before its end
.subckt cup_inv_1 A Y VDD VNW VPW VSS
X0 Y A VSS VPW sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VNW sg13_lv_pmos w=1.12u l=0.13u
