hold butterfly of the 6T core of sram8t_cell, word line low, bit lines at vdda
.lib "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice" tt
.include cells/sram8t_cell.spice
.temp 27

vdda vdda 0 1.8
vss vss 0 0
vwwl wwl 0 0
vrwl rwl 0 0

* the loop is broken by forcing a storage node of each copy from outside
* the subcircuit (ngspice names it xa.q), so xa gives qb against q and xb
* gives q against qb. The forced node's own inverter only loads the source
xa wwl rwl vdda vdda vdda vdda vss sram8t_cell
xb wwl rwl vdda vdda vdda vdda vss sram8t_cell
vx x 0 0
bqa xa.q 0 v=v(x)*v(vdda)
bqb xb.qb 0 v=v(x)*v(vdda)

* near the retention voltage the devices carry femtoamperes, and the
* default gmin of 1 pS across every junction would move the curves (at ss,
* -40 C it raised the retention voltage by about 0.1 V), so it is set far
* below the leakage
.option gmin=1e-18

.control
set num_threads=1

* buffered rail levels, then the data-retention search
dc vx 0 1 0.001 vdda 1.1 1.8 0.1
write hold.raw v(vdda) v(xa.q) v(xa.qb) v(xb.q) v(xb.qb)
dc vx 0 1 0.004 vdda 0.05 0.8 0.005
write retention.raw v(vdda) v(xa.q) v(xa.qb) v(xb.q) v(xb.qb)
.endc
.end
