* ============================================================================
* model_noise.inc : bitline pair at a read, for the noise estimate
* ============================================================================
* The DC point of a read's start: the precharge still holds both bitlines
* and the read cell's access and pull-down draw against it. The bitlines
* float while they split, so the noise found here is an estimate, not the
* noise of the sampled split. The deck that includes this gives vdd.

* supply
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1

* control lines through kit buffers: precharge on, wordline 0 up
vpre  pre_in 0 0
vwl   wl_in  0 {vdd}
vzero zero   0 0
xb_pre pre_b pre_in vdd 0 sg13g2_buf_2
xb_wl  wl0   wl_in  vdd 0 sg13g2_buf_2

* column driver, write driver and sense amplifier idle
xbl bl blb pre_b zero zero zero vdd 0 bl_driver
xwd bl blb zero zero vdd 0 write_driver
xsa bl blb zero q vdd 0 sense_amp

* read cell holding '0' on its bl side, and the rest of the column
xc0  bl blb wl0  zero ml0  mr0  vdd 0 rnv8t_cell
xc1  bl blb zero zero ml1  mr1  vdd 0 rnv8t_cell
xc2  bl blb zero zero ml2  mr2  vdd 0 rnv8t_cell
xc3  bl blb zero zero ml3  mr3  vdd 0 rnv8t_cell
xc4  bl blb zero zero ml4  mr4  vdd 0 rnv8t_cell
xc5  bl blb zero zero ml5  mr5  vdd 0 rnv8t_cell
xc6  bl blb zero zero ml6  mr6  vdd 0 rnv8t_cell
xc7  bl blb zero zero ml7  mr7  vdd 0 rnv8t_cell
xc8  bl blb zero zero ml8  mr8  vdd 0 rnv8t_cell
xc9  bl blb zero zero ml9  mr9  vdd 0 rnv8t_cell
xc10 bl blb zero zero ml10 mr10 vdd 0 rnv8t_cell
xc11 bl blb zero zero ml11 mr11 vdd 0 rnv8t_cell
xc12 bl blb zero zero ml12 mr12 vdd 0 rnv8t_cell
xc13 bl blb zero zero ml13 mr13 vdd 0 rnv8t_cell
xc14 bl blb zero zero ml14 mr14 vdd 0 rnv8t_cell
xc15 bl blb zero zero ml15 mr15 vdd 0 rnv8t_cell
xm0l  ml0  bl  rnvm r0=10e3
xm0r  mr0  blb rnvm r0=100e3
xm1l  ml1  bl  rnvm r0=10e3
xm1r  mr1  blb rnvm r0=100e3
xm2l  ml2  bl  rnvm r0=10e3
xm2r  mr2  blb rnvm r0=100e3
xm3l  ml3  bl  rnvm r0=10e3
xm3r  mr3  blb rnvm r0=100e3
xm4l  ml4  bl  rnvm r0=10e3
xm4r  mr4  blb rnvm r0=100e3
xm5l  ml5  bl  rnvm r0=10e3
xm5r  mr5  blb rnvm r0=100e3
xm6l  ml6  bl  rnvm r0=10e3
xm6r  mr6  blb rnvm r0=100e3
xm7l  ml7  bl  rnvm r0=10e3
xm7r  mr7  blb rnvm r0=100e3
xm8l  ml8  bl  rnvm r0=10e3
xm8r  mr8  blb rnvm r0=100e3
xm9l  ml9  bl  rnvm r0=10e3
xm9r  mr9  blb rnvm r0=100e3
xm10l ml10 bl  rnvm r0=10e3
xm10r mr10 blb rnvm r0=100e3
xm11l ml11 bl  rnvm r0=10e3
xm11r mr11 blb rnvm r0=100e3
xm12l ml12 bl  rnvm r0=10e3
xm12r mr12 blb rnvm r0=100e3
xm13l ml13 bl  rnvm r0=10e3
xm13r mr13 blb rnvm r0=100e3
xm14l ml14 bl  rnvm r0=10e3
xm14r mr14 blb rnvm r0=100e3
xm15l ml15 bl  rnvm r0=10e3
xm15r mr15 blb rnvm r0=100e3

* estimated wire load, as in sa_offset
cwire_bl  bl  0 8f
cwire_blb blb 0 8f

* read cell holds '0'; every other cell '1'
.nodeset v(xc0.q)=0 v(xc0.qb)={vdd}
+ v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)={vdd} v(xc3.qb)=0
+ v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)={vdd} v(xc6.qb)=0
+ v(xc7.q)={vdd} v(xc7.qb)=0 v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)={vdd} v(xc9.qb)=0
+ v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)={vdd} v(xc11.qb)=0 v(xc12.q)={vdd} v(xc12.qb)=0
+ v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)={vdd} v(xc15.qb)=0
