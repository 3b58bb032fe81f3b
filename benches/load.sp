load bench of the class-AB BDFVF: DC load from -10 uA to +10 uA, then a step across it
vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 {vin}
iload out 0 dc 0 pwl(0 -10u 20u -10u 20.1u 10u)
xdut in out vdd vss bdfvf

* the voltage coefficient of res_xhigh_po admits a second operating point
* with kilovolts on the body, and the reference has states that do not
* balance, so its solution starts near the intended one
.nodeset v(xdut.r)=0.7 v(xdut.d)=0.9 v(xdut.e)=0.6

.control
set num_threads=1
op
let rest = v(out)
set rest = "$&rest"

* fine steps near the top, where MP3 leaves saturation
dc iload -10u 8u 1u
let shift = vecmax(abs(v(out) - $rest))
set shift_low = "$&shift"
dc iload 8u 10.001u 0.25u
let shift = vecmax(abs(v(out) - $rest))
set shift_high = "$&shift"

* the step, judged from 15 us after the edge
tran 100n 60u
meas tran settled_min min v(out) from=35u to=60u
meas tran settled_max max v(out) from=35u to=60u
let candidates = vector(4)
let candidates[0] = $shift_low
let candidates[1] = $shift_high
let candidates[2] = abs(settled_min - $rest)
let candidates[3] = abs(settled_max - $rest)
let reg_mv = vecmax(candidates) * 1e3
print reg_mv
.endc
.end
