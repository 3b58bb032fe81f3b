thd bench of the class-AB BDFVF: 0.4 Vpp at 100 kHz around 1.3 V into its own load
vdd vdd 0 {vdd}
vss vss 0 0
.param vin=1.3
vin in 0 dc {vin} sin({vin} 0.2 100k)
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

* two periods to settle and five to judge, with steps of at most 40 ns so
* the tenth harmonic has 25 points per period
tran 40n 70u 0 40n
linearize v(out)
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(out)
.endc
.end
