ac bench of the class-AB BDFVF: input to output with a DC load il drawn from the output
.param il=0
vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 dc {vin} ac 1
iload out 0 {il}
xdut in out vdd vss bdfvf

* the voltage coefficient of res_xhigh_po admits a second operating point
* with kilovolts on the body, and the reference has states that do not
* balance, so its solution starts near the intended one
.nodeset v(xdut.r)=0.7 v(xdut.d)=0.9 v(xdut.e)=0.6

.control
set num_threads=1
ac dec 30 10 1g
let gain = db(v(out))
let flat = gain[0]
let peaking = vecmax(gain) - flat
let drop = gain - flat + 3
meas ac bw when drop=0 fall=1
let bw_mhz = bw / 1e6
let peaking_db = peaking
print bw_mhz peaking_db
.endc
.end
