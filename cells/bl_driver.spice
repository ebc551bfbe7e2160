* ============================================================================
* bl_driver.spice : column precharge and store/restore bitline ties
* ============================================================================

.subckt bl_driver bl blb pre_b set_en reset_en res_en vdd vss

* precharge and equalise
* a bitline of 16 cells is about 50 fF, restored to VDD within the 5 ns of clk low
xpre_bl  bl  pre_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xpre_blb blb pre_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xeq      bl  pre_b blb vdd sg13_lv_pmos w=0.5u l=0.13u

* SET tie to VDD
* 20 um stays under 300 Ohm at ss_cold, about 30 mV at the 100 uA a cell
* takes at the end of SET; the local inverter drives its 40 um of gate
xinv_set_p set_b set_en vdd vdd sg13_lv_pmos w=4.0u l=0.13u
xinv_set_n set_b set_en vss vss sg13_lv_nmos w=2.0u l=0.13u
xset_bl    bl  set_b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xset_blb   blb set_b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4

* RESET tie to VSS
* local buffer: the control line then sees one small gate a column
* tie under 300 Ohm at ss_cold for the 60 uA of a RESET
xbuf_reset_p1 reset_b reset_en vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xbuf_reset_n1 reset_b reset_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf_reset_p2 reset_g reset_b  vdd vdd sg13_lv_pmos w=3.0u l=0.13u
xbuf_reset_n2 reset_g reset_b  vss vss sg13_lv_nmos w=1.5u l=0.13u
xreset_bl  bl  reset_g vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xreset_blb blb reset_g vss vss sg13_lv_nmos w=6u l=0.13u ng=2

* RESTORE tie to VSS
* every cell of the column feeds the bitline until the latches decide, so the
* tie is at most 60 Ohm at ss_cold to keep the bitline lift to a few mV
* local buffer: 64 um of tie gate a column is too much for one control line
xbuf_res_p1 res_b res_en vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xbuf_res_n1 res_b res_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf_res_p2 res_g res_b  vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=2
xbuf_res_n2 res_g res_b  vss vss sg13_lv_nmos w=4.0u l=0.13u
xres_bl    bl  res_g vss vss sg13_lv_nmos w=32u l=0.13u ng=8
xres_blb   blb res_g vss vss sg13_lv_nmos w=32u l=0.13u ng=8

.ends bl_driver
