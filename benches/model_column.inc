* ============================================================================
* model_column.inc : lean restore column for the model bench
* ============================================================================
* restore_cell's column without its power-up, store and second restore: the
* supply is up from the start, pre_b, set_en and reset_en stay static, and
* one driver serves the other rows. The cell under test sits in restore_cell's
* column of 14 cells holding '0' and one holding '1', whose LRS current
* lifts the bl side. It holds '0' (HRS on QB) with hrs_on_q = 0 and '1'
* (HRS on Q) with hrs_on_q = 1. The rest of the column and the other 15
* columns' load on VDDA keep an HRS of rhrs_column, and only the cell under
* test's HRS (rhrs) is bisected. The deck that includes this gives vdd,
* rhrs, rhrs_column, hrs_on_q, t_swl, t_pwr and swl_dc (the switch
* wordlines' level before t_swl, VDD for the DC run).

.param edge=100p

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* control lines through kit buffers
vpwr    pwr_in    0 pwl(0 0 {t_pwr} 0 {t_pwr+edge} {vdd})
vswlall swlall_in 0 pwl(0 {swl_dc} {t_swl} {swl_dc} {t_swl+edge} {vdd})
vres    res_in    0 {vdd}
vzero   zero      0 0
xb_pwr    pwr_en pwr_in    vdd 0 sg13g2_buf_2
xb_swlall swlall swlall_in vdd 0 sg13g2_buf_2
xb_res    res_en res_in    vdd 0 sg13g2_buf_2

* array supply
xheader pwr_en vdda vdd 0 header

* rows
xwl_dut  zero zero zero swlall wl_dut  swl_dut  vdd 0 wl_driver
xwl_rest zero zero zero swlall wl_rest swl_rest vdd 0 wl_driver

* cell under test
xdut bl blb wl_dut swl_dut ml_dut mr_dut vdda 0 rnv8t_cell
xml_dut ml_dut bl  rnvm r0={10e3 + hrs_on_q*(rhrs - 10e3)}
xmr_dut mr_dut blb rnvm r0={rhrs - hrs_on_q*(rhrs - 10e3)}

* the rest of the column: one cell holding '1', 14 holding '0'
xc0  bl blb wl_rest swl_rest ml0  mr0  vdda 0 rnv8t_cell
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
xm0l  ml0  bl  rnvm r0={rhrs_column}
xm0r  mr0  blb rnvm r0=10e3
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
xm2r  mr2  blb rnvm r0={rhrs_column}
xm3r  mr3  blb rnvm r0={rhrs_column}
xm4r  mr4  blb rnvm r0={rhrs_column}
xm5r  mr5  blb rnvm r0={rhrs_column}
xm6r  mr6  blb rnvm r0={rhrs_column}
xm7r  mr7  blb rnvm r0={rhrs_column}
xm8r  mr8  blb rnvm r0={rhrs_column}
xm9r  mr9  blb rnvm r0={rhrs_column}
xm10r mr10 blb rnvm r0={rhrs_column}
xm11r mr11 blb rnvm r0={rhrs_column}
xm12r mr12 blb rnvm r0={rhrs_column}
xm13r mr13 blb rnvm r0={rhrs_column}
xm14r mr14 blb rnvm r0={rhrs_column}
xm15r mr15 blb rnvm r0={rhrs_column}
cw_bl  bl  0 3.2f
cw_blb blb 0 3.2f

* column driver: precharge, SET and RESET ties off, RESTORE tie on
xbl bl blb vdd zero zero res_en vdd 0 bl_driver

* the other 15 columns on VDDA, as in restore_cell
xload_r vdda 0 0 rsil w=4e-6 l={rhrs_column/240/7*4e-6}
xload_c vdda 0 cap_cmim w=26e-6 l=26e-6

* ----------------------------------------------------------------------------
* latch fixture
* ----------------------------------------------------------------------------
* Open (1 TOhm) in every transient. The DC run lowers the three resistors
* to 1 mOhm, so that the sources hold VDDA and both nodes of the cell under
* test and their currents are the pull-up currents.
vhold_vdda hold_vdda 0 0
vhold_q    hold_q    0 0
vhold_qb   hold_qb   0 0
rhold_vdda hold_vdda vdda     1e12
rhold_q    hold_q    xdut.q   1e12
rhold_qb   hold_qb   xdut.qb  1e12
