static noise margin of the hold state of sram8t_cell from series noise sources
.lib "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice" tt
.include cells/sram8t_cell.spice
.temp 27
.param vdda=1.8

vdda vdda 0 {vdda}
vss vss 0 0
vwwl wwl 0 0
vrwl rwl 0 0

* the loop of xa's right half and xb's left half is closed through
* vnoise, which adds to the input of one inverter and subtracts from the
* input of the other. Ramped up from a level that leaves only q low, the
* cell flips at the margin of the q-low state, and ramped back down at
* minus the margin of the q-high state. The ramp is a slow transient,
* because a dc sweep of the bistable loop in ngspice jumps between branches
xa wwl rwl vdda vdda vdda vdda vss sram8t_cell
xb wwl rwl vdda vdda vdda vdda vss sram8t_cell
vnoise noise 0 pwl(0 {-0.6*vdda} 20u {0.6*vdda} 40u {-0.6*vdda})
bqa xa.q 0 v=v(xb.q)+v(noise)
bqb xb.qb 0 v=v(xa.qb)-v(noise)

.control
set num_threads=1
tran 1n 40u 0 5n
write noise.raw v(vdda) v(noise) v(xb.q) v(xa.qb)
.endc
.end
