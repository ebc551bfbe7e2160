* ============================================================================
* write_driver.spice : column write driver, open-drain on both bitlines
* ============================================================================

.subckt write_driver bl blb d wen vdd vss

* data complement
* d is set up while clk is low, so a small inverter is fast enough
xinv_p d_b d vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xinv_n d_b d vss vss sg13_lv_nmos w=0.5u l=0.13u

* pull-downs
* wen sits at the bitline, so an idle driver adds one drain to each bitline.
* 2.0 um in series discharges the bitline in about 0.2 ns at typ and holds
* it near VSS against the cell's access device
xen_bl    bl      wen stack_bl  vss sg13_lv_nmos w=2.0u l=0.13u ad=0.68p pd=4.68u as=0.18p ps=2.18u
xdat_bl   stack_bl  d_b vss     vss sg13_lv_nmos w=2.0u l=0.13u ad=0.18p pd=2.18u as=0.68p ps=4.68u
xen_blb   blb     wen stack_blb vss sg13_lv_nmos w=2.0u l=0.13u ad=0.68p pd=4.68u as=0.18p ps=2.18u
xdat_blb  stack_blb d   vss     vss sg13_lv_nmos w=2.0u l=0.13u ad=0.18p pd=2.18u as=0.68p ps=4.68u

.ends write_driver
