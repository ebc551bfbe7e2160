sa_offset : sense-amplifier input offset by bisection
* ============================================================================
* sa_offset.sp : sense-amplifier input offset by bisection
* ============================================================================
* Each run makes two reads. The first (bl 100 mV low) clears q, the second
* applies the trial difference. Both bitlines float on their load while the
* amplifier fires, so its kickback acts on the decision as in the array.

.include ../cells/sense_amp.spice
.include ../cells/bl_driver.spice
.include ../cells/write_driver.spice

.param vdd=1.2
.param din=0

* ----------------------------------------------------------------------------
* supply
* ----------------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 1

* ----------------------------------------------------------------------------
* bitline levels
* ----------------------------------------------------------------------------
* Trial difference din (bl minus blb) lowers one bitline from VDD.
vlevel_bl  level_bl  0 pwl(0 {vdd-0.1} 1.5n {vdd-0.1} 1.6n {vdd+min(din,0)})
vlevel_blb level_blb 0 pwl(0 {vdd}     1.5n {vdd}     1.6n {vdd-max(din,0)})

* precharge switches, as in the column driver
vpre pre_in 0 pwl(0 0 0.5n 0 0.6n {vdd} 1.5n {vdd} 1.6n 0 5.5n 0 5.6n {vdd})
xbuf_pre pre_b pre_in vdd 0 sg13g2_buf_2
xpre_bl  bl  pre_b level_bl  vdd sg13_lv_pmos w=1.0u l=0.13u
xpre_blb blb pre_b level_blb vdd sg13_lv_pmos w=1.0u l=0.13u

* ----------------------------------------------------------------------------
* bitline load
* ----------------------------------------------------------------------------
* the column's own drivers, idle: precharge, SET, RESET and RESTORE ties off
* and the write driver off, so their drains load both bitlines
xbl bl blb vdd 0 0 0 vdd 0 bl_driver
xwd bl blb 0 0 vdd 0 write_driver

* 16 access drains a bitline, wordlines low, half the cells holding each
* value, and 16 switch drains behind the memristors, whose 10 kOhm at LRS
* hides nothing at the sense amplifier's speed. Load devices share one
* mismatch draw (m), which is harmless for a load.
xacc_bl_low   bl  0 0   0 sg13_lv_nmos w=0.8u l=0.13u m=8
xacc_bl_high  bl  0 vdd 0 sg13_lv_nmos w=0.8u l=0.13u m=8
xacc_blb_low  blb 0 0   0 sg13_lv_nmos w=0.8u l=0.13u m=8
xacc_blb_high blb 0 vdd 0 sg13_lv_nmos w=0.8u l=0.13u m=8
xsw_bl_low    bl  0 0   0 sg13_lv_nmos w=1.0u l=0.13u m=8
xsw_bl_high   bl  0 vdd 0 sg13_lv_nmos w=1.0u l=0.13u m=8
xsw_blb_low   blb 0 0   0 sg13_lv_nmos w=1.0u l=0.13u m=8
xsw_blb_high  blb 0 vdd 0 sg13_lv_nmos w=1.0u l=0.13u m=8

* estimated wire load, 40 um of Metal2 at about 0.2 fF/um
cwire_bl  bl  0 8f
cwire_blb blb 0 8f

* ----------------------------------------------------------------------------
* sense amplifier and its loads
* ----------------------------------------------------------------------------
vsae sae_in 0 pwl(0 0 0.8n 0 0.9n {vdd} 1.4n {vdd} 1.5n 0 5.8n 0 5.9n {vdd} 6.7n {vdd} 6.8n 0)
xbuf_sae sae sae_in vdd 0 sg13g2_buf_2

xsa bl blb sae q vdd 0 sense_amp

xbuf_q q_out q vdd 0 sg13g2_buf_2
* estimated wire load on q
cwire_q q 0 5f

.control
set noaskquit

* bisection on the second read's difference
let low = -0.1
let high = 0.1
let flips_low = 0
let flips_high = 0
repeat 10
  let middle = (low + high) / 2
  alterparam din = $&middle
  reset
  tran 5p 7.3n 0 20p
  let last = length(time) - 1
  if v(q)[last] > v(vdd)[last] / 2
    let high = middle
    let flips_high = 1
  else
    let low = middle
    let flips_low = 1
  end
  destroy all
end

* a result pinned to one end means that q never changed
if flips_low * flips_high = 0
  echo "error: q did not flip within +-100 mV, no offset"
else
  let offset_mv = 1000 * (low + high) / 2
  echo "offset_mv = $&offset_mv"
end

* decision delay at 50 mV
alterparam din = 0.05
reset
tran 5p 7.3n 0 20p
meas tran half find v(vdd) at=5.7n
let half = half / 2
meas tran decision_s trig v(sae) val=$&half td=5.7n rise=1 targ v(q) val=$&half td=5.7n rise=1
let delay_ps = decision_s * 1e12
echo "delay_ps = $&delay_ps"
.endc

.end
