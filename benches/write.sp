cup_detff13_1 write test

* feed the supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
vvpw vpw 0 0
vvnw vnw 0 {vdd}

* drive the clock
vck ck 0 pulse(0 {vdd} {period/2-50p} 100p 100p {period/2-100p} {period})

* drive one data bit per clock edge
vd d 0 pwl(0 0
+ {3*period/4-50p} 0 {3*period/4+50p} {vdd}
+ {7*period/4-50p} {vdd} {7*period/4+50p} 0
+ {9*period/4-50p} 0 {9*period/4+50p} {vdd}
+ {11*period/4-50p} {vdd} {11*period/4+50p} 0
+ {13*period/4-50p} 0 {13*period/4+50p} {vdd}
+ {17*period/4-50p} {vdd} {17*period/4+50p} 0
+ {21*period/4-50p} 0 {21*period/4+50p} {vdd}
+ {23*period/4-50p} {vdd} {23*period/4+50p} 0
+ {27*period/4-50p} 0 {27*period/4+50p} {vdd}
+ {29*period/4-50p} {vdd} {29*period/4+50p} 0
+ {33*period/4-50p} 0 {33*period/4+50p} {vdd}
+ {37*period/4-50p} {vdd} {37*period/4+50p} 0
+ {39*period/4-50p} 0 {39*period/4+50p} {vdd})

* load the flip-flop, 10 fF unless a row sets the load
.param load=10f
xdut ck d q vdd vnw vpw vss cup_detff13_1
cload q 0 {load}

* hand timing to the control block
.csparam half={period/2}
.csparam supply={vdd}

* run past the last read
.tran 10p {11*period} 0 10p

.control
run

* list the bits of vd
compose bits values 0 1 1 0 1 0 1 1 0 0 1 0 0 1 0 0 1 1 0 1

* count wrong reads after four settling edges
* Read Q 60 ps before the middle of the next edge, just ahead of its ramp.
* A read that finds nothing keeps the preset -1, and a read at half the supply fits neither
* level, so both count as errors.
* Send each read to /dev/null so that only the two figures are printed.
let errors = 0
let delay = 0
let edge = 4
while edge < length(bits)
  let when = (edge + 2) * half - 60p
  let qread = -1
  meas tran qread find v(q) at=$&when > /dev/null
  if abs(qread - bits[edge] * supply) >= supply / 2
    let errors = errors + 1
  end

  * time Q from the middle of each edge that changes it
  * A change that never comes keeps the preset of a whole half period.
  if abs(bits[edge] - bits[edge - 1]) > 0.5
    let start = (edge + 1) * half
    let level = supply / 2
    let crossing = start + half
    meas tran crossing when v(q)=$&level td=$&start cross=1 > /dev/null
    if crossing - start > delay
      let delay = crossing - start
    end
  end
  let edge = edge + 1
end
echo "errors = $&errors"
echo "delay = $&delay"
.endc

.end
