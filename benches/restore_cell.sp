* restore_cell.sp : restore of one column by supply ramp, HRS at rhrs
* ============================================================================
* Restore, store rows 0 and 1, power off, restore. Every step from a
* restore's switch wordline rise to its end is at most 1 ns, since the
* largest step decides a marginal latch.

.include ../devices/rnvm.spice
.include ../cells/rnv8t_cell.spice
.include ../cells/header.spice
.include ../cells/wl_driver.spice
.include ../cells/bl_driver.spice
.param vdd=1.2 rhrs=50e3

* supply
vsupply supply 0 pwl(0 0 200n {vdd})
rsupply supply vdd 0.5

* schedule
.param t_on=200n
.param t_r1=300n  t_p1={t_r1+50n}  t_e1={t_p1+1.2u}
.param t_s0={t_e1+100n}
.param t_off1={t_s0+90n}
.param t_r2={t_off1+150n} t_p2={t_r2+50n} t_e2={t_p2+1.2u}
* the store and second restore serve restore_after_store, read at HRS 50 kOhm
* only, so a run at a lower HRS ends after the first restore
.param t_end={rhrs < 40e3 ? t_e1+100n : t_e2+100n}
.param edge=100p

* control lines as the control block drives them
* pwr_en: low until each restore has run 50 ns, high for the ramp and the idle
vpwr pwr_in 0 pwl(0 0 {t_p1} 0 {t_p1+edge} {vdd} {t_off1} {vdd} {t_off1+edge} 0
+ {t_p2} 0 {t_p2+edge} {vdd})
* swlall: every switch wordline up during each restore
vswlall swlall_in 0 pwl(0 0 {t_r1} 0 {t_r1+edge} {vdd} {t_e1} {vdd} {t_e1+edge} 0
+ {t_r2} 0 {t_r2+edge} {vdd} {t_e2} {vdd} {t_e2+edge} 0)
* res_en: bitlines tied to VSS whenever pwr_en is low or a restore runs
vres res_in 0 pwl(0 0 {t_on} {vdd} {t_e1+5n} {vdd} {t_e1+5n+edge} 0 {t_off1} 0 {t_off1+edge} {vdd}
+ {t_e2+5n} {vdd} {t_e2+5n+edge} 0)
* pre_b: precharge only in idle after a restore
vpre pre_in 0 pwl(0 0 {t_on} {vdd} {t_e1+10n} {vdd} {t_e1+10n+edge} 0 {t_s0-10n} 0 {t_s0-10n+edge} {vdd}
+ {t_e2+10n} {vdd} {t_e2+10n+edge} 0)
* store of rows 0 and 1 as the macro's control stores: the RESET of each row
* (12 ns), then the SET of each row (25 ns); the tie of each phase holds for
* the whole phase and a row's switch wordline opens only during its pulse, so
* the bitlines fall and rise once and never float with a row open
vreset reset_in 0 pwl(0 0 {t_s0} 0 {t_s0+edge} {vdd} {t_s0+30n} {vdd} {t_s0+30n+edge} 0)
vset set_in 0 pwl(0 0 {t_s0+31n} 0 {t_s0+31n+edge} {vdd} {t_s0+88n} {vdd} {t_s0+88n+edge} 0)
vswlen swlen_in 0 pwl(0 0 {t_s0} 0 {t_s0+edge} {vdd} {t_s0+12n} {vdd} {t_s0+12n+edge} 0
+ {t_s0+17n} 0 {t_s0+17n+edge} {vdd} {t_s0+29n} {vdd} {t_s0+29n+edge} 0
+ {t_s0+33n} 0 {t_s0+33n+edge} {vdd} {t_s0+58n} {vdd} {t_s0+58n+edge} 0
+ {t_s0+62n} 0 {t_s0+62n+edge} {vdd} {t_s0+87n} {vdd} {t_s0+87n+edge} 0)
vsel0 sel0_in 0 pwl(0 0 {t_s0-3n} 0 {t_s0-3n+edge} {vdd} {t_s0+14n} {vdd} {t_s0+14n+edge} 0
+ {t_s0+31n} 0 {t_s0+31n+edge} {vdd} {t_s0+59n} {vdd} {t_s0+59n+edge} 0)
vsel1 sel1_in 0 pwl(0 0 {t_s0+15n} 0 {t_s0+15n+edge} {vdd} {t_s0+30n} {vdd} {t_s0+30n+edge} 0
+ {t_s0+60n} 0 {t_s0+60n+edge} {vdd} {t_s0+88n} {vdd} {t_s0+88n+edge} 0)
vzero zero 0 0


.include restore_column.inc

.tran 0.5n {t_end} 0 1n

* ----------------------------------------------------------------------------
* supply ramp
* ----------------------------------------------------------------------------
* a ramp too slow to reach 95% fails its own rows and leaves the restore
* figures standing (t95 and what rests on it are may_fail)
.meas tran t05 when v(vdda)={0.05*vdd} rise=1
.meas tran t95 when v(vdda)={0.95*vdd} rise=1
.meas tran ramp_us param='(t95-t05)*1e6'
.meas tran ramp_delay_us param='(t05-t_p1)*1e6'
.meas tran ramp_total_us param='(t95-t_p1)*1e6'
.meas tran vdda_end find v(vdda) at={t_e1-1n}
.meas tran vdda_end_pct param='vdda_end/vdd*100'
.meas tran vdda_drop_mv param='(vdd-vdda_end)*1e3'

* ----------------------------------------------------------------------------
* first restore: the decision
* ----------------------------------------------------------------------------
* The split is read when the two nodes of a cell together first reach
* 100 mV, where the latch has taken its side: it is the cell's decision on a
* scale that is the same at every corner (100 mV for a clean restore, near 0
* for a marginal one, negative for a wrong one), whatever VDDA the latch
* decides at. At 40 mV a cell can still lead the right way and then lose.
.meas tran split1 find par('v(xc0.q)-v(xc0.qb)') when par('v(xc0.q)+v(xc0.qb)')=0.1 rise=1 from={t_p1}
.meas tran split0 find par('v(xc1.qb)-v(xc1.q)') when par('v(xc1.q)+v(xc1.qb)')=0.1 rise=1 from={t_p1}
.meas tran margin_mv param='min(split1,split0)*1e3'
.meas tran t_dec1 when par('v(xc0.q)+v(xc0.qb)')=0.1 rise=1 from={t_p1}
.meas tran t_dec0 when par('v(xc1.q)+v(xc1.qb)')=0.1 rise=1 from={t_p1}
.meas tran vdda_decision find v(vdda) when par('v(xc1.q)+v(xc1.qb)')=0.1 rise=1 from={t_p1}
.meas tran vdda_decision_v param='vdda_decision'

* state of each cell's memristors at its decision, as resistance
.meas tran x_lrs1_dec find v(xm0r.s) when par('v(xc0.q)+v(xc0.qb)')=0.1 rise=1 from={t_p1}
.meas tran x_hrs1_dec find v(xm0l.s) when par('v(xc0.q)+v(xc0.qb)')=0.1 rise=1 from={t_p1}
.meas tran x_lrs0_dec find v(xm1l.s) when par('v(xc1.q)+v(xc1.qb)')=0.1 rise=1 from={t_p1}
.meas tran x_hrs0_dec find v(xm1r.s) when par('v(xc1.q)+v(xc1.qb)')=0.1 rise=1 from={t_p1}
.meas tran lrs_decision_kohm param='100-90*min(x_lrs1_dec,x_lrs0_dec)'
.meas tran ratio_decision param='min((100-90*x_hrs1_dec)/(100-90*x_lrs1_dec),(100-90*x_hrs0_dec)/(100-90*x_lrs0_dec))'

* ----------------------------------------------------------------------------
* restores, read from the resolved latch
* ----------------------------------------------------------------------------
* a cell restores when its right node leads the wrong one by half of VDDA
* at the end of the restore
.meas tran d1_first find par('v(xc0.q)-v(xc0.qb)') at={t_e1-1n}
.meas tran d0_first find par('v(xc1.qb)-v(xc1.q)') at={t_e1-1n}
.meas tran fails param='(d1_first < 0.5*vdda_end ? 1 : 0) + (d0_first < 0.5*vdda_end ? 1 : 0)'
.meas tran vdda_stored find v(vdda) at={t_e2-1n}
.meas tran d1_stored find par('v(xc0.q)-v(xc0.qb)') at={t_e2-1n}
.meas tran d0_stored find par('v(xc1.qb)-v(xc1.q)') at={t_e2-1n}
.meas tran fails_after_store param='(d1_stored < 0.5*vdda_stored ? 1 : 0) + (d0_stored < 0.5*vdda_stored ? 1 : 0)'

* ----------------------------------------------------------------------------
* memristor disturb and bitline lift
* ----------------------------------------------------------------------------
.meas tran x_lrs1_first find v(xm0r.s) at={t_e1+20n}
.meas tran x_lrs0_first find v(xm1l.s) at={t_e1+20n}
.meas tran lrs_first_kohm param='100-90*min(x_lrs1_first,x_lrs0_first)'
.meas tran bl_max  max v(bl)  from={t_p1} to={t_e1}
.meas tran blb_max max v(blb) from={t_p1} to={t_e1}
.meas tran bl_lift_mv param='max(bl_max,blb_max)*1e3'
