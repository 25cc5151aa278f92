* garbled schematic

.SUBCKT garbled A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos w=0.5q l=0.13u
.ENDS

.SUBCKT multiplied A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=2
.ENDS

.SUBCKT short_line A Y VDD VSS
MN Y A VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
