cup_detff13_1 write test

* drive and read the flip-flop
.include write.inc

* load Q
xdut ck d q vdd vnw vpw vss cup_detff13_1
cload q 0 {load}

.end
