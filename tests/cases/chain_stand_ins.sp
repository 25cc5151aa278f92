* chain bench stand-ins

* Q held low whatever the clock does
.subckt stuck_low CK D Q VDD VNW VPW VSS
rq Q VSS 1k
.ends

* Q held high whatever the clock does
.subckt stuck_high CK D Q VDD VNW VPW VSS
rq Q VDD 1k
.ends

* Q follows D at once, as if the cell were transparent at both clock levels
.subckt transparent CK D Q VDD VNW VPW VSS
rq D Q 100
cq Q VSS 0.1f
.ends

* Q takes D at both clock edges and holds it between them
.subckt correct CK D Q VDD VNW VPW VSS
.model hold sw vt=0.7 vh=0 ron=1 roff=1e12

* scale the clock to the supply
bphase phase VSS v=v(CK,VSS)/v(VDD,VSS)
bantiphase antiphase VSS v=1-v(CK,VSS)/v(VDD,VSS)

* latch D while the clock is low and while it is high
* The low latch closes at 30 % of a rising clock and the high latch at 70 % of a falling one,
* while Q turns over between 45 % and 55 %, so a latch has closed before the Q feeding it moves.
slow D low antiphase VSS hold
clow low VSS 10f
shigh D high phase VSS hold
chigh high VSS 10f

* pass the closed latch to Q
bq Q VSS v=v(high,VSS)+(v(low,VSS)-v(high,VSS))*min(max((v(phase,VSS)-0.45)*10,0),1)
.ends

* Q 1 mV below half the supply, which reads as a 0
.subckt below_half CK D Q VDD VNW VPW VSS
bq Q VSS v=v(VDD,VSS)/2-1m
.ends

* Q 1 mV above half the supply, which reads as a 1
.subckt above_half CK D Q VDD VNW VPW VSS
bq Q VSS v=v(VDD,VSS)/2+1m
.ends
