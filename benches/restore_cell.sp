* restore_cell.sp : restore of one column by supply ramp, HRS at rhrs
* ============================================================================
* Cell 0 holds '1' (HRS on its Q side), cell 1 holds '0' (HRS on its QB side);
* the other 14 cells of the column hold '0' too, so cell 1 sees the whole
* column's LRS current lift the bitline on its LRS side. The other 15 columns
* load VDDA as a kit resistor and MIM capacitor. VDD stays up with pwr_en low
* for 10 us before the first restore. Then: restore, power off, restore again
* with no store between, store rows 0 and 1, power off, restore.

.include ../devices/rnvm.spice
.include ../cells/rnv8t_cell.spice
.include ../cells/header.spice
.include ../cells/wl_driver.spice
.include ../cells/bl_driver.spice
.param vdd=1.2 rhrs=50e3

* supply
vsupply supply 0 pwl(0 0 200n {vdd})
rsupply supply vdd 0.5

* schedule (ns)
.param t_on=200n
.param t_r1=10.2u  t_p1={t_r1+50n}  t_e1={t_p1+1.2u}
.param t_off1={t_e1+100n}
.param t_r2={t_off1+300n} t_p2={t_r2+50n} t_e2={t_p2+1.2u}
.param t_s0={t_e2+100n}
.param t_off2={t_s0+90n}
.param t_r3={t_off2+300n} t_p3={t_r3+50n} t_e3={t_p3+1.2u}
.param t_end={t_e3+150n}
.param edge=100p

* control lines as the control block drives them, each through a kit buffer
* pwr_en: low until each restore has run 50 ns, high for the ramp and the idle
vpwr pwr_in 0 pwl(0 0 {t_p1} 0 {t_p1+edge} {vdd} {t_off1} {vdd} {t_off1+edge} 0
+ {t_p2} 0 {t_p2+edge} {vdd} {t_off2} {vdd} {t_off2+edge} 0 {t_p3} 0 {t_p3+edge} {vdd})
* swlall: every switch wordline up during each restore
vswlall swlall_in 0 pwl(0 0 {t_r1} 0 {t_r1+edge} {vdd} {t_e1} {vdd} {t_e1+edge} 0
+ {t_r2} 0 {t_r2+edge} {vdd} {t_e2} {vdd} {t_e2+edge} 0 {t_r3} 0 {t_r3+edge} {vdd} {t_e3} {vdd} {t_e3+edge} 0)
* res_en: bitlines tied to VSS whenever pwr_en is low or a restore runs
vres res_in 0 pwl(0 0 {t_on} {vdd} {t_e1+5n} {vdd} {t_e1+5n+edge} 0 {t_off1} 0 {t_off1+edge} {vdd}
+ {t_e2+5n} {vdd} {t_e2+5n+edge} 0 {t_off2} 0 {t_off2+edge} {vdd} {t_e3+5n} {vdd} {t_e3+5n+edge} 0)
* pre_b: precharge only in idle after a restore
vpre pre_in 0 pwl(0 0 {t_on} {vdd} {t_e1+10n} {vdd} {t_e1+10n+edge} 0 {t_off1-10n} 0 {t_off1-10n+edge} {vdd}
+ {t_e2+10n} {vdd} {t_e2+10n+edge} 0 {t_s0-10n} 0 {t_s0-10n+edge} {vdd} {t_e3+10n} {vdd} {t_e3+10n+edge} 0)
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

xb_pwr    pwr_en  pwr_in    vdd 0 sg13g2_buf_2
xb_swlall swlall  swlall_in vdd 0 sg13g2_buf_2
xb_res    res_en  res_in    vdd 0 sg13g2_buf_2
xb_pre    pre_b   pre_in    vdd 0 sg13g2_buf_2
xb_swlen  swlen   swlen_in  vdd 0 sg13g2_buf_2
xb_reset  reset_en reset_in vdd 0 sg13g2_buf_2
xb_set    set_en  set_in    vdd 0 sg13g2_buf_2
xb_sel0   sel0    sel0_in   vdd 0 sg13g2_buf_2
xb_sel1   sel1    sel1_in   vdd 0 sg13g2_buf_2

* array supply
xheader pwr_en vdda vdd 0 header

* rows
xwl0 sel0 zero swlen swlall wl0 swl0 vdd 0 wl_driver
xwl1 sel1 zero swlen swlall wl1 swl1 vdd 0 wl_driver
xwl2  zero zero zero swlall wl2  swl2  vdd 0 wl_driver
xwl3  zero zero zero swlall wl3  swl3  vdd 0 wl_driver
xwl4  zero zero zero swlall wl4  swl4  vdd 0 wl_driver
xwl5  zero zero zero swlall wl5  swl5  vdd 0 wl_driver
xwl6  zero zero zero swlall wl6  swl6  vdd 0 wl_driver
xwl7  zero zero zero swlall wl7  swl7  vdd 0 wl_driver
xwl8  zero zero zero swlall wl8  swl8  vdd 0 wl_driver
xwl9  zero zero zero swlall wl9  swl9  vdd 0 wl_driver
xwl10 zero zero zero swlall wl10 swl10 vdd 0 wl_driver
xwl11 zero zero zero swlall wl11 swl11 vdd 0 wl_driver
xwl12 zero zero zero swlall wl12 swl12 vdd 0 wl_driver
xwl13 zero zero zero swlall wl13 swl13 vdd 0 wl_driver
xwl14 zero zero zero swlall wl14 swl14 vdd 0 wl_driver
xwl15 zero zero zero swlall wl15 swl15 vdd 0 wl_driver

* column: cells under test
xc0 bl blb wl0 swl0 ml0 mr0 vdda 0 rnv8t_cell
xm0l ml0 bl  rnvm r0={rhrs}
xm0r mr0 blb rnvm r0=10e3
xc1 bl blb wl1 swl1 ml1 mr1 vdda 0 rnv8t_cell
xm1l ml1 bl  rnvm r0=10e3
xm1r mr1 blb rnvm r0={rhrs}

* column: the other 14 cells, holding '0'
xc2  bl blb wl2  swl2  ml2  mr2  vdda 0 rnv8t_cell
xc3  bl blb wl3  swl3  ml3  mr3  vdda 0 rnv8t_cell
xc4  bl blb wl4  swl4  ml4  mr4  vdda 0 rnv8t_cell
xc5  bl blb wl5  swl5  ml5  mr5  vdda 0 rnv8t_cell
xc6  bl blb wl6  swl6  ml6  mr6  vdda 0 rnv8t_cell
xc7  bl blb wl7  swl7  ml7  mr7  vdda 0 rnv8t_cell
xc8  bl blb wl8  swl8  ml8  mr8  vdda 0 rnv8t_cell
xc9  bl blb wl9  swl9  ml9  mr9  vdda 0 rnv8t_cell
xc10 bl blb wl10 swl10 ml10 mr10 vdda 0 rnv8t_cell
xc11 bl blb wl11 swl11 ml11 mr11 vdda 0 rnv8t_cell
xc12 bl blb wl12 swl12 ml12 mr12 vdda 0 rnv8t_cell
xc13 bl blb wl13 swl13 ml13 mr13 vdda 0 rnv8t_cell
xc14 bl blb wl14 swl14 ml14 mr14 vdda 0 rnv8t_cell
xc15 bl blb wl15 swl15 ml15 mr15 vdda 0 rnv8t_cell
xm2l  ml2  bl rnvm r0=10e3
xm3l  ml3  bl rnvm r0=10e3
xm4l  ml4  bl rnvm r0=10e3
xm5l  ml5  bl rnvm r0=10e3
xm6l  ml6  bl rnvm r0=10e3
xm7l  ml7  bl rnvm r0=10e3
xm8l  ml8  bl rnvm r0=10e3
xm9l  ml9  bl rnvm r0=10e3
xm10l ml10 bl rnvm r0=10e3
xm11l ml11 bl rnvm r0=10e3
xm12l ml12 bl rnvm r0=10e3
xm13l ml13 bl rnvm r0=10e3
xm14l ml14 bl rnvm r0=10e3
xm15l ml15 bl rnvm r0=10e3
xm2r  mr2  blb rnvm r0={rhrs}
xm3r  mr3  blb rnvm r0={rhrs}
xm4r  mr4  blb rnvm r0={rhrs}
xm5r  mr5  blb rnvm r0={rhrs}
xm6r  mr6  blb rnvm r0={rhrs}
xm7r  mr7  blb rnvm r0={rhrs}
xm8r  mr8  blb rnvm r0={rhrs}
xm9r  mr9  blb rnvm r0={rhrs}
xm10r mr10 blb rnvm r0={rhrs}
xm11r mr11 blb rnvm r0={rhrs}
xm12r mr12 blb rnvm r0={rhrs}
xm13r mr13 blb rnvm r0={rhrs}
xm14r mr14 blb rnvm r0={rhrs}
xm15r mr15 blb rnvm r0={rhrs}
cw_bl  bl  0 3.2f
cw_blb blb 0 3.2f

* column driver
xbl bl blb pre_b set_en reset_en res_en vdd 0 bl_driver

* the other 15 columns on VDDA: 240 latched cells draw VDDA through their HRS
* (rsil, 7 Ohm/sq), and their latch capacitance (MIM, about 1.5 fF/um2)
xload_r vdda 0 0 rsil w=4e-6 l={rhrs/240/7*4e-6}
xload_c vdda 0 cap_cmim w=26e-6 l=26e-6

.tran 5n {t_end} 0 20n

.meas tran t05 when v(vdda)={0.05*vdd} rise=1
.meas tran t95 when v(vdda)={0.95*vdd} rise=1
.meas tran ramp_us param='(t95-t05)*1e6'
.meas tran ramp_delay_us param='(t05-t_p1)*1e6'
.meas tran ramp_total_us param='(t95-t_p1)*1e6'
.meas tran d1_at_decision find par('v(xc0.q)-v(xc0.qb)') when v(vdda)=0.4 rise=1
.meas tran d0_at_decision find par('v(xc1.qb)-v(xc1.q)') when v(vdda)=0.4 rise=1
.meas tran margin_mv param='min(d1_at_decision,d0_at_decision)*1e3'
.meas tran q1_first find v(xc0.q) at={t_e1-1n}
.meas tran q0_first find v(xc1.q) at={t_e1-1n}
.meas tran fails param='(q1_first < 0.5*vdd ? 1 : 0) + (q0_first > 0.5*vdd ? 1 : 0)'
.meas tran q1_second find v(xc0.q) at={t_e2-1n}
.meas tran q0_second find v(xc1.q) at={t_e2-1n}
.meas tran fails_second param='(q1_second < 0.5*vdd ? 1 : 0) + (q0_second > 0.5*vdd ? 1 : 0)'
.meas tran q1_stored find v(xc0.q) at={t_e3-1n}
.meas tran q0_stored find v(xc1.q) at={t_e3-1n}
.meas tran fails_after_store param='(q1_stored < 0.5*vdd ? 1 : 0) + (q0_stored > 0.5*vdd ? 1 : 0)'
.meas tran x_hrs_before find v(xm0l.s) at={t_r1}
.meas tran hrs_drift_pct param='((10e3*x_hrs_before + 100e3*(1-x_hrs_before)) - rhrs)/rhrs*100'
.meas tran x_lrs1_first find v(xm0r.s) at={t_e1+20n}
.meas tran x_lrs0_first find v(xm1l.s) at={t_e1+20n}
.meas tran lrs_first_kohm param='10*min(x_lrs1_first,x_lrs0_first) + 100*(1-min(x_lrs1_first,x_lrs0_first))'

* LRS after the second restore, before the store refreshes it
.meas tran x_lrs1 find v(xm0r.s) at={t_e2+20n}
.meas tran x_lrs0 find v(xm1l.s) at={t_e2+20n}
.meas tran lrs_after_kohm param='10*min(x_lrs1,x_lrs0) + 100*(1-min(x_lrs1,x_lrs0))'
.meas tran bl_max  max v(bl)  from={t_r1} to={t_e1}
.meas tran blb_max max v(blb) from={t_r1} to={t_e1}
.meas tran bl_lift_mv param='max(bl_max,blb_max)*1e3'
.meas tran vdda_drop find par('v(vdd)-v(vdda)') at={t_e1-1n}
.meas tran vdda_drop_mv param='vdda_drop*1e3'
