startup bench of the class-AB BDFVF: supply ramp from 0 V with every node at 0 V
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vss vss 0 0
vin in 0 {vin}
xdut in out vdd vss bdfvf

* the voltage coefficient of res_xhigh_po admits a second operating point
* with kilovolts on the body, and the reference has states that do not
* balance, so its solution starts near the intended one
.nodeset v(xdut.r)=0.7 v(xdut.d)=0.9 v(xdut.e)=0.6

.control
set num_threads=1
op
let supply_op = -i(vdd)
set supply_op = "$&supply_op"
tran 200n 200u uic
meas tran supply_end find i(vdd) at=200u
meas tran out_end find v(out) at=200u
meas tran in_end find v(in) at=200u
let error_mv = abs(out_end - in_end) * 1e3
let bias_ratio = -supply_end / $supply_op
print error_mv bias_ratio
.endc
.end
