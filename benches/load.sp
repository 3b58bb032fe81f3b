load bench of the class-AB BDFVF: one operating point for each DC load from -10 uA to +10 uA
vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 {vin}
.param il_ua=0
iload out 0 {il_ua*1e-6}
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

* one operating point per load level, because a DC sweep restarts its
* solution at every point here and can land in a state that does not balance;
* the load is drawn from out, so +10 uA is the block sourcing
reset
op
let rest = v(out)
set rest = "$&rest"
set reg_worst = 0
foreach level -10 -5 5 10
  alterparam il_ua = $level
  reset
  op
  let reg = abs(v(out) - $rest) * 1e3
  if reg > $reg_worst
    set reg_worst = "$&reg"
  end
end
let reg_mv = $reg_worst
print reg_mv
.endc
.end
