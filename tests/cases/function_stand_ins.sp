* function bench stand-ins

* Q takes D at the rising clock edge only, as a single-edge flip-flop
.subckt rising_only CK D Q VDD VNW VPW VSS
.model hold sw vt=0.7 vh=0 ron=1 roff=1e12

* scale the clock to the supply
bphase phase VSS v=v(CK,VSS)/v(VDD,VSS)
bantiphase antiphase VSS v=1-v(CK,VSS)/v(VDD,VSS)

* follow D while the clock is low and hold it while high
* The master closes at 30 % of a rising clock and the slave opens at 70 %, so the two
* never conduct together.
smaster D master antiphase VSS hold
cmaster master VSS 10f
bmaster buffered VSS v=v(master,VSS)

* pass the master to Q while the clock is high
sslave buffered slave phase VSS hold
cslave slave VSS 10f
bq Q VSS v=v(slave,VSS)
.ends

* Q 1 mV below half the supply, which reads as a 0
.subckt below_half CK D Q VDD VNW VPW VSS
bq Q VSS v=v(VDD,VSS)/2-1m
.ends

* Q 1 mV above half the supply, which reads as a 1
.subckt above_half CK D Q VDD VNW VPW VSS
bq Q VSS v=v(VDD,VSS)/2+1m
.ends

* A switch whose model the netlist lacks, which ngspice refuses
.subckt unknown_model CK D Q VDD VNW VPW VSS
sq D Q CK VSS nokit_switch
.ends
