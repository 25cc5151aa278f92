* write bench stand-ins

* Q held low whatever the clock does
.subckt stuck_low CK D Q VDD VNW VPW VSS
rq Q VSS 1k
.ends

* Q follows D at once, as if the cell were transparent at both clock levels
.subckt transparent CK D Q VDD VNW VPW VSS
rq D Q 100
cq Q VSS 0.1f
.ends

* Q 1 mV below half the supply, which reads as a 0
.subckt below_half CK D Q VDD VNW VPW VSS
bq Q VSS v=v(VDD,VSS)/2-1m
.ends

* Q 1 mV above half the supply, which reads as a 1
.subckt above_half CK D Q VDD VNW VPW VSS
bq Q VSS v=v(VDD,VSS)/2+1m
.ends
