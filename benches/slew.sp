slew bench of the class-AB BDFVF: the input steps from 1.1 V to 1.5 V and back in 1 ns
vdd vdd 0 {vdd}
vss vss 0 0
.param vin=1.1
vin in 0 dc {vin} pwl(0 {vin} 2u {vin} 2.001u 1.5 12u 1.5 12.001u {vin})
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
tran 20n 22u
set wr_singlescale
set wr_vecnames
wrdata slew.txt v(in) v(out)
.endc
.end
