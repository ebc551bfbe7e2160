* cell_write.sp : write and store hold of one cell under mismatch
* ============================================================================
* The cell under test sits on row 0 of a full column, every memristor at LRS.
* The wordline and wen come from the real control block on the macro's
* 100 MHz clock. Sequence: write 1, 0, 1, store, write 0, store, and a last
* store whose nv_set rises 1 ns before nv_reset falls.

.include ../devices/rnvm.spice
.include ../cells/rnv8t_cell.spice
.include ../cells/control.spice
.include ../cells/wl_driver.spice
.include ../cells/bl_driver.spice
.include ../cells/write_driver.spice
.param vdd=1.2

* ----------------------------------------------------------------------------
* supply
* ----------------------------------------------------------------------------
* the chip's rail: 0.5 Ohm and 100 pF of decoupling. Without the
* capacitor the supply node alone sets the step as a column's current
* turns on, and a run stopped there with 'timestep too small'
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecap  vdd 0 100p

* ----------------------------------------------------------------------------
* schedule
* ----------------------------------------------------------------------------
.param edge=100p
.param t_w1=50n    t_w2={t_w1+10n}  t_w3={t_w1+20n}
.param t_s1={t_w1+30n}
.param t_w4={t_s1+45n}
.param t_s2={t_w4+10n}
.param t_s3={t_s2+45n}
.param t_end={t_s3+55n}

* cycle k: inputs move at +1 ns, clk high from +5 to +10 ns
vclk clk_in 0 pwl(0 0
+ {t_w1+5n} 0 {t_w1+5n+edge} {vdd} {t_w1+10n} {vdd} {t_w1+10n+edge} 0
+ {t_w2+5n} 0 {t_w2+5n+edge} {vdd} {t_w2+10n} {vdd} {t_w2+10n+edge} 0
+ {t_w3+5n} 0 {t_w3+5n+edge} {vdd} {t_w3+10n} {vdd} {t_w3+10n+edge} 0
+ {t_w4+5n} 0 {t_w4+5n+edge} {vdd} {t_w4+10n} {vdd} {t_w4+10n+edge} 0)
vwe we_in 0 pwl(0 0
+ {t_w1+1n} 0 {t_w1+1n+edge} {vdd} {t_s1+1n} {vdd} {t_s1+1n+edge} 0
+ {t_w4+1n} 0 {t_w4+1n+edge} {vdd} {t_s2+1n} {vdd} {t_s2+1n+edge} 0)
vd d_in 0 pwl(0 0
+ {t_w1+1n} 0 {t_w1+1n+edge} {vdd} {t_w2+1n} {vdd} {t_w2+1n+edge} 0
+ {t_w3+1n} 0 {t_w3+1n+edge} {vdd} {t_w4+1n} {vdd} {t_w4+1n+edge} 0)

* store of row 0: RESET 12 ns, 2 ns gap, SET 25 ns, 2 ns gap; the last
* store overlaps its pulses by 1 ns
vstore store_in 0 pwl(0 0
+ {t_s1+1.5n} 0 {t_s1+1.5n+edge} {vdd} {t_s1+42.5n} {vdd} {t_s1+42.5n+edge} 0
+ {t_s2+1.5n} 0 {t_s2+1.5n+edge} {vdd} {t_s3+42.5n} {vdd} {t_s3+42.5n+edge} 0)
vreset reset_in 0 pwl(0 0
+ {t_s1+2n} 0 {t_s1+2n+edge} {vdd} {t_s1+14n} {vdd} {t_s1+14n+edge} 0
+ {t_s2+2n} 0 {t_s2+2n+edge} {vdd} {t_s2+14n} {vdd} {t_s2+14n+edge} 0
+ {t_s3+2n} 0 {t_s3+2n+edge} {vdd} {t_s3+14n} {vdd} {t_s3+14n+edge} 0)
vset set_in 0 pwl(0 0
+ {t_s1+16n} 0 {t_s1+16n+edge} {vdd} {t_s1+41n} {vdd} {t_s1+41n+edge} 0
+ {t_s2+16n} 0 {t_s2+16n+edge} {vdd} {t_s2+41n} {vdd} {t_s2+41n+edge} 0
+ {t_s3+13n} 0 {t_s3+13n+edge} {vdd} {t_s3+38n} {vdd} {t_s3+38n+edge} 0)

* power and row select
* pwr_en high from the start: with it low, the operating point of the
* idle column under the RESTORE tie was not found in one ss_cold seed
* the address stays at row 0
vpwr pwr_in 0 {vdd}
vsel0 sel0_in 0 {vdd}
vzero zero 0 0

* input buffers
xb_clk   clk        clk_in   vdd 0 sg13g2_buf_2
xb_we    we         we_in    vdd 0 sg13g2_buf_2
xb_d     d          d_in     vdd 0 sg13g2_buf_2
xb_store nv_store   store_in vdd 0 sg13g2_buf_2
xb_reset nv_reset   reset_in vdd 0 sg13g2_buf_2
xb_set   nv_set     set_in   vdd 0 sg13g2_buf_2
xb_res   nv_restore zero     vdd 0 sg13g2_buf_2
xb_pwr   pwr_en     pwr_in   vdd 0 sg13g2_buf_2
xb_sel0  sel0       sel0_in  vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* control, supply and column periphery
* ----------------------------------------------------------------------------
xcontrol clk we nv_store nv_set nv_reset nv_restore pwr_en pre_b wlen swlen swlall sae wen
+ set_en reset_en res_en vdd 0 control

* array supply
* VDDA from VDD through the fully-on header's 4 Ohm: the header's ramp is
* the subject of restore_cell and the header bench, not of this one
rvdda vdd vdda 4
xbl bl blb pre_b set_en reset_en res_en vdd 0 bl_driver
xwd bl blb d wen vdd 0 write_driver

* rows
xwl0 sel0 wlen swlen swlall wl0 swl0 vdd 0 wl_driver

* switch gates of the other 15 cells of row 0
* Without them swl0 carries two gates and overshoots its driver's supply by
* 60 to 100 mV as it turns off, which swl_max_v would report.
xswl0_load 0 swl0 0 0 sg13_lv_nmos w=30u l=0.13u ng=15

* other rows
* The other 15 rows are held low. Their drivers' gates stay on wlen and swlen
* as kit devices, so that both lines carry the macro's load.
xwlen_pload  vdd wlen  vdd vdd sg13_lv_pmos w=22.5u l=0.13u ng=15
xwlen_nload  0   wlen  0   0   sg13_lv_nmos w=30u   l=0.13u ng=15
xswlen_pload vdd swlen vdd vdd sg13_lv_pmos w=30u   l=0.13u ng=15
xswlen_nload 0   swlen 0   0   sg13_lv_nmos w=30u   l=0.13u ng=15

* ----------------------------------------------------------------------------
* column
* ----------------------------------------------------------------------------
* cell under test
xc0 bl blb wl0 swl0 ml0 mr0 vdda 0 rnv8t_cell
xm0l ml0 bl  rnvm r0=10e3
xm0r mr0 blb rnvm r0=10e3

* idle cells, wordline and switch wordline held low
xc1  bl blb 0 0 ml1  mr1  vdda 0 rnv8t_cell
xc2  bl blb 0 0 ml2  mr2  vdda 0 rnv8t_cell
xc3  bl blb 0 0 ml3  mr3  vdda 0 rnv8t_cell
xc4  bl blb 0 0 ml4  mr4  vdda 0 rnv8t_cell
xc5  bl blb 0 0 ml5  mr5  vdda 0 rnv8t_cell
xc6  bl blb 0 0 ml6  mr6  vdda 0 rnv8t_cell
xc7  bl blb 0 0 ml7  mr7  vdda 0 rnv8t_cell
xc8  bl blb 0 0 ml8  mr8  vdda 0 rnv8t_cell
xc9  bl blb 0 0 ml9  mr9  vdda 0 rnv8t_cell
xc10 bl blb 0 0 ml10 mr10 vdda 0 rnv8t_cell
xc11 bl blb 0 0 ml11 mr11 vdda 0 rnv8t_cell
xc12 bl blb 0 0 ml12 mr12 vdda 0 rnv8t_cell
xc13 bl blb 0 0 ml13 mr13 vdda 0 rnv8t_cell
xc14 bl blb 0 0 ml14 mr14 vdda 0 rnv8t_cell
xc15 bl blb 0 0 ml15 mr15 vdda 0 rnv8t_cell
xm1l  ml1  bl  rnvm r0=10e3
xm2l  ml2  bl  rnvm r0=10e3
xm3l  ml3  bl  rnvm r0=10e3
xm4l  ml4  bl  rnvm r0=10e3
xm5l  ml5  bl  rnvm r0=10e3
xm6l  ml6  bl  rnvm r0=10e3
xm7l  ml7  bl  rnvm r0=10e3
xm8l  ml8  bl  rnvm r0=10e3
xm9l  ml9  bl  rnvm r0=10e3
xm10l ml10 bl  rnvm r0=10e3
xm11l ml11 bl  rnvm r0=10e3
xm12l ml12 bl  rnvm r0=10e3
xm13l ml13 bl  rnvm r0=10e3
xm14l ml14 bl  rnvm r0=10e3
xm15l ml15 bl  rnvm r0=10e3
xm1r  mr1  blb rnvm r0=10e3
xm2r  mr2  blb rnvm r0=10e3
xm3r  mr3  blb rnvm r0=10e3
xm4r  mr4  blb rnvm r0=10e3
xm5r  mr5  blb rnvm r0=10e3
xm6r  mr6  blb rnvm r0=10e3
xm7r  mr7  blb rnvm r0=10e3
xm8r  mr8  blb rnvm r0=10e3
xm9r  mr9  blb rnvm r0=10e3
xm10r mr10 blb rnvm r0=10e3
xm11r mr11 blb rnvm r0=10e3
xm12r mr12 blb rnvm r0=10e3
xm13r mr13 blb rnvm r0=10e3
xm14r mr14 blb rnvm r0=10e3
xm15r mr15 blb rnvm r0=10e3

* supply up and every latch decided from the start
* Powering up inside the run left the 16 latches of the column to resolve
* from balance together, and 5 of 40 ss_cold runs stopped there with
* 'timestep too small'. The operating point then needs the supplies and the
* store phase latch given too: without them 4 of 200 runs found no solution.
.ic v(vdd)={vdd} v(vdda)={vdd} v(xcontrol.set_ph)=0
.ic v(xc0.q)=0 v(xc1.q)=0 v(xc2.q)=0 v(xc3.q)=0 v(xc4.q)=0 v(xc5.q)=0 v(xc6.q)=0 v(xc7.q)=0 v(xc8.q)=0 v(xc9.q)=0 v(xc10.q)=0 v(xc11.q)=0 v(xc12.q)=0 v(xc13.q)=0 v(xc14.q)=0 v(xc15.q)=0

* estimated column wire
cw_bl  bl  0 3.2f
cw_blb blb 0 3.2f

* reltol 1e-3 halves the run against 1e-4; with it a largest step of 20 ns
* read hrs_min_kohm 1 kOhm high at typ, so the step is 1 ns.
.option reltol=1e-3
.tran 0.5n {t_end} 0 1n

* ----------------------------------------------------------------------------
* writes
* ----------------------------------------------------------------------------
* each cell state is read just before the next cycle's inputs move
.meas tran held_w1 find par('v(xc0.q)-v(xc0.qb)') at={t_w1+10.9n}
.meas tran held_w2 find par('v(xc0.q)-v(xc0.qb)') at={t_w2+10.9n}
.meas tran held_w3 find par('v(xc0.q)-v(xc0.qb)') at={t_w3+10.9n}
.meas tran held_w4 find par('v(xc0.q)-v(xc0.qb)') at={t_w4+10.9n}
.meas tran write_fails param='(held_w1 > 0.5*vdd ? 0 : 1) + (held_w2 < -0.5*vdd ? 0 : 1) + (held_w3 > 0.5*vdd ? 0 : 1) + (held_w4 < -0.5*vdd ? 0 : 1)'

* flip time of writes 2 and 3, which always change the state
* these fail when the write does, so the counts never use them
.meas tran wl_w2   when v(wl0)={0.5*vdd} rise=2
.meas tran wl_w3   when v(wl0)={0.5*vdd} rise=3
.meas tran flip_w2 when v(xc0.q)=v(xc0.qb) from={t_w2+5n} to={t_w2+11n}
.meas tran flip_w3 when v(xc0.q)=v(xc0.qb) from={t_w3+5n} to={t_w3+11n}
.meas tran flip_ps param='max(flip_w2-wl_w2, flip_w3-wl_w3)*1e12'

* ----------------------------------------------------------------------------
* stores
* ----------------------------------------------------------------------------
.meas tran held_s1 find par('v(xc0.q)-v(xc0.qb)') at={t_s1+44.5n}
.meas tran held_s2 find par('v(xc0.q)-v(xc0.qb)') at={t_s2+44.5n}
.meas tran held_s3 find par('v(xc0.q)-v(xc0.qb)') at={t_s3+44.5n}
.meas tran store_upsets param='(held_s1 > 0.5*vdd ? 0 : 1) + (held_s2 < -0.5*vdd ? 0 : 1) + (held_s3 < -0.5*vdd ? 0 : 1)'

* switch open on a bitline that no tie holds, over every store: the switch
* wordline above 0.3 V with the RESET tie's gate low and the SET tie's high
.meas tran float_s integ par('u(v(swl0)-0.3)*u(0.5*vdd-v(xbl.reset_g))*u(v(xbl.set_b)-0.5*vdd)') from={t_s1} to={t_end}
.meas tran float_ns param='float_s*1e9'
.meas tran bl_overlap find par('max(v(bl),v(blb))') at={t_s3+13.9n}
.meas tran bl_overlap_mv param='bl_overlap*1e3'
.meas tran swl_overlap find v(swl0) at={t_s3+13.9n}
.meas tran swl_overlap_mv param='swl_overlap*1e3'

* switch wordline against the thin-oxide ceiling of 1.65 V, edges included
.meas tran swl_max_v max v(swl0) from=0 to={t_end}

* '1' node during RESET and '0' node during SET
.meas tran hold_s1 min v(xc0.q)  from={t_s1+2n}  to={t_s1+14.5n}
.meas tran hold_s2 min v(xc0.qb) from={t_s2+2n}  to={t_s2+14.5n}
.meas tran hold_min_mv param='min(hold_s1, hold_s2)*1e3'
.meas tran lift_s1 max v(xc0.qb) from={t_s1+16n} to={t_s1+41.5n}
.meas tran lift_s2 max v(xc0.q)  from={t_s2+16n} to={t_s2+41.5n}
.meas tran lift_max_mv param='max(lift_s1, lift_s2)*1e3'

* memristor states after each store
.meas tran x_hrs_s1 find v(xm0l.s) at={t_s1+44.5n}
.meas tran x_lrs_s1 find v(xm0r.s) at={t_s1+44.5n}
.meas tran x_hrs_s2 find v(xm0r.s) at={t_s2+44.5n}
.meas tran x_lrs_s2 find v(xm0l.s) at={t_s2+44.5n}
.meas tran hrs_min_kohm param='10*max(x_hrs_s1,x_hrs_s2) + 100*(1-max(x_hrs_s1,x_hrs_s2))'
.meas tran lrs_max_kohm param='10*min(x_lrs_s1,x_lrs_s2) + 100*(1-min(x_lrs_s1,x_lrs_s2))'

* array supply before the first write
.meas tran vdda_mv find par('v(vdda)*1e3') at={t_w1}
