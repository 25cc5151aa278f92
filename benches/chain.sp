cup_detff13_1 chain test

* feed the supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
vvpw vpw 0 0
vvnw vnw 0 {vdd}

* drive the clock
vck ck 0 pulse(0 {vdd} {period/2-50p} 100p 100p {period/2-100p} {period})

* drive one data bit per clock edge
* data begin
* Written by python3 -m cupwell.stimulus, do not edit
vd d 0 pwl(0 0
+ {17*period/4-50p} 0 {17*period/4+50p} {vdd}
+ {37*period/4-50p} {vdd} {37*period/4+50p} 0
+ {41*period/4-50p} 0 {41*period/4+50p} {vdd}
+ {45*period/4-50p} {vdd} {45*period/4+50p} 0
+ {49*period/4-50p} 0 {49*period/4+50p} {vdd}
+ {51*period/4-50p} {vdd} {51*period/4+50p} 0
+ {53*period/4-50p} 0 {53*period/4+50p} {vdd}
+ {55*period/4-50p} {vdd} {55*period/4+50p} 0
+ {57*period/4-50p} 0 {57*period/4+50p} {vdd}
+ {59*period/4-50p} {vdd} {59*period/4+50p} 0
+ {61*period/4-50p} 0 {61*period/4+50p} {vdd}
+ {63*period/4-50p} {vdd} {63*period/4+50p} 0
+ {67*period/4-50p} 0 {67*period/4+50p} {vdd}
+ {75*period/4-50p} {vdd} {75*period/4+50p} 0
+ {83*period/4-50p} 0 {83*period/4+50p} {vdd}
+ {85*period/4-50p} {vdd} {85*period/4+50p} 0
+ {89*period/4-50p} 0 {89*period/4+50p} {vdd}
+ {91*period/4-50p} {vdd} {91*period/4+50p} 0
+ {93*period/4-50p} 0 {93*period/4+50p} {vdd}
+ {95*period/4-50p} {vdd} {95*period/4+50p} 0
+ {103*period/4-50p} 0 {103*period/4+50p} {vdd}
+ {107*period/4-50p} {vdd} {107*period/4+50p} 0
+ {111*period/4-50p} 0 {111*period/4+50p} {vdd}
+ {117*period/4-50p} {vdd} {117*period/4+50p} 0
+ {119*period/4-50p} 0 {119*period/4+50p} {vdd}
+ {121*period/4-50p} {vdd} {121*period/4+50p} 0
+ {125*period/4-50p} 0 {125*period/4+50p} {vdd}
+ {129*period/4-50p} {vdd} {129*period/4+50p} 0
+ {131*period/4-50p} 0 {131*period/4+50p} {vdd}
+ {135*period/4-50p} {vdd} {135*period/4+50p} 0
+ {137*period/4-50p} 0 {137*period/4+50p} {vdd}
+ {139*period/4-50p} {vdd} {139*period/4+50p} 0
+ {147*period/4-50p} 0 {147*period/4+50p} {vdd}
+ {151*period/4-50p} {vdd} {151*period/4+50p} 0
+ {153*period/4-50p} 0 {153*period/4+50p} {vdd}
+ {157*period/4-50p} {vdd} {157*period/4+50p} 0
+ {159*period/4-50p} 0 {159*period/4+50p} {vdd}
+ {161*period/4-50p} {vdd} {161*period/4+50p} 0
+ {163*period/4-50p} 0 {163*period/4+50p} {vdd}
+ {165*period/4-50p} {vdd} {165*period/4+50p} 0
+ {167*period/4-50p} 0 {167*period/4+50p} {vdd}
+ {169*period/4-50p} {vdd} {169*period/4+50p} 0
+ {171*period/4-50p} 0 {171*period/4+50p} {vdd}
+ {173*period/4-50p} {vdd} {173*period/4+50p} 0
+ {175*period/4-50p} 0 {175*period/4+50p} {vdd}
+ {177*period/4-50p} {vdd} {177*period/4+50p} 0
+ {179*period/4-50p} 0 {179*period/4+50p} {vdd}
+ {181*period/4-50p} {vdd} {181*period/4+50p} 0
+ {183*period/4-50p} 0 {183*period/4+50p} {vdd}
+ {185*period/4-50p} {vdd} {185*period/4+50p} 0
+ {191*period/4-50p} 0 {191*period/4+50p} {vdd})
.param edges=96
.csparam edges={edges}
* data end

* chain three flip-flops
* Each link carries the wire of the shortest route from Q to the D of an abutted neighbour,
* 4.6 um of Metal3 at the 0.183 fF/um of the OpenROAD flow's ihp-sg13g2 platform. The least
* load gives the earliest Q, and so the closest race with the next cell's closing latch.
.param wire=0.84f
x1 ck d q1 vdd vnw vpw vss cup_detff13_1
x2 ck q1 q2 vdd vnw vpw vss cup_detff13_1
x3 ck q2 q3 vdd vnw vpw vss cup_detff13_1
cwire1 q1 0 {wire}
cwire2 q2 0 {wire}
cload q3 0 5f

* hand timing to the control block
.csparam half={period/2}
.csparam supply={vdd}

* run past the last edge that the last cell takes
.tran 10p {(edges+3)*period/2} 0 10p

.control
run

* list the bits of vd
* bits begin
compose bits values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 0 0 1 1 1 1 0 0 0 0 1 0 0 1 0 1 0 0 0 0 1 1 0 0 1 1 1 0 1 0 0 1 1 0 1 1 0 1 0 0 0 0 1 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 0 1
* bits end

* count wrong reads of each cell after four settling edges
* The cell at place k of the chain, counted from 0, holds the bit of k edges earlier. Each Q
* is read 60 ps before the middle of the next edge. A read that finds nothing keeps the
* preset -1, and a read at half the supply fits neither level, so both count as errors.
* Send each read to /dev/null so that only the figures are printed.
let errors = 0
let delay = 0
let earliest = half
let level = supply / 2
let edge = 4
while edge < edges + 2
  let place = 0
  while place < 3
    if place = 0
      set node = q1
    end
    if place = 1
      set node = q2
    end
    if place = 2
      set node = q3
    end
    let bit = edge - place
    if bit >= 0 and bit < edges
      let when = (edge + 2) * half - 60p
      let qread = -1
      meas tran qread find v($node) at=$&when > /dev/null
      if abs(qread - bits[bit] * supply) >= supply / 2
        let errors = errors + 1
      end

      * time each Q change from the middle of its edge, from a quarter period before it
      * The latest change bounds the next cell's setup and the earliest its hold. A change
      * that never comes keeps the preset of a whole half period.
      if bit >= 1
        if abs(bits[bit] - bits[bit - 1]) > 0.5
          let middle = (edge + 1) * half
          let start = middle - half / 2
          let crossing = middle + half
          meas tran crossing when v($node)=$&level td=$&start cross=1 > /dev/null
          if crossing - middle > delay
            let delay = crossing - middle
          end
          if crossing - middle < earliest
            let earliest = crossing - middle
          end
        end
      end
    end
    let place = place + 1
  end
  let edge = edge + 1
end
echo "errors = $&errors"
echo "delay = $&delay"
echo "earliest = $&earliest"
.endc

.end
