* header_loop.sp : loop gain of the header at points along its ramp
* ============================================================================
* Each copy holds its reference where VDDA sits at 0.3, 0.6 or 0.95 of VDD,
* with no load or the array's whole restore load (HRS rhrs). The loop is
* broken at the amplifier's feedback input, a MOS gate: 1 kH closes it at DC
* and 1 F drives it at AC, so the loop gain is -v(sense)/v(fb) = -v(sense).
* The switch carries no ramp current here, which leaves its gm at its least.

.include ../cells/header.spice
.param vdd=1.2 rhrs=50e3

* ----------------------------------------------------------------------------
* supply and enable
* ----------------------------------------------------------------------------
vsupply supply 0 {vdd}
vpwr pwr_in 0 {vdd}
xb_pwr pwr_en pwr_in supply 0 sg13g2_buf_2
vinj inj 0 dc 0 ac 1

* ----------------------------------------------------------------------------
* VDDA at 0.3 of VDD, no load
* ----------------------------------------------------------------------------
rsupply_low_zero supply vdd_low_zero 0.5
vref_low_zero ref_low_zero 0 {0.3*vdd/4}
xcore_low_zero pwr_en vdda_low_zero vdd_low_zero 0 ref_low_zero sense_low_zero fb_low_zero header_core
lbreak_low_zero sense_low_zero fb_low_zero 1e3
cbreak_low_zero fb_low_zero inj 1
xload_c_low_zero vdda_low_zero 0 cap_cmim w=26.85e-6 l=26.85e-6

* ----------------------------------------------------------------------------
* VDDA at 0.6 of VDD, no load
* ----------------------------------------------------------------------------
rsupply_mid_zero supply vdd_mid_zero 0.5
vref_mid_zero ref_mid_zero 0 {0.6*vdd/4}
xcore_mid_zero pwr_en vdda_mid_zero vdd_mid_zero 0 ref_mid_zero sense_mid_zero fb_mid_zero header_core
lbreak_mid_zero sense_mid_zero fb_mid_zero 1e3
cbreak_mid_zero fb_mid_zero inj 1
xload_c_mid_zero vdda_mid_zero 0 cap_cmim w=26.85e-6 l=26.85e-6

* ----------------------------------------------------------------------------
* VDDA at 0.95 of VDD, no load
* ----------------------------------------------------------------------------
rsupply_top_zero supply vdd_top_zero 0.5
vref_top_zero ref_top_zero 0 {0.95*vdd/4}
xcore_top_zero pwr_en vdda_top_zero vdd_top_zero 0 ref_top_zero sense_top_zero fb_top_zero header_core
lbreak_top_zero sense_top_zero fb_top_zero 1e3
cbreak_top_zero fb_top_zero inj 1
xload_c_top_zero vdda_top_zero 0 cap_cmim w=26.85e-6 l=26.85e-6

* ----------------------------------------------------------------------------
* VDDA at 0.3 of VDD, the full load
* ----------------------------------------------------------------------------
rsupply_low_full supply vdd_low_full 0.5
vref_low_full ref_low_full 0 {0.3*vdd/4}
xcore_low_full pwr_en vdda_low_full vdd_low_full 0 ref_low_full sense_low_full fb_low_full header_core
lbreak_low_full sense_low_full fb_low_full 1e3
cbreak_low_full fb_low_full inj 1
xload_r_low_full vdda_low_full 0 0 rsil w=4e-6 l={rhrs/256/7*4e-6}
xload_c_low_full vdda_low_full 0 cap_cmim w=26.85e-6 l=26.85e-6

* ----------------------------------------------------------------------------
* VDDA at 0.6 of VDD, the full load
* ----------------------------------------------------------------------------
rsupply_mid_full supply vdd_mid_full 0.5
vref_mid_full ref_mid_full 0 {0.6*vdd/4}
xcore_mid_full pwr_en vdda_mid_full vdd_mid_full 0 ref_mid_full sense_mid_full fb_mid_full header_core
lbreak_mid_full sense_mid_full fb_mid_full 1e3
cbreak_mid_full fb_mid_full inj 1
xload_r_mid_full vdda_mid_full 0 0 rsil w=4e-6 l={rhrs/256/7*4e-6}
xload_c_mid_full vdda_mid_full 0 cap_cmim w=26.85e-6 l=26.85e-6

* ----------------------------------------------------------------------------
* VDDA at 0.95 of VDD, the full load
* ----------------------------------------------------------------------------
rsupply_top_full supply vdd_top_full 0.5
vref_top_full ref_top_full 0 {0.95*vdd/4}
xcore_top_full pwr_en vdda_top_full vdd_top_full 0 ref_top_full sense_top_full fb_top_full header_core
lbreak_top_full sense_top_full fb_top_full 1e3
cbreak_top_full fb_top_full inj 1
xload_r_top_full vdda_top_full 0 0 rsil w=4e-6 l={rhrs/256/7*4e-6}
xload_c_top_full vdda_top_full 0 cap_cmim w=26.85e-6 l=26.85e-6

* the measures' vdb() and vp() need their nodes saved by name
.save v(sense_low_zero) v(sense_mid_zero) v(sense_top_zero) v(sense_low_full) v(sense_mid_full) v(sense_top_full)

.ac dec 40 1e3 1e10

* ----------------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------------
* vp() is wrapped to (-pi, pi], so the phase of v(sense) at unity gain is the
* phase margin
.meas ac ugf_low_zero when vdb(sense_low_zero)=0 fall=1
.meas ac phase_low_zero find vp(sense_low_zero) when vdb(sense_low_zero)=0 fall=1
.meas ac ugf_mid_zero when vdb(sense_mid_zero)=0 fall=1
.meas ac phase_mid_zero find vp(sense_mid_zero) when vdb(sense_mid_zero)=0 fall=1
.meas ac ugf_top_zero when vdb(sense_top_zero)=0 fall=1
.meas ac phase_top_zero find vp(sense_top_zero) when vdb(sense_top_zero)=0 fall=1
.meas ac ugf_low_full when vdb(sense_low_full)=0 fall=1
.meas ac phase_low_full find vp(sense_low_full) when vdb(sense_low_full)=0 fall=1
.meas ac ugf_mid_full when vdb(sense_mid_full)=0 fall=1
.meas ac phase_mid_full find vp(sense_mid_full) when vdb(sense_mid_full)=0 fall=1
.meas ac ugf_top_full when vdb(sense_top_full)=0 fall=1
.meas ac phase_top_full find vp(sense_top_full) when vdb(sense_top_full)=0 fall=1

.meas ac phase_margin_deg param='min(phase_low_zero,min(phase_mid_zero,min(phase_top_zero,min(phase_low_full,min(phase_mid_full,phase_top_full)))))*180/3.14159265'
.meas ac ugf_min_mhz param='min(ugf_low_zero,min(ugf_mid_zero,min(ugf_top_zero,min(ugf_low_full,min(ugf_mid_full,ugf_top_full)))))*1e-6'
.meas ac ugf_max_mhz param='max(ugf_low_zero,max(ugf_mid_zero,max(ugf_top_zero,max(ugf_low_full,max(ugf_mid_full,ugf_top_full)))))*1e-6'
