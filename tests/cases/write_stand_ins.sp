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
