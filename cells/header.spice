* ============================================================================
* header.spice : PMOS array-supply header following an RC reference ramp
* ============================================================================
* An rppd and MIM reference charges toward 3/8 of VDD with a time constant
* of 0.64 us, and an amplifier on the switch's gate holds a quarter of VDDA
* on it. VDDA passes 95% of VDD where the reference reaches 0.63 of its end
* value, so the ramp follows the RC product alone. Past that point the
* amplifier saturates and pulls the gate to VSS. header_core brings the
* reference and both ends of the feedback out for the loop bench.

.subckt header pwr_en vdda vdd vss
xcore pwr_en vdda vdd vss ref fb fb header_core
.ends header

.subckt header_core pwr_en vdda vdd vss ref sense fb

* enable inverter, small: it drives only the reference's two switch gates
xinv_p pwr_b pwr_en vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xinv_n pwr_b pwr_en vss vss sg13_lv_nmos w=0.5u l=0.13u

* ----------------------------------------------------------------------------
* power switch
* ----------------------------------------------------------------------------
* 800 um: under 2.5% of VDD lost at the 6 mA restore load at ss_cold
xsw vdda gate vdd vdd sg13_lv_pmos w=800u l=0.13u ng=160

* gate at VDD while pwr_en is low and VDD is above the PMOS threshold
* 2 um: the gate reaches 90% of VDD 9.2 ns after pwr_en falls (header bench, typ)
xoff gate pwr_en vdd vdd sg13_lv_pmos w=2.0u l=0.13u

* Miller capacitor (0.6 pF), dominant pole of the loop
xmiller gate vdda cap_cmim w=20e-6 l=20e-6

* VDDA held at VSS while the gate is above the switch's threshold
* The gate drives it, not pwr_b, so that VDDA stays held while the gate falls
* to the switch's threshold after pwr_en rises and cannot follow the Miller
* capacitor below VSS. It discharges VDDA when pwr_en falls.
* 2 um: VDDA under 5% of VDD 7.6 ns after pwr_en falls (header bench, typ)
xhold vdda gate vss vss sg13_lv_nmos w=2.0u l=0.13u

* ----------------------------------------------------------------------------
* reference ramp
* ----------------------------------------------------------------------------
* 3/8 of VDD behind 15/8 of a unit (84 kOhm): tau = 0.64 us with 4.1 pF
* 2 um switch: on-resistance small against the reference divider's 84 kOhm
xref_en ref_top pwr_b vdd vdd sg13_lv_pmos w=2.0u l=0.13u
xref_a1 ref_top ref_1 vss rppd w=0.5e-6 l=161e-6
xref_a2 ref_1   ref_2 vss rppd w=0.5e-6 l=161e-6
xref_a3 ref_2   ref_3 vss rppd w=0.5e-6 l=161e-6
xref_a4 ref_3   ref_4 vss rppd w=0.5e-6 l=161e-6
xref_a5 ref_4   ref   vss rppd w=0.5e-6 l=161e-6
xref_b1 ref     ref_5 vss rppd w=0.5e-6 l=161e-6
xref_b2 ref_5   ref_6 vss rppd w=0.5e-6 l=161e-6
xref_b3 ref_6   vss   vss rppd w=0.5e-6 l=161e-6
xref_c  ref vss cap_cmim w=52e-6 l=52e-6
* 1 um: empties the reference below 20 mV 11.2 ns after pwr_en falls (header bench, typ)
xref_rst ref pwr_b vss vss sg13_lv_nmos w=1.0u l=0.13u

* ----------------------------------------------------------------------------
* VDDA sense
* ----------------------------------------------------------------------------
* a quarter of VDDA, in four equal units; also a 10 uA minimum load
xsense_1 vdda sense_2 vss rppd w=0.5e-6 l=58e-6
xsense_2 sense_2 sense_3 vss rppd w=0.5e-6 l=58e-6
xsense_3 sense_3 sense vss rppd w=0.5e-6 l=58e-6
xsense_4 sense vss vss rppd w=0.5e-6 l=58e-6

* ----------------------------------------------------------------------------
* amplifier
* ----------------------------------------------------------------------------
* bias: about 10 uA at typical, off while pwr_en is low
xbias_p pbias pbias vdd vdd sg13_lv_pmos w=2.0u l=1.0u
xbias_r pbias bias_n vss rppd w=0.5e-6 l=115e-6
xbias_en bias_n pwr_en vss vss sg13_lv_nmos w=1.0u l=0.13u
xbias_off pbias pwr_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* PMOS pair: the inputs track below 0.25 x VDD
xtail tail pbias vdd vdd sg13_lv_pmos w=4.0u l=1.0u
xin_fb  sink_d fb  tail vdd sg13_lv_pmos w=4.0u l=1.0u
xin_ref src_d  ref tail vdd sg13_lv_pmos w=4.0u l=1.0u

* mirrors to the gate, which swings rail to rail
* The pair's drains never reach the gate, so the gate sits at VDD while off
* with no path through the pair.
xsink_d sink_d sink_d vss vss sg13_lv_nmos w=4.0u l=2.0u
xsink_o gate   sink_d vss vss sg13_lv_nmos w=4.0u l=2.0u
xsrc_d  src_d  src_d  vss vss sg13_lv_nmos w=4.0u l=2.0u
xsrc_m  src_p  src_d  vss vss sg13_lv_nmos w=4.0u l=2.0u
xsrc_p  src_p  src_p  vdd vdd sg13_lv_pmos w=8.0u l=2.0u
xsrc_o  gate   src_p  vdd vdd sg13_lv_pmos w=8.0u l=2.0u

.ends header_core
