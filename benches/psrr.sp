psrr bench of the class-AB BDFVF: supply ripple to the output
vdd vdd 0 dc {vdd} ac 1
vss vss 0 0
vin in 0 {vin}
xdut in out vdd vss bdfvf

* the voltage coefficient of res_xhigh_po admits a second operating point
* with kilovolts on the body, and the reference has states that do not
* balance, so its solution starts near the intended one
.nodeset v(xdut.r)=0.7 v(xdut.d)=0.9 v(xdut.e)=0.6

.control
set num_threads=1
ac dec 20 1 100k
let rejection = -db(v(out))
let psrr_db = vecmin(rejection)
print psrr_db
.endc
.end
