* periphery_check.sp : decoder, row drivers, write driver and control check
* ============================================================================
* One column of 16 cells with its bl_driver, write_driver and sense_amp, all
* 16 row drivers, the decoder, control and the header, run through power-up,
* writes, reads, store, power-off and restore. The other 15 columns appear
* as gate loads on the control lines. For the slow and fast runs, swap the
* model sections, vdd and .temp below.

* ----------------------------------------------------------------------------
* models and cells
* ----------------------------------------------------------------------------
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../devices/rnvm.spice
.include ../cells/rnv8t_cell.spice
.include ../cells/header.spice
.include ../cells/bl_driver.spice
.include ../cells/sense_amp.spice
.include ../cells/row_decoder.spice
.include ../cells/wl_driver.spice
.include ../cells/write_driver.spice
.include ../cells/control.spice

.param vdd=1.2
.temp 25
.options reltol=1e-4 method=gear

* ----------------------------------------------------------------------------
* schedule
* ----------------------------------------------------------------------------
* VDD ramps with every pin low, pwr_en rises, the header brings up VDDA, then
* five cycles on row 0 (write 1, write 0, read, write 1, read), store RESET,
* store SET, power-off, restore and one more read
.param t_ramp  = 500n
.param t_power = 600n
.param t_cycle = 2000n
.param t_store = {t_cycle + 60n}
.param t_off   = {t_store + 60n}
.param t_final = {t_off + 1350n}
.param t_stop  = {t_final + 10n}

* ----------------------------------------------------------------------------
* supply
* ----------------------------------------------------------------------------
vsupply supply 0 pwl(0 0 {t_ramp} {vdd})
rsupply supply vdd 0.2
xheader pwr_en vdda vdd 0 header

* ----------------------------------------------------------------------------
* pins, through kit buffers from 100 ps source edges
* ----------------------------------------------------------------------------
* clk: write 1, write 0, read, write 1, read, and the read after restore
vclk clk_source 0 pwl(0 0
+ {t_cycle}     0 {t_cycle+0.1n}     {vdd} {t_cycle+5n}     {vdd} {t_cycle+5.1n}     0
+ {t_cycle+10n} 0 {t_cycle+10.1n}    {vdd} {t_cycle+15n}    {vdd} {t_cycle+15.1n}    0
+ {t_cycle+20n} 0 {t_cycle+20.1n}    {vdd} {t_cycle+25n}    {vdd} {t_cycle+25.1n}    0
+ {t_cycle+30n} 0 {t_cycle+30.1n}    {vdd} {t_cycle+35n}    {vdd} {t_cycle+35.1n}    0
+ {t_cycle+40n} 0 {t_cycle+40.1n}    {vdd} {t_cycle+45n}    {vdd} {t_cycle+45.1n}    0
+ {t_final}     0 {t_final+0.1n}     {vdd} {t_final+5n}     {vdd} {t_final+5.1n}     0)

* we, d and the address change only while clk is low; the address steps
* from 0 to 15 and back to 0 before the first cycle
vwe      we_source      0 pwl(0 0 {t_cycle-4n} 0 {t_cycle-3.9n} {vdd} {t_cycle+16n} {vdd} {t_cycle+16.1n} 0
+                             {t_cycle+26n} 0 {t_cycle+26.1n} {vdd} {t_cycle+36n} {vdd} {t_cycle+36.1n} 0)
vd       d_source       0 pwl(0 0 {t_cycle-4n} 0 {t_cycle-3.9n} {vdd} {t_cycle+6n}  {vdd} {t_cycle+6.1n}  0
+                             {t_cycle+26n} 0 {t_cycle+26.1n} {vdd})
vaddress address_source 0 pwl(0 0 {t_cycle-8n} 0 {t_cycle-7.9n} {vdd} {t_cycle-4n}  {vdd} {t_cycle-3.9n}  0)

* store RESET for 12 ns, then store SET for 25 ns
vnv_store nv_store_source 0 pwl(0 0 {t_store} 0 {t_store+0.1n} {vdd} {t_store+12n} {vdd} {t_store+12.1n} 0
+                               {t_store+20n} 0 {t_store+20.1n} {vdd} {t_store+45n} {vdd} {t_store+45.1n} 0)
vnv_reset nv_reset_source 0 pwl(0 0 {t_store}     0 {t_store+0.1n}  {vdd} {t_store+12n} {vdd} {t_store+12.1n} 0)
vnv_set   nv_set_source   0 pwl(0 0 {t_store+20n} 0 {t_store+20.1n} {vdd} {t_store+45n} {vdd} {t_store+45.1n} 0)

* power-off for 100 ns; restore starts unpowered and holds 1.2 us after pwr_en
vpwr_en     pwr_en_source     0 pwl(0 0 {t_power} 0 {t_power+0.1n} {vdd} {t_off} {vdd} {t_off+0.1n} 0
+                                   {t_off+100n} 0 {t_off+100.1n} {vdd})
vnv_restore nv_restore_source 0 pwl(0 0 {t_off+50n} 0 {t_off+50.1n} {vdd} {t_off+1300n} {vdd} {t_off+1300.1n} 0)

xbuf_clk clk clk_source vdd 0 sg13g2_buf_2
xbuf_we we we_source vdd 0 sg13g2_buf_2
xbuf_d d d_source vdd 0 sg13g2_buf_2
xbuf_a0 a0 address_source vdd 0 sg13g2_buf_2
xbuf_a1 a1 address_source vdd 0 sg13g2_buf_2
xbuf_a2 a2 address_source vdd 0 sg13g2_buf_2
xbuf_a3 a3 address_source vdd 0 sg13g2_buf_2
xbuf_nv_store nv_store nv_store_source vdd 0 sg13g2_buf_2
xbuf_nv_reset nv_reset nv_reset_source vdd 0 sg13g2_buf_2
xbuf_nv_set nv_set nv_set_source vdd 0 sg13g2_buf_2
xbuf_pwr_en pwr_en pwr_en_source vdd 0 sg13g2_buf_2
xbuf_nv_restore nv_restore nv_restore_source vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* decoder, control and rows
* ----------------------------------------------------------------------------
xdecoder a0 a1 a2 a3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 row_decoder
xcontrol clk we nv_store nv_set nv_reset nv_restore pwr_en pre_b wlen swlen swlall sae wen set_en reset_en res_en vdd 0 control

* row drivers
xrow0  sel0  wlen swlen swlall wl0  swl0  vdd 0 wl_driver
xrow1  sel1  wlen swlen swlall wl1  swl1  vdd 0 wl_driver
xrow2  sel2  wlen swlen swlall wl2  swl2  vdd 0 wl_driver
xrow3  sel3  wlen swlen swlall wl3  swl3  vdd 0 wl_driver
xrow4  sel4  wlen swlen swlall wl4  swl4  vdd 0 wl_driver
xrow5  sel5  wlen swlen swlall wl5  swl5  vdd 0 wl_driver
xrow6  sel6  wlen swlen swlall wl6  swl6  vdd 0 wl_driver
xrow7  sel7  wlen swlen swlall wl7  swl7  vdd 0 wl_driver
xrow8  sel8  wlen swlen swlall wl8  swl8  vdd 0 wl_driver
xrow9  sel9  wlen swlen swlall wl9  swl9  vdd 0 wl_driver
xrow10 sel10 wlen swlen swlall wl10 swl10 vdd 0 wl_driver
xrow11 sel11 wlen swlen swlall wl11 swl11 vdd 0 wl_driver
xrow12 sel12 wlen swlen swlall wl12 swl12 vdd 0 wl_driver
xrow13 sel13 wlen swlen swlall wl13 swl13 vdd 0 wl_driver
xrow14 sel14 wlen swlen swlall wl14 swl14 vdd 0 wl_driver
xrow15 sel15 wlen swlen swlall wl15 swl15 vdd 0 wl_driver

* the other 15 cells of each row: 30 access and 30 switch gates, 60 um of wire
xrow_wl0   0 wl0   0 0 sg13_lv_nmos w=24u l=0.13u ng=30
xrow_swl0  0 swl0  0 0 sg13_lv_nmos w=30u l=0.13u ng=30
cwire_wl0   wl0   0 9.6f
cwire_swl0  swl0  0 9.6f
xrow_wl1   0 wl1   0 0 sg13_lv_nmos w=24u l=0.13u ng=30
xrow_swl1  0 swl1  0 0 sg13_lv_nmos w=30u l=0.13u ng=30
cwire_wl1   wl1   0 9.6f
cwire_swl1  swl1  0 9.6f
xrow_wl2   0 wl2   0 0 sg13_lv_nmos w=24u l=0.13u ng=30
xrow_swl2  0 swl2  0 0 sg13_lv_nmos w=30u l=0.13u ng=30
cwire_wl2   wl2   0 9.6f
cwire_swl2  swl2  0 9.6f
xrow_wl3   0 wl3   0 0 sg13_lv_nmos w=24u l=0.13u ng=30
xrow_swl3  0 swl3  0 0 sg13_lv_nmos w=30u l=0.13u ng=30
cwire_wl3   wl3   0 9.6f
cwire_swl3  swl3  0 9.6f
xrow_wl4   0 wl4   0 0 sg13_lv_nmos w=24u l=0.13u ng=30
xrow_swl4  0 swl4  0 0 sg13_lv_nmos w=30u l=0.13u ng=30
cwire_wl4   wl4   0 9.6f
cwire_swl4  swl4  0 9.6f
xrow_wl5   0 wl5   0 0 sg13_lv_nmos w=24u l=0.13u ng=30
xrow_swl5  0 swl5  0 0 sg13_lv_nmos w=30u l=0.13u ng=30
cwire_wl5   wl5   0 9.6f
cwire_swl5  swl5  0 9.6f
xrow_wl6   0 wl6   0 0 sg13_lv_nmos w=24u l=0.13u ng=30
xrow_swl6  0 swl6  0 0 sg13_lv_nmos w=30u l=0.13u ng=30
cwire_wl6   wl6   0 9.6f
cwire_swl6  swl6  0 9.6f
xrow_wl7   0 wl7   0 0 sg13_lv_nmos w=24u l=0.13u ng=30
xrow_swl7  0 swl7  0 0 sg13_lv_nmos w=30u l=0.13u ng=30
cwire_wl7   wl7   0 9.6f
cwire_swl7  swl7  0 9.6f
xrow_wl8   0 wl8   0 0 sg13_lv_nmos w=24u l=0.13u ng=30
xrow_swl8  0 swl8  0 0 sg13_lv_nmos w=30u l=0.13u ng=30
cwire_wl8   wl8   0 9.6f
cwire_swl8  swl8  0 9.6f
xrow_wl9   0 wl9   0 0 sg13_lv_nmos w=24u l=0.13u ng=30
xrow_swl9  0 swl9  0 0 sg13_lv_nmos w=30u l=0.13u ng=30
cwire_wl9   wl9   0 9.6f
cwire_swl9  swl9  0 9.6f
xrow_wl10  0 wl10  0 0 sg13_lv_nmos w=24u l=0.13u ng=30
xrow_swl10 0 swl10 0 0 sg13_lv_nmos w=30u l=0.13u ng=30
cwire_wl10  wl10  0 9.6f
cwire_swl10 swl10 0 9.6f
xrow_wl11  0 wl11  0 0 sg13_lv_nmos w=24u l=0.13u ng=30
xrow_swl11 0 swl11 0 0 sg13_lv_nmos w=30u l=0.13u ng=30
cwire_wl11  wl11  0 9.6f
cwire_swl11 swl11 0 9.6f
xrow_wl12  0 wl12  0 0 sg13_lv_nmos w=24u l=0.13u ng=30
xrow_swl12 0 swl12 0 0 sg13_lv_nmos w=30u l=0.13u ng=30
cwire_wl12  wl12  0 9.6f
cwire_swl12 swl12 0 9.6f
xrow_wl13  0 wl13  0 0 sg13_lv_nmos w=24u l=0.13u ng=30
xrow_swl13 0 swl13 0 0 sg13_lv_nmos w=30u l=0.13u ng=30
cwire_wl13  wl13  0 9.6f
cwire_swl13 swl13 0 9.6f
xrow_wl14  0 wl14  0 0 sg13_lv_nmos w=24u l=0.13u ng=30
xrow_swl14 0 swl14 0 0 sg13_lv_nmos w=30u l=0.13u ng=30
cwire_wl14  wl14  0 9.6f
cwire_swl14 swl14 0 9.6f
xrow_wl15  0 wl15  0 0 sg13_lv_nmos w=24u l=0.13u ng=30
xrow_swl15 0 swl15 0 0 sg13_lv_nmos w=30u l=0.13u ng=30
cwire_wl15  wl15  0 9.6f
cwire_swl15 swl15 0 9.6f

* ----------------------------------------------------------------------------
* column under test
* ----------------------------------------------------------------------------
xcell0  bl blb wl0  swl0  ml0  mr0  vdda 0 rnv8t_cell
xcell1  bl blb wl1  swl1  ml1  mr1  vdda 0 rnv8t_cell
xcell2  bl blb wl2  swl2  ml2  mr2  vdda 0 rnv8t_cell
xcell3  bl blb wl3  swl3  ml3  mr3  vdda 0 rnv8t_cell
xcell4  bl blb wl4  swl4  ml4  mr4  vdda 0 rnv8t_cell
xcell5  bl blb wl5  swl5  ml5  mr5  vdda 0 rnv8t_cell
xcell6  bl blb wl6  swl6  ml6  mr6  vdda 0 rnv8t_cell
xcell7  bl blb wl7  swl7  ml7  mr7  vdda 0 rnv8t_cell
xcell8  bl blb wl8  swl8  ml8  mr8  vdda 0 rnv8t_cell
xcell9  bl blb wl9  swl9  ml9  mr9  vdda 0 rnv8t_cell
xcell10 bl blb wl10 swl10 ml10 mr10 vdda 0 rnv8t_cell
xcell11 bl blb wl11 swl11 ml11 mr11 vdda 0 rnv8t_cell
xcell12 bl blb wl12 swl12 ml12 mr12 vdda 0 rnv8t_cell
xcell13 bl blb wl13 swl13 ml13 mr13 vdda 0 rnv8t_cell
xcell14 bl blb wl14 swl14 ml14 mr14 vdda 0 rnv8t_cell
xcell15 bl blb wl15 swl15 ml15 mr15 vdda 0 rnv8t_cell

xml0  ml0  bl  rnvm r0=10e3
xmr0  mr0  blb rnvm r0=10e3
xml1  ml1  bl  rnvm r0=10e3
xmr1  mr1  blb rnvm r0=10e3
xml2  ml2  bl  rnvm r0=10e3
xmr2  mr2  blb rnvm r0=10e3
xml3  ml3  bl  rnvm r0=10e3
xmr3  mr3  blb rnvm r0=10e3
xml4  ml4  bl  rnvm r0=10e3
xmr4  mr4  blb rnvm r0=10e3
xml5  ml5  bl  rnvm r0=10e3
xmr5  mr5  blb rnvm r0=10e3
xml6  ml6  bl  rnvm r0=10e3
xmr6  mr6  blb rnvm r0=10e3
xml7  ml7  bl  rnvm r0=10e3
xmr7  mr7  blb rnvm r0=10e3
xml8  ml8  bl  rnvm r0=10e3
xmr8  mr8  blb rnvm r0=10e3
xml9  ml9  bl  rnvm r0=10e3
xmr9  mr9  blb rnvm r0=10e3
xml10 ml10 bl  rnvm r0=10e3
xmr10 mr10 blb rnvm r0=10e3
xml11 ml11 bl  rnvm r0=10e3
xmr11 mr11 blb rnvm r0=10e3
xml12 ml12 bl  rnvm r0=10e3
xmr12 mr12 blb rnvm r0=10e3
xml13 ml13 bl  rnvm r0=10e3
xmr13 mr13 blb rnvm r0=10e3
xml14 ml14 bl  rnvm r0=10e3
xmr14 mr14 blb rnvm r0=10e3
xml15 ml15 bl  rnvm r0=10e3
xmr15 mr15 blb rnvm r0=10e3

xbl_driver    bl blb pre_b set_en reset_en res_en vdd 0 bl_driver
xwrite_driver bl blb d wen vdd 0 write_driver
xsense_amp    bl blb sae q vdd 0 sense_amp
cwire_bl  bl  0 8f
cwire_blb blb 0 8f

* ----------------------------------------------------------------------------
* loads of the other 15 columns and 50 um of wire on each control line
* ----------------------------------------------------------------------------
xload_pre     vdd pre_b    vdd vdd sg13_lv_pmos w=37.5u l=0.13u ng=15
xload_set_p   vdd set_en   vdd vdd sg13_lv_pmos w=60u   l=0.13u ng=15
xload_set_n   0   set_en   0   0   sg13_lv_nmos w=30u   l=0.13u ng=15
xload_reset_p vdd reset_en vdd vdd sg13_lv_pmos w=15u   l=0.13u ng=15
xload_reset_n 0   reset_en 0   0   sg13_lv_nmos w=7.5u  l=0.13u ng=15
xload_res_p   vdd res_en   vdd vdd sg13_lv_pmos w=15u   l=0.13u ng=15
xload_res_n   0   res_en   0   0   sg13_lv_nmos w=7.5u  l=0.13u ng=15
xload_wen     0   wen      0   0   sg13_lv_nmos w=60u   l=0.13u ng=30
xload_sae_n   0   sae      0   0   sg13_lv_nmos w=45u   l=0.13u ng=15
xload_sae_p   vdd sae      vdd vdd sg13_lv_pmos w=30u   l=0.13u ng=60
cwire_pre_b     pre_b     0 8f
cwire_set_en    set_en    0 8f
cwire_reset_en  reset_en  0 8f
cwire_res_en    res_en    0 8f
cwire_wen       wen       0 8f
cwire_sae       sae       0 8f
cwire_wlen      wlen      0 8f
cwire_swlen     swlen     0 8f
cwire_swlall    swlall    0 8f

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
.csparam t_ramp  = {t_ramp}
.csparam t_power = {t_power}
.csparam t_cycle = {t_cycle}
.csparam t_store = {t_store}
.csparam t_off   = {t_off}
.csparam t_final = {t_final}

.save v(vdd) v(vdda) v(clk) v(a0) v(sel0) v(sel15) v(bl) v(blb) v(q)
.save v(pre_b) v(wlen) v(swlen) v(swlall) v(sae) v(wen) v(set_en) v(reset_en) v(res_en)
.save v(wl0) v(swl0) v(wl1) v(swl1) v(wl15) v(swl15) v(xcell0.q) v(xcell0.qb)

* a 200 ps step limit keeps the 1.2 us restore short; edges are set by the
* error control
.tran 10p {t_stop} 0 0.2n

* decoder, address 0 to 15 and back while clk is low
.meas tran decoder_up      trig v(a0) val={vdd/2} rise=1 td={t_cycle-10n} targ v(sel15) val={vdd/2} rise=1 td={t_cycle-10n}
.meas tran decoder_up_off  trig v(a0) val={vdd/2} rise=1 td={t_cycle-10n} targ v(sel0)  val={vdd/2} fall=1 td={t_cycle-10n}
.meas tran decoder_down    trig v(a0) val={vdd/2} fall=1 td={t_cycle-10n} targ v(sel0)  val={vdd/2} rise=1 td={t_cycle-10n}
.meas tran decoder_down_off trig v(a0) val={vdd/2} fall=1 td={t_cycle-10n} targ v(sel15) val={vdd/2} fall=1 td={t_cycle-10n}
.meas tran decoder_delay_ps param='1e12*max(max(decoder_up, decoder_up_off), max(decoder_down, decoder_down_off))'

* row 0 wordline in the first read, switch wordline in store RESET
.meas tran wl_rise  trig v(wl0)  val={0.1*vdd} rise=1 td={t_cycle+19n} targ v(wl0)  val={0.9*vdd} rise=1 td={t_cycle+19n}
.meas tran wl_fall  trig v(wl0)  val={0.9*vdd} fall=1 td={t_cycle+24n} targ v(wl0)  val={0.1*vdd} fall=1 td={t_cycle+24n}
.meas tran swl_rise trig v(swl0) val={0.1*vdd} rise=1 td={t_store-1n}  targ v(swl0) val={0.9*vdd} rise=1 td={t_store-1n}
.meas tran swl_fall trig v(swl0) val={0.9*vdd} fall=1 td={t_store+11n} targ v(swl0) val={0.1*vdd} fall=1 td={t_store+11n}
.meas tran wl_rise_ps  param='1e12*wl_rise'
.meas tran wl_fall_ps  param='1e12*wl_fall'
.meas tran swl_rise_ps param='1e12*swl_rise'
.meas tran swl_fall_ps param='1e12*swl_fall'
.meas tran wl1_max  max v(wl1)  from={t_cycle-10n} to={t_cycle+50n}
.meas tran wl15_max max v(wl15) from={t_cycle-10n} to={t_cycle+50n}
.meas tran unselected_wl_max_mv param='1e3*max(wl1_max, wl15_max)'

* clock phases of the first read
.meas tran clk_to_wl       trig v(clk)   val={vdd/2}     rise=1 td={t_cycle+19n} targ v(wl0)  val={vdd/2}     rise=1 td={t_cycle+19n}
.meas tran precharge_to_wl trig v(pre_b) val={0.9*vdd}   rise=1 td={t_cycle+19n} targ v(wl0)  val={0.1*vdd}   rise=1 td={t_cycle+19n}
.meas tran wl_to_precharge trig v(wl0)   val={0.1*vdd}   fall=1 td={t_cycle+24n} targ v(pre_b) val={0.9*vdd}  fall=1 td={t_cycle+24n}
.meas tran clk_to_wl_ps       param='1e12*clk_to_wl'
.meas tran precharge_to_wl_ps param='1e12*precharge_to_wl'
.meas tran wl_to_precharge_ps param='1e12*wl_to_precharge'

* reads: a 0 in row 0 (bl falls), then a 1 (blb falls), then after restore
.meas tran sae_zero   trig v(wl0) val={vdd/2} rise=1 td={t_cycle+19n} targ v(sae) val={vdd/2} rise=1 td={t_cycle+19n}
.meas tran bl_zero    find v(bl)  when v(sae)={vdd/2} rise=1 td={t_cycle+19n}
.meas tran blb_zero   find v(blb) when v(sae)={vdd/2} rise=1 td={t_cycle+19n}
.meas tran sae_one    trig v(wl0) val={vdd/2} rise=1 td={t_cycle+39n} targ v(sae) val={vdd/2} rise=1 td={t_cycle+39n}
.meas tran bl_one     find v(bl)  when v(sae)={vdd/2} rise=1 td={t_cycle+39n}
.meas tran blb_one    find v(blb) when v(sae)={vdd/2} rise=1 td={t_cycle+39n}
.meas tran sae_final  trig v(wl0) val={vdd/2} rise=1 td={t_final-1n}   targ v(sae) val={vdd/2} rise=1 td={t_final-1n}
.meas tran bl_final   find v(bl)  when v(sae)={vdd/2} rise=1 td={t_final-1n}
.meas tran blb_final  find v(blb) when v(sae)={vdd/2} rise=1 td={t_final-1n}
.meas tran sae_fall   trig v(clk) val={vdd/2} fall=1 td={t_cycle+24n} targ v(sae) val={vdd/2} fall=1 td={t_cycle+24n}
.meas tran sae_after_wl_ps         param='1e12*max(sae_zero, sae_one)'
.meas tran split_at_sae_zero_mv    param='1e3*(blb_zero - bl_zero)'
.meas tran split_at_sae_one_mv     param='1e3*(bl_one - blb_one)'
.meas tran split_at_sae_final_mv   param='1e3*abs(bl_final - blb_final)'
.meas tran sae_after_clk_fall_ps   param='1e12*sae_fall'
.meas tran q_read_zero_v find v(q) at={t_cycle+24n}
.meas tran q_read_one_v  find v(q) at={t_cycle+44n}
.meas tran q_read_final_v find v(q) at={t_final+4n}

* writes: row 0 from 1 to 0, then from 0 to 1
.meas tran write_zero trig v(wl0) val={vdd/2} rise=1 td={t_cycle+9n}  targ v(xcell0.q) val={vdd/2} fall=1 td={t_cycle+9n}
.meas tran write_one  trig v(wl0) val={vdd/2} rise=1 td={t_cycle+29n} targ v(xcell0.q) val={vdd/2} rise=1 td={t_cycle+29n}
.meas tran write_ps   param='1e12*max(write_zero, write_one)'
.meas tran sae_write_zero_max max v(sae) from={t_cycle+9n}  to={t_cycle+16n}
.meas tran sae_write_one_max  max v(sae) from={t_cycle+29n} to={t_cycle+36n}
.meas tran sae_in_write_max_mv param='1e3*max(sae_write_zero_max, sae_write_one_max)'

* make-before-break of the precharge against the VSS ties and switch lines
.meas tran precharge_to_tie  trig v(pre_b)    val={0.9*vdd} rise=1 td={t_off-1n}      targ v(res_en)   val={0.1*vdd} rise=1 td={t_off-1n}
.meas tran tie_to_precharge  trig v(res_en)   val={0.1*vdd} fall=1 td={t_off+1299n}   targ v(pre_b)    val={0.9*vdd} fall=1 td={t_off+1299n}
.meas tran reset_to_precharge trig v(reset_en) val={0.1*vdd} fall=1 td={t_store+11n}  targ v(pre_b)    val={0.9*vdd} fall=1 td={t_store+11n}
.meas tran swl_to_precharge  trig v(swl0)     val={0.1*vdd} fall=1 td={t_store+44n}   targ v(pre_b)    val={0.9*vdd} fall=1 td={t_store+44n}
.meas tran precharge_to_tie_ps   param='1e12*precharge_to_tie'
.meas tran tie_to_precharge_ps   param='1e12*tie_to_precharge'
.meas tran reset_to_precharge_ps param='1e12*reset_to_precharge'
.meas tran swl_to_precharge_ps   param='1e12*swl_to_precharge'

* outputs while VDD ramps with every pin low
.meas tran ramp_wlen   max v(wlen)     from=0 to={t_ramp+50n}
.meas tran ramp_swlen  max v(swlen)    from=0 to={t_ramp+50n}
.meas tran ramp_swlall max v(swlall)   from=0 to={t_ramp+50n}
.meas tran ramp_sae    max v(sae)      from=0 to={t_ramp+50n}
.meas tran ramp_wen    max v(wen)      from=0 to={t_ramp+50n}
.meas tran ramp_set    max v(set_en)   from=0 to={t_ramp+50n}
.meas tran ramp_reset  max v(reset_en) from=0 to={t_ramp+50n}
.meas tran ramp_wl     max v(wl0)      from=0 to={t_ramp+50n}
.meas tran ramp_swl    max v(swl0)     from=0 to={t_ramp+50n}
.meas tran ramp_enable_max_mv param='1e3*max(max(max(ramp_wlen, ramp_swlen), max(ramp_swlall, ramp_sae)), max(max(ramp_wen, ramp_set), max(ramp_reset, max(ramp_wl, ramp_swl))))'

* mode table: each output against its expected rail at one time in each mode
.control
run
set outputs = ( pre_b wlen swlen swlall sae wen set_en reset_en res_en wl0 swl0 wl1 swl1 )
set figures = ( ramp_error_mv idle_error_mv write_error_mv read_error_mv store_reset_error_mv store_set_error_mv power_off_error_mv restore_unpowered_error_mv restore_powered_error_mv idle_after_restore_error_mv )
let times = vector(10)
let times[0] = t_ramp + 50n
let times[1] = t_cycle - 1n
let times[2] = t_cycle + 13n
let times[3] = t_cycle + 23n
let times[4] = t_store + 6n
let times[5] = t_store + 32n
let times[6] = t_off + 25n
let times[7] = t_off + 75n
let times[8] = t_off + 700n
let times[9] = t_final - 1n
*                     pre wlen swlen swlall sae wen set reset res wl0 swl0 wl1 swl1
compose expected values 1  0    0     0      0   0   0   0     1   0   0    0   0
+                       0  0    0     0      0   0   0   0     0   0   0    0   0
+                       1  1    0     0      0   1   0   0     0   1   0    0   0
+                       1  1    0     0      1   0   0   0     0   1   0    0   0
+                       1  0    1     0      0   0   0   1     0   0   1    0   0
+                       1  0    1     0      0   0   1   0     0   0   1    0   0
+                       1  0    0     0      0   0   0   0     1   0   0    0   0
+                       1  0    0     1      0   0   0   0     1   0   1    0   1
+                       1  0    0     1      0   0   0   0     1   0   1    0   1
+                       0  0    0     0      0   0   0   0     0   0   0    0   0
let mode = 0
foreach figure $figures
  let index = floor(mean(time lt times[mode]) * length(time))
  let supply = v(vdd)[index]
  let worst = 0
  let column = 0
  foreach node $outputs
    let level = v($node)[index]
    let error = abs(level - expected[13 * mode + column] * supply)
    if error > worst
      let worst = error
    end
    let column = column + 1
  end
  let worst_mv = 1e3 * worst
  echo $figure = $&worst_mv
  let mode = mode + 1
end
.endc

.end
