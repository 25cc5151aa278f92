* cup_detff17_1 schematic

.SUBCKT cup_detff17_1 CK D Q VDD VNW VPW VSS
*.PININFO CK:I D:I Q:O VDD:B VNW:B VPW:B VSS:B

* clock inverter
MICN CKB CK VSS VPW sg13_lv_nmos w=0.70u l=0.13u
MICP CKB CK VDD VNW sg13_lv_pmos w=0.60u l=0.13u

* first latch, transparent while CK is low
MN1 N1 CKB D VPW sg13_lv_nmos w=0.55u l=0.18u
MI1N N2 N1 VSS VPW sg13_lv_nmos w=0.83u l=0.13u
MI1P N2 N1 VDD VNW sg13_lv_pmos w=0.15u l=0.13u
MP1 N1 N2 VDD VNW sg13_lv_pmos w=0.15u l=0.25u

* first keeper, holds a low N1 while CK is high
MK1 N1 N2 K1 VPW sg13_lv_nmos w=0.15u l=0.13u
MG1 K1 CK VSS VPW sg13_lv_nmos w=0.15u l=0.13u

* second latch, transparent while CK is high
MN3 N3 CK D VPW sg13_lv_nmos w=0.55u l=0.18u
MI2N N4 N3 VSS VPW sg13_lv_nmos w=0.83u l=0.13u
MI2P N4 N3 VDD VNW sg13_lv_pmos w=0.15u l=0.13u
MP2 N3 N4 VDD VNW sg13_lv_pmos w=0.15u l=0.25u

* second keeper, holds a low N3 while CK is low
MK2 N3 N4 K2 VPW sg13_lv_nmos w=0.15u l=0.13u
MG2 K2 CKB VSS VPW sg13_lv_nmos w=0.15u l=0.13u

* output multiplexer
MN2 N5 CK N2 VPW sg13_lv_nmos w=0.47u l=0.20u
MN4 N5 CKB N4 VPW sg13_lv_nmos w=0.47u l=0.20u

* output inverter and keeper
MI3N Q N5 VSS VPW sg13_lv_nmos w=1.66u l=0.15u
MI3P Q N5 VDD VNW sg13_lv_pmos w=0.30u l=0.13u
MP3 N5 Q VDD VNW sg13_lv_pmos w=0.15u l=0.25u
.ENDS
