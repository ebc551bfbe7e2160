* tile_cycle.sp : drawn 4 x 4 tile, store and restore of both patterns
* ============================================================================
* The tile is driven through its own pins by the macro's row, column and
* supply blocks. Every memristor starts at 10 kOhm. Write a checkerboard,
* read it, store it (RESET of every word, then SET), cut VDDA, restore by the
* header ramp and read; then the same with the inverse pattern.

.include ../devices/rnvm.spice
.include ../cells/rnv8t_cell.spice
.include ../cells/rnv8t_tile.spice
.include ../cells/wl_driver.spice
.include ../cells/bl_driver.spice
.include ../cells/write_driver.spice
.include ../cells/sense_amp.spice
.include ../cells/header.spice
.param vdd=1.2

* ----------------------------------------------------------------------------
* schedule (ns)
* ----------------------------------------------------------------------------
* phase                     pattern a   pattern b
* write                          1470        3280
* read                           1520        3330
* store                          1570        3380
* VDDA off                       1785        3595
* pwr_en rise (restore)          2000        3810
* read after restore             3230        5040
* Word r, bit c holds (r + c) mod 2 in pattern a and its inverse in b. A
* word's switch wordline opens for 12 ns (RESET) or 25 ns (SET) within a
* tie that holds for the whole phase; every switch wordline opens and the
* bitlines are tied to VSS 50 ns before pwr_en rises and for 1.2 us after.

* supply
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 0.5

* control and data, each through a kit buffer
vpwr pwr_in 0 pwl(0 0 150n 0 150.1n {vdd} 1785n {vdd} 1785.1n 0 2000n 0 2000.1n {vdd} 3595n {vdd}
+ 3595.1n 0 3810n 0 3810.1n {vdd})
vres res_in 0 pwl(0 {vdd} 1450n {vdd} 1450.1n 0 1780n 0 1780.1n {vdd} 3205n {vdd} 3205.1n 0 3590n 0
+ 3590.1n {vdd} 5015n {vdd} 5015.1n 0)
vpre pre_in 0 pwl(0 0 1470n 0 1470.1n {vdd} 1476n {vdd} 1476.1n 0 1480n 0 1480.1n {vdd} 1486n {vdd}
+ 1486.1n 0 1490n 0 1490.1n {vdd} 1496n {vdd} 1496.1n 0 1500n 0 1500.1n {vdd} 1506n {vdd} 1506.1n 0
+ 1520n 0 1520.1n {vdd} 1526n {vdd} 1526.1n 0 1530n 0 1530.1n {vdd} 1536n {vdd} 1536.1n 0 1540n 0
+ 1540.1n {vdd} 1546n {vdd} 1546.1n 0 1550n 0 1550.1n {vdd} 1556n {vdd} 1556.1n 0 1565n 0
+ 1565.1n {vdd} 3210n {vdd} 3210.1n 0 3230n 0 3230.1n {vdd} 3236n {vdd} 3236.1n 0 3240n 0
+ 3240.1n {vdd} 3246n {vdd} 3246.1n 0 3250n 0 3250.1n {vdd} 3256n {vdd} 3256.1n 0 3260n 0
+ 3260.1n {vdd} 3266n {vdd} 3266.1n 0 3280n 0 3280.1n {vdd} 3286n {vdd} 3286.1n 0 3290n 0
+ 3290.1n {vdd} 3296n {vdd} 3296.1n 0 3300n 0 3300.1n {vdd} 3306n {vdd} 3306.1n 0 3310n 0
+ 3310.1n {vdd} 3316n {vdd} 3316.1n 0 3330n 0 3330.1n {vdd} 3336n {vdd} 3336.1n 0 3340n 0
+ 3340.1n {vdd} 3346n {vdd} 3346.1n 0 3350n 0 3350.1n {vdd} 3356n {vdd} 3356.1n 0 3360n 0
+ 3360.1n {vdd} 3366n {vdd} 3366.1n 0 3375n 0 3375.1n {vdd} 5020n {vdd} 5020.1n 0 5040n 0
+ 5040.1n {vdd} 5046n {vdd} 5046.1n 0 5050n 0 5050.1n {vdd} 5056n {vdd} 5056.1n 0 5060n 0
+ 5060.1n {vdd} 5066n {vdd} 5066.1n 0 5070n 0 5070.1n {vdd} 5076n {vdd} 5076.1n 0)
vreset reset_in 0 pwl(0 0 1570n 0 1570.1n {vdd} 1645n {vdd} 1645.1n 0 3380n 0 3380.1n {vdd}
+ 3455n {vdd} 3455.1n 0)
vset set_in 0 pwl(0 0 1650n 0 1650.1n {vdd} 1772n {vdd} 1772.1n 0 3460n 0 3460.1n {vdd} 3582n {vdd}
+ 3582.1n 0)
vswlall swlall_in 0 pwl(0 0 1950n 0 1950.1n {vdd} 3200n {vdd} 3200.1n 0 3760n 0 3760.1n {vdd}
+ 5010n {vdd} 5010.1n 0)
vswlen swlen_in 0 pwl(0 0 1575n 0 1575.1n {vdd} 1587n {vdd} 1587.1n 0 1592n 0 1592.1n {vdd}
+ 1604n {vdd} 1604.1n 0 1609n 0 1609.1n {vdd} 1621n {vdd} 1621.1n 0 1626n 0 1626.1n {vdd}
+ 1638n {vdd} 1638.1n 0 1655n 0 1655.1n {vdd} 1680n {vdd} 1680.1n 0 1684n 0 1684.1n {vdd}
+ 1709n {vdd} 1709.1n 0 1713n 0 1713.1n {vdd} 1738n {vdd} 1738.1n 0 1742n 0 1742.1n {vdd}
+ 1767n {vdd} 1767.1n 0 3385n 0 3385.1n {vdd} 3397n {vdd} 3397.1n 0 3402n 0 3402.1n {vdd}
+ 3414n {vdd} 3414.1n 0 3419n 0 3419.1n {vdd} 3431n {vdd} 3431.1n 0 3436n 0 3436.1n {vdd}
+ 3448n {vdd} 3448.1n 0 3465n 0 3465.1n {vdd} 3490n {vdd} 3490.1n 0 3494n 0 3494.1n {vdd}
+ 3519n {vdd} 3519.1n 0 3523n 0 3523.1n {vdd} 3548n {vdd} 3548.1n 0 3552n 0 3552.1n {vdd}
+ 3577n {vdd} 3577.1n 0)
vwlen wlen_in 0 pwl(0 0 1471n 0 1471.1n {vdd} 1474.5n {vdd} 1474.6n 0 1481n 0 1481.1n {vdd}
+ 1484.5n {vdd} 1484.6n 0 1491n 0 1491.1n {vdd} 1494.5n {vdd} 1494.6n 0 1501n 0 1501.1n {vdd}
+ 1504.5n {vdd} 1504.6n 0 1521n 0 1521.1n {vdd} 1524.5n {vdd} 1524.6n 0 1531n 0 1531.1n {vdd}
+ 1534.5n {vdd} 1534.6n 0 1541n 0 1541.1n {vdd} 1544.5n {vdd} 1544.6n 0 1551n 0 1551.1n {vdd}
+ 1554.5n {vdd} 1554.6n 0 3231n 0 3231.1n {vdd} 3234.5n {vdd} 3234.6n 0 3241n 0 3241.1n {vdd}
+ 3244.5n {vdd} 3244.6n 0 3251n 0 3251.1n {vdd} 3254.5n {vdd} 3254.6n 0 3261n 0 3261.1n {vdd}
+ 3264.5n {vdd} 3264.6n 0 3281n 0 3281.1n {vdd} 3284.5n {vdd} 3284.6n 0 3291n 0 3291.1n {vdd}
+ 3294.5n {vdd} 3294.6n 0 3301n 0 3301.1n {vdd} 3304.5n {vdd} 3304.6n 0 3311n 0 3311.1n {vdd}
+ 3314.5n {vdd} 3314.6n 0 3331n 0 3331.1n {vdd} 3334.5n {vdd} 3334.6n 0 3341n 0 3341.1n {vdd}
+ 3344.5n {vdd} 3344.6n 0 3351n 0 3351.1n {vdd} 3354.5n {vdd} 3354.6n 0 3361n 0 3361.1n {vdd}
+ 3364.5n {vdd} 3364.6n 0 5041n 0 5041.1n {vdd} 5044.5n {vdd} 5044.6n 0 5051n 0 5051.1n {vdd}
+ 5054.5n {vdd} 5054.6n 0 5061n 0 5061.1n {vdd} 5064.5n {vdd} 5064.6n 0 5071n 0 5071.1n {vdd}
+ 5074.5n {vdd} 5074.6n 0)
vwen wen_in 0 pwl(0 0 1470.3n 0 1470.4n {vdd} 1475n {vdd} 1475.1n 0 1480.3n 0 1480.4n {vdd}
+ 1485n {vdd} 1485.1n 0 1490.3n 0 1490.4n {vdd} 1495n {vdd} 1495.1n 0 1500.3n 0 1500.4n {vdd}
+ 1505n {vdd} 1505.1n 0 3280.3n 0 3280.4n {vdd} 3285n {vdd} 3285.1n 0 3290.3n 0 3290.4n {vdd}
+ 3295n {vdd} 3295.1n 0 3300.3n 0 3300.4n {vdd} 3305n {vdd} 3305.1n 0 3310.3n 0 3310.4n {vdd}
+ 3315n {vdd} 3315.1n 0)
vsae sae_in 0 pwl(0 0 1523.5n 0 1523.6n {vdd} 1526.5n {vdd} 1526.6n 0 1533.5n 0 1533.6n {vdd}
+ 1536.5n {vdd} 1536.6n 0 1543.5n 0 1543.6n {vdd} 1546.5n {vdd} 1546.6n 0 1553.5n 0 1553.6n {vdd}
+ 1556.5n {vdd} 1556.6n 0 3233.5n 0 3233.6n {vdd} 3236.5n {vdd} 3236.6n 0 3243.5n 0 3243.6n {vdd}
+ 3246.5n {vdd} 3246.6n 0 3253.5n 0 3253.6n {vdd} 3256.5n {vdd} 3256.6n 0 3263.5n 0 3263.6n {vdd}
+ 3266.5n {vdd} 3266.6n 0 3333.5n 0 3333.6n {vdd} 3336.5n {vdd} 3336.6n 0 3343.5n 0 3343.6n {vdd}
+ 3346.5n {vdd} 3346.6n 0 3353.5n 0 3353.6n {vdd} 3356.5n {vdd} 3356.6n 0 3363.5n 0 3363.6n {vdd}
+ 3366.5n {vdd} 3366.6n 0 5043.5n 0 5043.6n {vdd} 5046.5n {vdd} 5046.6n 0 5053.5n 0 5053.6n {vdd}
+ 5056.5n {vdd} 5056.6n 0 5063.5n 0 5063.6n {vdd} 5066.5n {vdd} 5066.6n 0 5073.5n 0 5073.6n {vdd}
+ 5076.5n {vdd} 5076.6n 0)
vsel0 sel0_in 0 pwl(0 0 1470.5n 0 1470.6n {vdd} 1475n {vdd} 1475.1n 0 1520.5n 0 1520.6n {vdd}
+ 1525n {vdd} 1525.1n 0 1573n 0 1573.1n {vdd} 1589n {vdd} 1589.1n 0 1653n 0 1653.1n {vdd}
+ 1682n {vdd} 1682.1n 0 3230.5n 0 3230.6n {vdd} 3235n {vdd} 3235.1n 0 3280.5n 0 3280.6n {vdd}
+ 3285n {vdd} 3285.1n 0 3330.5n 0 3330.6n {vdd} 3335n {vdd} 3335.1n 0 3383n 0 3383.1n {vdd}
+ 3399n {vdd} 3399.1n 0 3463n 0 3463.1n {vdd} 3492n {vdd} 3492.1n 0 5040.5n 0 5040.6n {vdd}
+ 5045n {vdd} 5045.1n 0)
vsel1 sel1_in 0 pwl(0 0 1480.5n 0 1480.6n {vdd} 1485n {vdd} 1485.1n 0 1530.5n 0 1530.6n {vdd}
+ 1535n {vdd} 1535.1n 0 1590n 0 1590.1n {vdd} 1606n {vdd} 1606.1n 0 1682n 0 1682.1n {vdd}
+ 1711n {vdd} 1711.1n 0 3240.5n 0 3240.6n {vdd} 3245n {vdd} 3245.1n 0 3290.5n 0 3290.6n {vdd}
+ 3295n {vdd} 3295.1n 0 3340.5n 0 3340.6n {vdd} 3345n {vdd} 3345.1n 0 3400n 0 3400.1n {vdd}
+ 3416n {vdd} 3416.1n 0 3492n 0 3492.1n {vdd} 3521n {vdd} 3521.1n 0 5050.5n 0 5050.6n {vdd}
+ 5055n {vdd} 5055.1n 0)
vsel2 sel2_in 0 pwl(0 0 1490.5n 0 1490.6n {vdd} 1495n {vdd} 1495.1n 0 1540.5n 0 1540.6n {vdd}
+ 1545n {vdd} 1545.1n 0 1607n 0 1607.1n {vdd} 1623n {vdd} 1623.1n 0 1711n 0 1711.1n {vdd}
+ 1740n {vdd} 1740.1n 0 3250.5n 0 3250.6n {vdd} 3255n {vdd} 3255.1n 0 3300.5n 0 3300.6n {vdd}
+ 3305n {vdd} 3305.1n 0 3350.5n 0 3350.6n {vdd} 3355n {vdd} 3355.1n 0 3417n 0 3417.1n {vdd}
+ 3433n {vdd} 3433.1n 0 3521n 0 3521.1n {vdd} 3550n {vdd} 3550.1n 0 5060.5n 0 5060.6n {vdd}
+ 5065n {vdd} 5065.1n 0)
vsel3 sel3_in 0 pwl(0 0 1500.5n 0 1500.6n {vdd} 1505n {vdd} 1505.1n 0 1550.5n 0 1550.6n {vdd}
+ 1555n {vdd} 1555.1n 0 1624n 0 1624.1n {vdd} 1640n {vdd} 1640.1n 0 1740n 0 1740.1n {vdd}
+ 1769n {vdd} 1769.1n 0 3260.5n 0 3260.6n {vdd} 3265n {vdd} 3265.1n 0 3310.5n 0 3310.6n {vdd}
+ 3315n {vdd} 3315.1n 0 3360.5n 0 3360.6n {vdd} 3365n {vdd} 3365.1n 0 3434n 0 3434.1n {vdd}
+ 3450n {vdd} 3450.1n 0 3550n 0 3550.1n {vdd} 3579n {vdd} 3579.1n 0 5070.5n 0 5070.6n {vdd}
+ 5075n {vdd} 5075.1n 0)
vd0 d0_in 0 pwl(0 0 1478n 0 1478.1n {vdd} 1486n {vdd} 1486.1n 0 1498n 0 1498.1n {vdd} 1506n {vdd}
+ 1506.1n 0 3278n 0 3278.1n {vdd} 3286n {vdd} 3286.1n 0 3298n 0 3298.1n {vdd} 3306n {vdd} 3306.1n 0)
vd1 d1_in 0 pwl(0 0 1468n 0 1468.1n {vdd} 1476n {vdd} 1476.1n 0 1488n 0 1488.1n {vdd} 1496n {vdd}
+ 1496.1n 0 3288n 0 3288.1n {vdd} 3296n {vdd} 3296.1n 0 3308n 0 3308.1n {vdd} 3316n {vdd} 3316.1n 0)
vd2 d2_in 0 pwl(0 0 1478n 0 1478.1n {vdd} 1486n {vdd} 1486.1n 0 1498n 0 1498.1n {vdd} 1506n {vdd}
+ 1506.1n 0 3278n 0 3278.1n {vdd} 3286n {vdd} 3286.1n 0 3298n 0 3298.1n {vdd} 3306n {vdd} 3306.1n 0)
vd3 d3_in 0 pwl(0 0 1468n 0 1468.1n {vdd} 1476n {vdd} 1476.1n 0 1488n 0 1488.1n {vdd} 1496n {vdd}
+ 1496.1n 0 3288n 0 3288.1n {vdd} 3296n {vdd} 3296.1n 0 3308n 0 3308.1n {vdd} 3316n {vdd} 3316.1n 0)

xb_pwr     pwr      pwr_in vdd 0 sg13g2_buf_2
xb_res     res      res_in vdd 0 sg13g2_buf_2
xb_pre     pre      pre_in vdd 0 sg13g2_buf_2
xb_reset   reset    reset_in vdd 0 sg13g2_buf_2
xb_set     set      set_in vdd 0 sg13g2_buf_2
xb_swlall  swlall   swlall_in vdd 0 sg13g2_buf_2
xb_swlen   swlen    swlen_in vdd 0 sg13g2_buf_2
xb_wlen    wlen     wlen_in vdd 0 sg13g2_buf_2
xb_wen     wen      wen_in vdd 0 sg13g2_buf_2
xb_sae     sae      sae_in vdd 0 sg13g2_buf_2
xb_sel0    sel0     sel0_in vdd 0 sg13g2_buf_2
xb_sel1    sel1     sel1_in vdd 0 sg13g2_buf_2
xb_sel2    sel2     sel2_in vdd 0 sg13g2_buf_2
xb_sel3    sel3     sel3_in vdd 0 sg13g2_buf_2
xb_d0      d0       d0_in vdd 0 sg13g2_buf_2
xb_d1      d1       d1_in vdd 0 sg13g2_buf_2
xb_d2      d2       d2_in vdd 0 sg13g2_buf_2
xb_d3      d3       d3_in vdd 0 sg13g2_buf_2

* array supply
xheader pwr vdda vdd 0 header

* rows
xwl0 sel0 wlen swlen swlall wl0 swl0 vdd 0 wl_driver
xwl1 sel1 wlen swlen swlall wl1 swl1 vdd 0 wl_driver
xwl2 sel2 wlen swlen swlall wl2 swl2 vdd 0 wl_driver
xwl3 sel3 wlen swlen swlall wl3 swl3 vdd 0 wl_driver

* columns
xbl0 bl0 blb0 pre set reset res vdd 0 bl_driver
xwd0 bl0 blb0 d0 wen vdd 0 write_driver
xsa0 bl0 blb0 sae q0 vdd 0 sense_amp
xbl1 bl1 blb1 pre set reset res vdd 0 bl_driver
xwd1 bl1 blb1 d1 wen vdd 0 write_driver
xsa1 bl1 blb1 sae q1 vdd 0 sense_amp
xbl2 bl2 blb2 pre set reset res vdd 0 bl_driver
xwd2 bl2 blb2 d2 wen vdd 0 write_driver
xsa2 bl2 blb2 sae q2 vdd 0 sense_amp
xbl3 bl3 blb3 pre set reset res vdd 0 bl_driver
xwd3 bl3 blb3 d3 wen vdd 0 write_driver
xsa3 bl3 blb3 sae q3 vdd 0 sense_amp

* tile, memristors from ml and mr to the bitlines
xdut bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl0 wl1 wl2 wl3 swl0 swl1 swl2 swl3 ml0 ml1 ml2 ml3 ml4 ml5
+ ml6 ml7 ml8 ml9 ml10 ml11 ml12 ml13 ml14 ml15 mr0 mr1 mr2 mr3 mr4 mr5 mr6 mr7 mr8 mr9 mr10 mr11
+ mr12 mr13 mr14 mr15 vdda 0 rnv8t_tile
xm0l ml0 bl0  rnvm r0=10e3
xm0r mr0 blb0 rnvm r0=10e3
xm1l ml1 bl1  rnvm r0=10e3
xm1r mr1 blb1 rnvm r0=10e3
xm2l ml2 bl2  rnvm r0=10e3
xm2r mr2 blb2 rnvm r0=10e3
xm3l ml3 bl3  rnvm r0=10e3
xm3r mr3 blb3 rnvm r0=10e3
xm4l ml4 bl0  rnvm r0=10e3
xm4r mr4 blb0 rnvm r0=10e3
xm5l ml5 bl1  rnvm r0=10e3
xm5r mr5 blb1 rnvm r0=10e3
xm6l ml6 bl2  rnvm r0=10e3
xm6r mr6 blb2 rnvm r0=10e3
xm7l ml7 bl3  rnvm r0=10e3
xm7r mr7 blb3 rnvm r0=10e3
xm8l ml8 bl0  rnvm r0=10e3
xm8r mr8 blb0 rnvm r0=10e3
xm9l ml9 bl1  rnvm r0=10e3
xm9r mr9 blb1 rnvm r0=10e3
xm10l ml10 bl2  rnvm r0=10e3
xm10r mr10 blb2 rnvm r0=10e3
xm11l ml11 bl3  rnvm r0=10e3
xm11r mr11 blb3 rnvm r0=10e3
xm12l ml12 bl0  rnvm r0=10e3
xm12r mr12 blb0 rnvm r0=10e3
xm13l ml13 bl1  rnvm r0=10e3
xm13r mr13 blb1 rnvm r0=10e3
xm14l ml14 bl2  rnvm r0=10e3
xm14r mr14 blb2 rnvm r0=10e3
xm15l ml15 bl3  rnvm r0=10e3
xm15r mr15 blb3 rnvm r0=10e3

* The restore decides in the first 0.5 us of the ramp, so the step is held
* to 1 ns; 0.5 ns moves no result.
.tran 0.1n 5090n 0 1n

* ----------------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------------
* each output is sampled 3 ns after its read, while the output latch holds
.meas tran q_a_written_00 find v(q0) at=1529.5n
.meas tran q_a_written_01 find v(q1) at=1529.5n
.meas tran q_a_written_02 find v(q2) at=1529.5n
.meas tran q_a_written_03 find v(q3) at=1529.5n
.meas tran q_a_written_10 find v(q0) at=1539.5n
.meas tran q_a_written_11 find v(q1) at=1539.5n
.meas tran q_a_written_12 find v(q2) at=1539.5n
.meas tran q_a_written_13 find v(q3) at=1539.5n
.meas tran q_a_written_20 find v(q0) at=1549.5n
.meas tran q_a_written_21 find v(q1) at=1549.5n
.meas tran q_a_written_22 find v(q2) at=1549.5n
.meas tran q_a_written_23 find v(q3) at=1549.5n
.meas tran q_a_written_30 find v(q0) at=1559.5n
.meas tran q_a_written_31 find v(q1) at=1559.5n
.meas tran q_a_written_32 find v(q2) at=1559.5n
.meas tran q_a_written_33 find v(q3) at=1559.5n
.meas tran e1_a_written param='(q_a_written_00 > 0.5*vdd ? 1 : 0) + (q_a_written_01 < 0.5*vdd ? 1 : 0) + (q_a_written_02 > 0.5*vdd ? 1 : 0) + (q_a_written_03 < 0.5*vdd ? 1 : 0) + (q_a_written_10 < 0.5*vdd ? 1 : 0) + (q_a_written_11 > 0.5*vdd ? 1 : 0) + (q_a_written_12 < 0.5*vdd ? 1 : 0) + (q_a_written_13 > 0.5*vdd ? 1 : 0)'
.meas tran e2_a_written param='(q_a_written_20 > 0.5*vdd ? 1 : 0) + (q_a_written_21 < 0.5*vdd ? 1 : 0) + (q_a_written_22 > 0.5*vdd ? 1 : 0) + (q_a_written_23 < 0.5*vdd ? 1 : 0) + (q_a_written_30 < 0.5*vdd ? 1 : 0) + (q_a_written_31 > 0.5*vdd ? 1 : 0) + (q_a_written_32 < 0.5*vdd ? 1 : 0) + (q_a_written_33 > 0.5*vdd ? 1 : 0)'
.meas tran errors_a_written param='e1_a_written + e2_a_written'
.meas tran q_a_restored_00 find v(q0) at=3239.5n
.meas tran q_a_restored_01 find v(q1) at=3239.5n
.meas tran q_a_restored_02 find v(q2) at=3239.5n
.meas tran q_a_restored_03 find v(q3) at=3239.5n
.meas tran q_a_restored_10 find v(q0) at=3249.5n
.meas tran q_a_restored_11 find v(q1) at=3249.5n
.meas tran q_a_restored_12 find v(q2) at=3249.5n
.meas tran q_a_restored_13 find v(q3) at=3249.5n
.meas tran q_a_restored_20 find v(q0) at=3259.5n
.meas tran q_a_restored_21 find v(q1) at=3259.5n
.meas tran q_a_restored_22 find v(q2) at=3259.5n
.meas tran q_a_restored_23 find v(q3) at=3259.5n
.meas tran q_a_restored_30 find v(q0) at=3269.5n
.meas tran q_a_restored_31 find v(q1) at=3269.5n
.meas tran q_a_restored_32 find v(q2) at=3269.5n
.meas tran q_a_restored_33 find v(q3) at=3269.5n
.meas tran e1_a_restored param='(q_a_restored_00 > 0.5*vdd ? 1 : 0) + (q_a_restored_01 < 0.5*vdd ? 1 : 0) + (q_a_restored_02 > 0.5*vdd ? 1 : 0) + (q_a_restored_03 < 0.5*vdd ? 1 : 0) + (q_a_restored_10 < 0.5*vdd ? 1 : 0) + (q_a_restored_11 > 0.5*vdd ? 1 : 0) + (q_a_restored_12 < 0.5*vdd ? 1 : 0) + (q_a_restored_13 > 0.5*vdd ? 1 : 0)'
.meas tran e2_a_restored param='(q_a_restored_20 > 0.5*vdd ? 1 : 0) + (q_a_restored_21 < 0.5*vdd ? 1 : 0) + (q_a_restored_22 > 0.5*vdd ? 1 : 0) + (q_a_restored_23 < 0.5*vdd ? 1 : 0) + (q_a_restored_30 < 0.5*vdd ? 1 : 0) + (q_a_restored_31 > 0.5*vdd ? 1 : 0) + (q_a_restored_32 < 0.5*vdd ? 1 : 0) + (q_a_restored_33 > 0.5*vdd ? 1 : 0)'
.meas tran errors_a_restored param='e1_a_restored + e2_a_restored'
.meas tran q_b_written_00 find v(q0) at=3339.5n
.meas tran q_b_written_01 find v(q1) at=3339.5n
.meas tran q_b_written_02 find v(q2) at=3339.5n
.meas tran q_b_written_03 find v(q3) at=3339.5n
.meas tran q_b_written_10 find v(q0) at=3349.5n
.meas tran q_b_written_11 find v(q1) at=3349.5n
.meas tran q_b_written_12 find v(q2) at=3349.5n
.meas tran q_b_written_13 find v(q3) at=3349.5n
.meas tran q_b_written_20 find v(q0) at=3359.5n
.meas tran q_b_written_21 find v(q1) at=3359.5n
.meas tran q_b_written_22 find v(q2) at=3359.5n
.meas tran q_b_written_23 find v(q3) at=3359.5n
.meas tran q_b_written_30 find v(q0) at=3369.5n
.meas tran q_b_written_31 find v(q1) at=3369.5n
.meas tran q_b_written_32 find v(q2) at=3369.5n
.meas tran q_b_written_33 find v(q3) at=3369.5n
.meas tran e1_b_written param='(q_b_written_00 < 0.5*vdd ? 1 : 0) + (q_b_written_01 > 0.5*vdd ? 1 : 0) + (q_b_written_02 < 0.5*vdd ? 1 : 0) + (q_b_written_03 > 0.5*vdd ? 1 : 0) + (q_b_written_10 > 0.5*vdd ? 1 : 0) + (q_b_written_11 < 0.5*vdd ? 1 : 0) + (q_b_written_12 > 0.5*vdd ? 1 : 0) + (q_b_written_13 < 0.5*vdd ? 1 : 0)'
.meas tran e2_b_written param='(q_b_written_20 < 0.5*vdd ? 1 : 0) + (q_b_written_21 > 0.5*vdd ? 1 : 0) + (q_b_written_22 < 0.5*vdd ? 1 : 0) + (q_b_written_23 > 0.5*vdd ? 1 : 0) + (q_b_written_30 > 0.5*vdd ? 1 : 0) + (q_b_written_31 < 0.5*vdd ? 1 : 0) + (q_b_written_32 > 0.5*vdd ? 1 : 0) + (q_b_written_33 < 0.5*vdd ? 1 : 0)'
.meas tran errors_b_written param='e1_b_written + e2_b_written'
.meas tran q_b_restored_00 find v(q0) at=5049.5n
.meas tran q_b_restored_01 find v(q1) at=5049.5n
.meas tran q_b_restored_02 find v(q2) at=5049.5n
.meas tran q_b_restored_03 find v(q3) at=5049.5n
.meas tran q_b_restored_10 find v(q0) at=5059.5n
.meas tran q_b_restored_11 find v(q1) at=5059.5n
.meas tran q_b_restored_12 find v(q2) at=5059.5n
.meas tran q_b_restored_13 find v(q3) at=5059.5n
.meas tran q_b_restored_20 find v(q0) at=5069.5n
.meas tran q_b_restored_21 find v(q1) at=5069.5n
.meas tran q_b_restored_22 find v(q2) at=5069.5n
.meas tran q_b_restored_23 find v(q3) at=5069.5n
.meas tran q_b_restored_30 find v(q0) at=5079.5n
.meas tran q_b_restored_31 find v(q1) at=5079.5n
.meas tran q_b_restored_32 find v(q2) at=5079.5n
.meas tran q_b_restored_33 find v(q3) at=5079.5n
.meas tran e1_b_restored param='(q_b_restored_00 < 0.5*vdd ? 1 : 0) + (q_b_restored_01 > 0.5*vdd ? 1 : 0) + (q_b_restored_02 < 0.5*vdd ? 1 : 0) + (q_b_restored_03 > 0.5*vdd ? 1 : 0) + (q_b_restored_10 > 0.5*vdd ? 1 : 0) + (q_b_restored_11 < 0.5*vdd ? 1 : 0) + (q_b_restored_12 > 0.5*vdd ? 1 : 0) + (q_b_restored_13 < 0.5*vdd ? 1 : 0)'
.meas tran e2_b_restored param='(q_b_restored_20 < 0.5*vdd ? 1 : 0) + (q_b_restored_21 > 0.5*vdd ? 1 : 0) + (q_b_restored_22 < 0.5*vdd ? 1 : 0) + (q_b_restored_23 > 0.5*vdd ? 1 : 0) + (q_b_restored_30 > 0.5*vdd ? 1 : 0) + (q_b_restored_31 < 0.5*vdd ? 1 : 0) + (q_b_restored_32 > 0.5*vdd ? 1 : 0) + (q_b_restored_33 < 0.5*vdd ? 1 : 0)'
.meas tran errors_b_restored param='e1_b_restored + e2_b_restored'

.meas tran errors param='errors_a_written + errors_a_restored + errors_b_written + errors_b_restored'

* memristor states after each store, kOhm
.meas tran x_a_xm0r find v(xm0r.s) at=1777n
.meas tran x_a_xm0l find v(xm0l.s) at=1777n
.meas tran x_a_xm1l find v(xm1l.s) at=1777n
.meas tran x_a_xm1r find v(xm1r.s) at=1777n
.meas tran x_a_xm2r find v(xm2r.s) at=1777n
.meas tran x_a_xm2l find v(xm2l.s) at=1777n
.meas tran x_a_xm3l find v(xm3l.s) at=1777n
.meas tran x_a_xm3r find v(xm3r.s) at=1777n
.meas tran x_a_xm4l find v(xm4l.s) at=1777n
.meas tran x_a_xm4r find v(xm4r.s) at=1777n
.meas tran x_a_xm5r find v(xm5r.s) at=1777n
.meas tran x_a_xm5l find v(xm5l.s) at=1777n
.meas tran x_a_xm6l find v(xm6l.s) at=1777n
.meas tran x_a_xm6r find v(xm6r.s) at=1777n
.meas tran x_a_xm7r find v(xm7r.s) at=1777n
.meas tran x_a_xm7l find v(xm7l.s) at=1777n
.meas tran x_a_xm8r find v(xm8r.s) at=1777n
.meas tran x_a_xm8l find v(xm8l.s) at=1777n
.meas tran x_a_xm9l find v(xm9l.s) at=1777n
.meas tran x_a_xm9r find v(xm9r.s) at=1777n
.meas tran x_a_xm10r find v(xm10r.s) at=1777n
.meas tran x_a_xm10l find v(xm10l.s) at=1777n
.meas tran x_a_xm11l find v(xm11l.s) at=1777n
.meas tran x_a_xm11r find v(xm11r.s) at=1777n
.meas tran x_a_xm12l find v(xm12l.s) at=1777n
.meas tran x_a_xm12r find v(xm12r.s) at=1777n
.meas tran x_a_xm13r find v(xm13r.s) at=1777n
.meas tran x_a_xm13l find v(xm13l.s) at=1777n
.meas tran x_a_xm14l find v(xm14l.s) at=1777n
.meas tran x_a_xm14r find v(xm14r.s) at=1777n
.meas tran x_a_xm15r find v(xm15r.s) at=1777n
.meas tran x_a_xm15l find v(xm15l.s) at=1777n
.meas tran hrs_min_kohm_a param='100 - 90*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(x_a_xm0r,x_a_xm1l),x_a_xm2r),x_a_xm3l),x_a_xm4l),x_a_xm5r),x_a_xm6l),x_a_xm7r),x_a_xm8r),x_a_xm9l),x_a_xm10r),x_a_xm11l),x_a_xm12l),x_a_xm13r),x_a_xm14l),x_a_xm15r)'
.meas tran lrs_max_kohm_a param='100 - 90*min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(x_a_xm0l,x_a_xm1r),x_a_xm2l),x_a_xm3r),x_a_xm4r),x_a_xm5l),x_a_xm6r),x_a_xm7l),x_a_xm8l),x_a_xm9r),x_a_xm10l),x_a_xm11r),x_a_xm12r),x_a_xm13l),x_a_xm14r),x_a_xm15l)'
.meas tran x_b_xm0l find v(xm0l.s) at=3587n
.meas tran x_b_xm0r find v(xm0r.s) at=3587n
.meas tran x_b_xm1r find v(xm1r.s) at=3587n
.meas tran x_b_xm1l find v(xm1l.s) at=3587n
.meas tran x_b_xm2l find v(xm2l.s) at=3587n
.meas tran x_b_xm2r find v(xm2r.s) at=3587n
.meas tran x_b_xm3r find v(xm3r.s) at=3587n
.meas tran x_b_xm3l find v(xm3l.s) at=3587n
.meas tran x_b_xm4r find v(xm4r.s) at=3587n
.meas tran x_b_xm4l find v(xm4l.s) at=3587n
.meas tran x_b_xm5l find v(xm5l.s) at=3587n
.meas tran x_b_xm5r find v(xm5r.s) at=3587n
.meas tran x_b_xm6r find v(xm6r.s) at=3587n
.meas tran x_b_xm6l find v(xm6l.s) at=3587n
.meas tran x_b_xm7l find v(xm7l.s) at=3587n
.meas tran x_b_xm7r find v(xm7r.s) at=3587n
.meas tran x_b_xm8l find v(xm8l.s) at=3587n
.meas tran x_b_xm8r find v(xm8r.s) at=3587n
.meas tran x_b_xm9r find v(xm9r.s) at=3587n
.meas tran x_b_xm9l find v(xm9l.s) at=3587n
.meas tran x_b_xm10l find v(xm10l.s) at=3587n
.meas tran x_b_xm10r find v(xm10r.s) at=3587n
.meas tran x_b_xm11r find v(xm11r.s) at=3587n
.meas tran x_b_xm11l find v(xm11l.s) at=3587n
.meas tran x_b_xm12r find v(xm12r.s) at=3587n
.meas tran x_b_xm12l find v(xm12l.s) at=3587n
.meas tran x_b_xm13l find v(xm13l.s) at=3587n
.meas tran x_b_xm13r find v(xm13r.s) at=3587n
.meas tran x_b_xm14r find v(xm14r.s) at=3587n
.meas tran x_b_xm14l find v(xm14l.s) at=3587n
.meas tran x_b_xm15l find v(xm15l.s) at=3587n
.meas tran x_b_xm15r find v(xm15r.s) at=3587n
.meas tran hrs_min_kohm_b param='100 - 90*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(x_b_xm0l,x_b_xm1r),x_b_xm2l),x_b_xm3r),x_b_xm4r),x_b_xm5l),x_b_xm6r),x_b_xm7l),x_b_xm8l),x_b_xm9r),x_b_xm10l),x_b_xm11r),x_b_xm12r),x_b_xm13l),x_b_xm14r),x_b_xm15l)'
.meas tran lrs_max_kohm_b param='100 - 90*min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(x_b_xm0r,x_b_xm1l),x_b_xm2r),x_b_xm3l),x_b_xm4l),x_b_xm5r),x_b_xm6l),x_b_xm7r),x_b_xm8r),x_b_xm9l),x_b_xm10r),x_b_xm11l),x_b_xm12l),x_b_xm13r),x_b_xm14l),x_b_xm15r)'

* supply current of the whole bench while the latches decide, for the rails
.meas tran supply_a min i(vsupply) from=2000n to=3200n
.meas tran restore_ma_a param='-supply_a*1e3'
.meas tran supply_b min i(vsupply) from=3810n to=5010n
.meas tran restore_ma_b param='-supply_b*1e3'

.save v(q0) v(q1) v(q2) v(q3) v(vdda) v(vdd) i(vsupply) v(bl0) v(blb0) v(swl0) v(wl0)
