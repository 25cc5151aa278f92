* Stand-in cells of the hold bench

* Each cell has a storage node for each CK level, written from D through a switch while CK is
* at the other level, and Q repeats the node that holds while CK stays where it is
.model hold_switch sw vt=0.6 vh=0 ron=10 roff=1e15

* leaky: each storage node leaks to VDD through 1 Gohm onto 1 pF, so a stored 0 crosses
* VDD/2 after 1 ms times ln 2 and a stored 1 stays
.subckt hold_leaky CK D Q VDD VNW VPW VSS
s1 D s1 VDD CK hold_switch
s2 D s2 CK VSS hold_switch
c1 s1 VSS 1p
c2 s2 VSS 1p
r1 s1 VDD 1g
r2 s2 VDD 1g
bq Q VSS v = v(CK,VSS) > v(VDD,VSS) / 2 ? v(s1,VSS) : v(s2,VSS)
.ends hold_leaky

* keeper: each storage node is held by a 1 Mohm keeper, so both levels stay
.subckt hold_keeper CK D Q VDD VNW VPW VSS
s1 D s1 VDD CK hold_switch
s2 D s2 CK VSS hold_switch
c1 s1 VSS 1p
c2 s2 VSS 1p
bk1 k1 VSS v = v(VDD,VSS) * (0.5 + 0.5 * tanh(40 * (v(s1,VSS) - v(VDD,VSS) / 2)))
bk2 k2 VSS v = v(VDD,VSS) * (0.5 + 0.5 * tanh(40 * (v(s2,VSS) - v(VDD,VSS) / 2)))
rk1 k1 s1 1meg
rk2 k2 s2 1meg
bq Q VSS v = v(CK,VSS) > v(VDD,VSS) / 2 ? v(s1,VSS) : v(s2,VSS)
.ends hold_keeper

* brittle: the leaky cell, where a node with no solution stops ngspice with a too small time
* step once the node that holds with CK high passes 0.5 V on its way up with D high, 1 ms
* times ln(1.2 / 0.7) after a 0 is stored and before Q crosses VDD/2
.subckt hold_brittle CK D Q VDD VNW VPW VSS
s1 D s1 VDD CK hold_switch
s2 D s2 CK VSS hold_switch
c1 s1 VSS 1p
c2 s2 VSS 1p
r1 s1 VDD 1g
r2 s2 VDD 1g
bq Q VSS v = v(CK,VSS) > v(VDD,VSS) / 2 ? v(s1,VSS) : v(s2,VSS)
bx x VSS v = (v(CK,VSS) > 0.6 && v(D,VSS) > 0.6 && v(s1,VSS) > 0.5 && v(s1,VSS) < 0.9) ? (v(x,VSS) > 0.5 ? 0 : 1) : 0
rx x VSS 1k
.ends hold_brittle

* unknown_model: a switch whose model the netlist lacks, which ngspice refuses
.subckt hold_unknown_model CK D Q VDD VNW VPW VSS
s1 D Q VDD CK nokit_switch
.ends hold_unknown_model
