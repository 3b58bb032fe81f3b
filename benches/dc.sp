dc bench of the class-AB BDFVF: input swept from 1.1 V to 1.5 V at no load
vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 1.3
xdut in out vdd vss bdfvf

* the voltage coefficient of res_xhigh_po admits a second operating point
* with kilovolts on the body, and the reference has states that do not
* balance, so its solution starts near the intended one
.nodeset v(xdut.r)=0.7 v(xdut.d)=0.9 v(xdut.e)=0.6 v(xdut.s)=0

* the n-well of MP1 to the substrate, from the drawn well of bdfvf_pair,
* with the kit's diode model, because neither the MOS models nor the
* extraction hold it
xwell vss in sky130_fd_pr__model__parasitic__diode_pd2nw area=1141.1 perim=142.3

* gmin sits across every junction of the 152 fingers on the MP1 well and
* would pass about 1 pA each, far above their leakage
.option gmin=1e-15

.control
set num_threads=1
dc vin 1.1 1.5 0.05
let iq = -i(vdd) * 1e6
let error = abs(v(out) - v(in)) * 1e3
let iin = abs(i(vin)) * 1e12
let iq_ua = vecmax(iq)
let error_mv = vecmax(error)
let iin_pa = vecmax(iin)
print iq_ua error_mv iin_pa
.endc
.end
