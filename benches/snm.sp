* snm.sp : read static noise margin of one Rnv8T cell
* ============================================================================
* Wordline at VDD, both bitlines held at VDD, switch transistors off, both
* memristors attached. Each half-latch's transfer curve is swept by forcing
* one storage node through a resistor that is shorted for its own sweep and
* opened for the other; nvsram.snm finds the largest square in each lobe.

.include ../devices/rnvm.spice
.include ../cells/rnv8t_cell.spice
.param vdd=1.2

* supply and bias
vsupply supply 0 {vdd}
rsupply supply vdda 1
vbl  bl  0 {vdd}
vblb blb 0 {vdd}
vwl  wl  0 {vdd}
vswl swl 0 0

* cell under test
xcell bl blb wl swl ml mr vdda 0 rnv8t_cell
xml ml bl  rnvm r0=10e3
xmr mr blb rnvm r0=100e3

* forcing sources, swept 0 to 1 and scaled to the supply
vsweep sweep 0 0
eforce_qb force_qb 0 sweep 0 {vdd}
rforce_qb force_qb xcell.qb 1e12
eforce_q  force_q  0 sweep 0 {vdd}
rforce_q  force_q  xcell.q  1e12

.control
set wr_singlescale
set wr_vecnames
alter rforce_qb 1e-3
dc vsweep 0 1 0.004
let qb_forced = v(force_qb)
let q_out = v(xcell.q)
setscale qb_forced
wrdata vtc_left.txt q_out
alter rforce_qb 1e12
alter rforce_q 1e-3
dc vsweep 0 1 0.004
let q_forced = v(force_q)
let qb_out = v(xcell.qb)
setscale q_forced
wrdata vtc_right.txt qb_out
.endc
