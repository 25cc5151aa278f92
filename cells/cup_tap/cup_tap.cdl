* cup_tap schematic

.SUBCKT cup_tap VDD VNW VPW VSS
*.PININFO VDD:B VNW:B VPW:B VSS:B
.ENDS
