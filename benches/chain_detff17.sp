cup_detff17_1 chain test

* drive the chain and read every Q
.include chain.inc

* chain three flip-flops
* Each link carries the wire of the shortest route from Q to the D of an abutted neighbour,
* 4.6 um of Metal3 at the 0.183 fF/um of the OpenROAD flow's ihp-sg13g2 platform. The least
* load gives the earliest Q, and so the closest race with the next cell's closing latch.
.param wire=0.84f
x1 ck d q1 vdd vnw vpw vss cup_detff17_1
x2 ck q1 q2 vdd vnw vpw vss cup_detff17_1
x3 ck q2 q3 vdd vnw vpw vss cup_detff17_1
cwire1 q1 0 {wire}
cwire2 q2 0 {wire}
cload q3 0 5f

.end
