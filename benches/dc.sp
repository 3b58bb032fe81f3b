dc bench of the class-AB BDFVF: input from 1.1 V to 1.5 V at no load
vdd vdd 0 {vdd}
vss vss 0 0
.param level=1.3
vin in 0 {level}
xdut in out vdd vss bdfvf

* the voltage coefficient of res_xhigh_po admits a second operating point
* with kilovolts on the body, and the reference has states that do not
* balance, so every solution starts near the intended one. The estimates
* are straight-line fits over temperature to the schematic's operating
* points at every corner, and tn is set to the run's temperature before
* the first solution. Without them the extracted block needs gmin stepping
* at every solution
.param tn=27
.nodeset v(out)={level} v(xdut.g)={level-0.865+0.0025*(tn+40)} v(xdut.y)={0.645-0.00065*(tn+40)}
+ v(xdut.w)={vdd-1.09+0.00188*(tn+40)} v(xdut.f)={vdd-1.05+0.00188*(tn+40)} v(xdut.nb)={0.6-0.00079*(tn+40)}
+ v(xdut.r)=0.76 v(xdut.d)=0.9 v(xdut.e)={vdd-1.145+0.00158*(tn+40)}

* the n-well of MP1 to the substrate, from the drawn well of bdfvf_pair,
* with the kit's diode model, because neither the MOS models nor the
* extraction hold it
xwell vss in sky130_fd_pr__model__parasitic__diode_pd2nw area=1053.2 perim=135.1

* gmin sits across every junction of the 38 fingers on the MP1 well and
* would pass about 1 pA each, far above their leakage
.option gmin=1e-15

.control
set num_threads=1
alterparam tn = $temp

* one operating point per input level, because a DC sweep restarts its
* solution at every point here and can land in a state that does not balance;
* reset takes the new level into the estimates. The supply current, the
* offset and the input current are monotonic in the input over the grid,
* so steps of 0.1 V find the same worst figures as finer ones
set iq_worst = 0
set error_worst = 0
set iin_worst = 0
let offsets = vector(5)
let step = 0
foreach level 1.1 1.2 1.3 1.4 1.5
  alterparam level = $level
  reset
  op
  let offsets[step] = (v(out) - v(in)) * 1e3
  let step = step + 1
  let iq = -i(vdd) * 1e6
  let error = abs(v(out) - v(in)) * 1e3
  let iin = abs(i(vin)) * 1e12
  if iq > $iq_worst
    set iq_worst = "$&iq"
  end
  if error > $error_worst
    set error_worst = "$&error"
  end
  if iin > $iin_worst
    set iin_worst = "$&iin"
  end
end
let iq_ua = $iq_worst
let error_mv = $error_worst
let iin_pa = $iin_worst
print iq_ua error_mv iin_pa

* signed Vout - Vin at the ends and the middle of the range, for the
* comparison with the neighbours
let offset_low_mv = offsets[0]
let offset_middle_mv = offsets[2]
let offset_high_mv = offsets[4]
print offset_low_mv offset_middle_mv offset_high_mv
.endc
.end
