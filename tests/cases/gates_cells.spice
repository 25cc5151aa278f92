* Stand-in netlist of cup_inv_1 and cup_tie, with the ports of the extracted cells
.subckt cup_inv_1 A Y VDD VNW VPW VSS
X0 Y A VSS VPW sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VNW sg13_lv_pmos w=1.12u l=0.13u
.ends cup_inv_1
.subckt cup_tie HI LO VDD VNW VPW VSS
X0 VSS n1 n1 VPW sg13_lv_nmos w=0.3u l=0.13u
X1 LO n3 VSS VPW sg13_lv_nmos w=0.74u l=0.13u
X2 VDD n1 HI VNW sg13_lv_pmos w=1.12u l=0.13u
X3 n3 n3 VDD VNW sg13_lv_pmos w=0.3u l=0.13u
.ends cup_tie
