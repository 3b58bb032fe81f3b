half-select butterfly of the 6T core of sram8t_cell, word line at VDD, both bit lines at vdda
.lib "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice" tt
.include cells/sram8t_cell.spice
.temp 27

vdda vdda 0 1.8
vss vss 0 0
vwwl wwl 0 1.8
vrwl rwl 0 0

* storage nodes forced from outside the subcircuit, as in the hold bench
xa wwl rwl vdda vdda vdda vdda vss sram8t_cell
xb wwl rwl vdda vdda vdda vdda vss sram8t_cell
vx x 0 0
bqa xa.q 0 v=v(x)*v(vdda)
bqb xb.qb 0 v=v(x)*v(vdda)

.control
set num_threads=1
dc vx 0 1 0.001
write half_select.raw v(vdda) v(xa.q) v(xa.qb) v(xb.q) v(xb.qb)
.endc
.end
