noise bench of the class-AB BDFVF: output noise density at 1 kHz at 1.3 V
vdd vdd 0 {vdd}
vss vss 0 0
.param vin=1.3
vin in 0 dc {vin} ac 1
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
noise v(out) vin lin 1 1k 1k
setplot noise1
let noise_nv = onoise_spectrum * 1e9
print noise_nv
.endc
.end
