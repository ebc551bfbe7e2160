* ============================================================================
* wl_driver.spice : wordline and switch-wordline driver for one row
* ============================================================================
* Junctions are given where diffusion is shared: 0.34 um at a contacted end,
* 0.38 um shared with a contact and 0.18 um between the gates of a stack.

.subckt wl_driver sel wlen swlen swlall wl swl vdd vss

* ----------------------------------------------------------------------------
* wordline
* ----------------------------------------------------------------------------

* gate, wl_b = !(sel & wlen)
* wlen arrives last, so it sits next to the output; 2.0 um in the stack
* pulls wl_b down about as fast as one 1.5 um PMOS pulls it up
xwl_pen  wl_b   wlen vdd    vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.285p pd=1.88u as=0.51p  ps=3.68u
xwl_psel wl_b   sel  vdd    vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.285p pd=1.88u as=0.51p  ps=3.68u
xwl_nen  wl_b   wlen wl_mid vss sg13_lv_nmos w=2.0u l=0.13u ad=0.68p  pd=4.68u as=0.18p  ps=2.18u
xwl_nsel wl_mid sel  vss    vss sg13_lv_nmos w=2.0u l=0.13u ad=0.18p  pd=2.18u as=0.68p  ps=4.68u

* output
* 32 access gates of 0.8 um and 60 um of wire are about 45 fF; 6 um of PMOS
* gives an edge near 100 ps at typ and under 200 ps at ss_cold
xwl_p wl wl_b vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=2
xwl_n wl wl_b vss vss sg13_lv_nmos w=3.0u l=0.13u ng=2

* ----------------------------------------------------------------------------
* switch wordline
* ----------------------------------------------------------------------------

* gate, swl_b = !((sel & swlen) | swlall)
* each branch matches one 1.0 um NMOS or one 2.0 um PMOS pair in series
xswl_psel   swl_p  sel    vdd     vdd sg13_lv_pmos w=2.0u l=0.13u ad=0.38p pd=2.38u as=0.68p ps=4.68u
xswl_pswlen swl_p  swlen  vdd     vdd sg13_lv_pmos w=2.0u l=0.13u ad=0.38p pd=2.38u as=0.68p ps=4.68u
xswl_pall   swl_b  swlall swl_p   vdd sg13_lv_pmos w=2.0u l=0.13u
xswl_nswlen swl_b  swlen  swl_mid vss sg13_lv_nmos w=2.0u l=0.13u ad=0.38p pd=2.38u as=0.18p ps=2.18u
xswl_nsel   swl_mid sel   vss     vss sg13_lv_nmos w=2.0u l=0.13u ad=0.18p pd=2.18u as=0.68p ps=4.68u
xswl_nall   swl_b  swlall vss     vss sg13_lv_nmos w=1.0u l=0.13u ad=0.19p pd=1.38u as=0.34p ps=2.68u

* output
* 32 switch gates of 1.0 um and 60 um of wire are about 55 fF, close to the
* wordline, so the same stage serves
xswl_p swl swl_b vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=2
xswl_n swl swl_b vss vss sg13_lv_nmos w=3.0u l=0.13u ng=2

.ends wl_driver
