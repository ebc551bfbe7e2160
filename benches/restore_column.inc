* ============================================================================
* restore_column.inc : one column of 16 cells with its periphery
* ============================================================================
* Included by restore_cell.sp and restore_hold.sp, which give vdd, rhrs and
* the control sources (pwr_in, swlall_in, res_in, pre_in, reset_in, set_in,
* swlen_in, sel0_in, sel1_in, zero). Cell 0 holds '1' (HRS on its Q side),
* cell 1 holds '0' (HRS on its QB side); the other 14 cells hold '0' too, so
* cell 1 sees the whole column's LRS current lift the bitline on its LRS side.
* The other 15 columns load VDDA as a kit resistor and MIM capacitor.

* control lines through kit buffers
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
* rows 2 to 15: one driver for their 14 switch gates, fewer than a real
* row's 16 and its wire, so the edge is no slower than in the macro
xwl_rest zero zero zero swlall wl_rest swl_rest vdd 0 wl_driver

* column: cells under test
xc0 bl blb wl0 swl0 ml0 mr0 vdda 0 rnv8t_cell
xm0l ml0 bl  rnvm r0={rhrs}
xm0r mr0 blb rnvm r0=10e3
xc1 bl blb wl1 swl1 ml1 mr1 vdda 0 rnv8t_cell
xm1l ml1 bl  rnvm r0=10e3
xm1r mr1 blb rnvm r0={rhrs}

* column: the other 14 cells, holding '0'
xc2  bl blb wl_rest swl_rest ml2  mr2  vdda 0 rnv8t_cell
xc3  bl blb wl_rest swl_rest ml3  mr3  vdda 0 rnv8t_cell
xc4  bl blb wl_rest swl_rest ml4  mr4  vdda 0 rnv8t_cell
xc5  bl blb wl_rest swl_rest ml5  mr5  vdda 0 rnv8t_cell
xc6  bl blb wl_rest swl_rest ml6  mr6  vdda 0 rnv8t_cell
xc7  bl blb wl_rest swl_rest ml7  mr7  vdda 0 rnv8t_cell
xc8  bl blb wl_rest swl_rest ml8  mr8  vdda 0 rnv8t_cell
xc9  bl blb wl_rest swl_rest ml9  mr9  vdda 0 rnv8t_cell
xc10 bl blb wl_rest swl_rest ml10 mr10 vdda 0 rnv8t_cell
xc11 bl blb wl_rest swl_rest ml11 mr11 vdda 0 rnv8t_cell
xc12 bl blb wl_rest swl_rest ml12 mr12 vdda 0 rnv8t_cell
xc13 bl blb wl_rest swl_rest ml13 mr13 vdda 0 rnv8t_cell
xc14 bl blb wl_rest swl_rest ml14 mr14 vdda 0 rnv8t_cell
xc15 bl blb wl_rest swl_rest ml15 mr15 vdda 0 rnv8t_cell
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
