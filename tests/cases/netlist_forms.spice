* SPICE subcircuits for the netlist reader, with the ports of a flip-flop

* Extracted form, with a continuation line, an M device, and elements that are passed over
.subckt forms_extracted CK D Q VDD VNW VPW VSS
X0 Q D VDD VNW sg13_lv_pmos ad=0.1p pd=1u w=0.15u l=0.13u pre_layout=0
X1 Q D VSS VPW sg13_lv_nmos w=0.3u
+ l=0.13u
M2 Q CK VSS VPW sg13_lv_nmos w=420.00n l=130.00n
Cw0 CK D 1e-17
R0 Q VSS 1g
.ends forms_extracted

* Kit form, with the kit's m=1
.subckt forms_kit CK D Q VDD VNW VPW VSS
XN0 Q D VSS VPW sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
.ends

* A multiplier of 2
.subckt forms_multiplied CK D Q VDD VNW VPW VSS
XN0 Q D VSS VPW sg13_lv_nmos w=420.00n l=130.00n ng=1 m=2
.ends

* D and CK in the other order
.subckt forms_swapped D CK Q VDD VNW VPW VSS
XN0 Q D VSS VPW sg13_lv_nmos w=420.00n l=130.00n
.ends

* A device without its sizes
.subckt forms_unsized CK D Q VDD VNW VPW VSS
XN0 Q D VSS VPW sg13_lv_nmos
.ends

* No end
.subckt forms_open CK D Q VDD VNW VPW VSS
XN0 Q D VSS VPW sg13_lv_nmos w=420.00n l=130.00n
