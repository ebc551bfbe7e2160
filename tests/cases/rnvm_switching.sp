rnvm switching: SET and RESET times, bounds, hold and operating point
* ============================================================================
* rnvm_switching.sp : memristor model against its fitted times
* ============================================================================
* Each device has a source of its own. Current from n to p SETs the device,
* so a SET source sits on n and a RESET source on p. The state is v(X.s),
* R = 10k x + 100k (1 - x), so 11 kOhm is x = 89/90 and 90 kOhm is x = 1/9.

.include ../../devices/rnvm.spice
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* full switching at 1.2 V
* ----------------------------------------------------------------------------
vset   set_n   0 1.2
xset   0       set_n   rnvm r0=100e3
vreset reset_p 0 1.2
xreset reset_p 0       rnvm r0=10e3

* ----------------------------------------------------------------------------
* bounds: weak drive away, full drive further in
* ----------------------------------------------------------------------------
vaway_set    away_set_n    0 0.2
xaway_set    0             away_set_n    rnvm r0=100e3
vaway_reset  away_reset_p  0 0.2
xaway_reset  away_reset_p  0             rnvm r0=10e3
vstay_lrs    stay_lrs_n    0 1.2
xstay_lrs    0             stay_lrs_n    rnvm r0=10e3
vstay_hrs    stay_hrs_p    0 1.2
xstay_hrs    stay_hrs_p    0             rnvm r0=100e3

* ----------------------------------------------------------------------------
* no current, and a DC voltage at the operating point
* ----------------------------------------------------------------------------
vidle  idle    0 0.6
xidle  idle    idle    rnvm r0=40e3
vop    op_p    0 1.2
xop    op_p    0       rnvm r0=30e3

.control
op
let op_state = v(xop.s)
let op_current = -i(vop)
print op_state op_current

tran 10p 30n
meas tran set_time   when v(xset.s)=0.988889 cross=1
meas tran reset_time when v(xreset.s)=0.111111 cross=1
meas tran away_set_state   find v(xaway_set.s)   at=3n
meas tran away_reset_state find v(xaway_reset.s) at=3n
meas tran stay_lrs_state   find v(xstay_lrs.s)   at=30n
meas tran stay_hrs_state   find v(xstay_hrs.s)   at=30n
meas tran idle_state       find v(xidle.s)       at=30n
.endc

.end
