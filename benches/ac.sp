ac bench of the class-AB BDFVF: input to output with a DC load il drawn from the output
.param il=0
vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 dc {vin} ac 1
iload out 0 {il}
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
