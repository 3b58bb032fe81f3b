cin bench of the class-AB BDFVF: a 10 mV step through 1 Mohm into the input
vdd vdd 0 {vdd}
vss vss 0 0
.param vin=1.3
vstep drive 0 dc {vin} pwl(0 {vin} 1u {vin} 1.00001u {vin+0.01})
rseries drive in 1meg
xdut in out vdd vss bdfvf

* the n-well of MP1 to the substrate, from the drawn well of bdfvf_pair,
* with the kit's diode model, because neither the MOS models nor the
* extraction hold it
xwell vss in sky130_fd_pr__model__parasitic__diode_pd2nw area=1053.2 perim=135.1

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

* the input settles as exp(-t/RC), so the time to 63.2 % of the step,
* counted from the edge, is the time constant. The resistor makes it long
* against the follower's own response, so the output follows and the
* figure is the capacitance that a source sees in the signal band
tran 10n 9u
meas tran before find v(in) at=0.99u
meas tran after find v(in) at=9u
let level = before + 0.632121 * (after - before)
meas tran crossing when v(in)=$&level rise=1
let cin_ff = (crossing - 1e-6) / 1e6 * 1e15
print cin_ff
.endc
.end
