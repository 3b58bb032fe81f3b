load bench of the class-AB BDFVF: a step from -10 uA to +10 uA, then a slow sweep back
vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 {vin}
iload out 0 dc 0 pwl(0 0 2u -10u 10u -10u 10.1u 10u 30u 10u 70u -10u 75u -10u)
xdut in out vdd vss bdfvf

* the voltage coefficient of res_xhigh_po admits a second operating point
* with kilovolts on the body, and the reference has states that do not
* balance, so every solution starts near the intended one. The estimates
* are straight-line fits over temperature to the schematic's operating
* points at every corner, and tn is set to the run's temperature before
* the first solution. Without them the extracted block needs gmin stepping
* at every solution
.param tn=27
.nodeset v(out)={vin} v(xdut.g)={vin-0.865+0.0025*(tn+40)} v(xdut.y)={0.645-0.00065*(tn+40)}
+ v(xdut.w)={vdd-1.09+0.00188*(tn+40)} v(xdut.f)={vdd-1.05+0.00188*(tn+40)} v(xdut.nb)={0.6-0.00079*(tn+40)}
+ v(xdut.r)=0.76 v(xdut.d)=0.9 v(xdut.e)={vdd-1.145+0.00158*(tn+40)}

.control
set num_threads=1
alterparam tn = $temp
reset
op
let rest = v(out)
set rest = "$&rest"

* the step is judged from 15 us after its edge, and the ramp from +10 uA
* back to -10 uA stands in for a DC sweep: every DC point of the extracted
* block is a fresh solution in this simulator mode, and the ramp is slow
* beside the push loop
* steps of up to 1 us: the ringing after the step still sets its own steps,
* and the run takes a third less time than at 200 ns
tran 1u 75u
meas tran settled_min min v(out) from=25u to=30u
meas tran settled_max max v(out) from=25u to=30u
meas tran swept_min min v(out) from=30u to=75u
meas tran swept_max max v(out) from=30u to=75u
let candidates = vector(4)
let candidates[0] = abs(settled_min - $rest)
let candidates[1] = abs(settled_max - $rest)
let candidates[2] = abs(swept_min - $rest)
let candidates[3] = abs(swept_max - $rest)
let reg_mv = vecmax(candidates) * 1e3
print reg_mv
.endc
.end
