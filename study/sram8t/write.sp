write trip and write butterfly of sram8t_cell, word line at VDD
.lib "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice" tt
.include cells/sram8t_cell.spice
.temp 27
.param vdda=1.8

vdda vdda 0 {vdda}
vss vss 0 0
vwwl wwl 0 1.8
vrwl rwl 0 0

* the trip is taken on a slow transient ramp, because a dc sweep of the
* bistable cell in ngspice jumps between branches on its own. In the
* first microsecond the rising line goes from 0 to vdda with the other at
* vdda, which leaves a one on the side to be written, and from 1 us to
* 21 us the falling line goes from vdda to 0. xl writes a zero into q
* through bl, xr into qb through blb
vrise rise 0 pwl(0 0 1u {vdda})
vfall fall 0 pwl(0 {vdda} 1u {vdda} 21u 0)
xl wwl rwl fall rise vdda vdda vss sram8t_cell
xr wwl rwl rise fall vdda vdda vss sram8t_cell
.ic v(xl.q)={vdda} v(xl.qb)=0 v(xr.q)=0 v(xr.qb)={vdda}

* write butterflies with the storage nodes forced as in the hold bench,
* xa and xb with bl low, xc and xd with blb low
xa wwl rwl vss vdda vdda vdda vss sram8t_cell
xb wwl rwl vss vdda vdda vdda vss sram8t_cell
xc wwl rwl vdda vss vdda vdda vss sram8t_cell
xd wwl rwl vdda vss vdda vdda vss sram8t_cell
vx x 0 0
bqa xa.q 0 v=v(x)*v(vdda)
bqb xb.qb 0 v=v(x)*v(vdda)
bqc xc.q 0 v=v(x)*v(vdda)
bqd xd.qb 0 v=v(x)*v(vdda)

.control
set num_threads=1
tran 1n 21u 0 5n
write write_trip.raw v(vdda) v(rise) v(fall) v(xl.q) v(xl.qb) v(xr.q) v(xr.qb)
dc vx 0 1 0.001
write write_butterfly.raw v(vdda) v(xa.q) v(xa.qb) v(xb.q) v(xb.qb) v(xc.q) v(xc.qb) v(xd.q) v(xd.qb)
.endc
.end
