* header.sp : array-supply header alone under the array's restore load
* ============================================================================

.include ../cells/header.spice
.param vdd=1.2 rhrs=50e3

* ----------------------------------------------------------------------------
* supply
* ----------------------------------------------------------------------------
vsupply supply 0 pwl(0 0 200n {vdd})
rsupply supply vdd 0.5

* ----------------------------------------------------------------------------
* schedule
* ----------------------------------------------------------------------------
* VDD is up for 1 us with pwr_en low before the restore
.param edge=100p
.param t_on=1.2u  t_off={t_on+2.5u}  t_end={t_off+150n}

vpwr pwr_in 0 pwl(0 0 {t_on} 0 {t_on+edge} {vdd} {t_off} {vdd} {t_off+edge} 0)
xb_pwr pwr_en pwr_in vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* header and the array's load
* ----------------------------------------------------------------------------
xheader pwr_en vdda vdd 0 header

* 256 latched cells draw VDDA through their HRS (rsil, 7 Ohm/sq), and their
* latch capacitance (MIM, about 1.5 fF/um2)
xload_r vdda 0 0 rsil w=4e-6 l={rhrs/256/7*4e-6}
xload_c vdda 0 cap_cmim w=26.85e-6 l=26.85e-6

.tran 1n {t_end} 0 2n

* ----------------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------------
.meas tran t05 when v(vdda)={0.05*vdd} rise=1 from={t_on}
.meas tran t95 when v(vdda)={0.95*vdd} rise=1 from={t_on}
.meas tran ramp_us param='(t95-t05)*1e6'
.meas tran ramp_delay_us param='(t05-t_on)*1e6'
.meas tran ramp_total_us param='(t95-t_on)*1e6'
.meas tran vdda_at_end_v find v(vdda) at={t_on+1.2u}

* slope where the cell's latch decides
.meas tran t_low when v(vdda)=0.3 rise=1 from={t_on}
.meas tran t_high when v(vdda)=0.7 rise=1 from={t_on}
.meas tran slope_mid_v_per_us param='0.4/(t_high-t_low)*1e-6'

.meas tran vdda_min min v(vdda) from={t_on} to={t_on+1.2u}
.meas tran undershoot_mv param='-vdda_min*1e3'
.meas tran vdda_powerup max v(vdda) from=0 to={t_on}
.meas tran off_powerup_mv param='vdda_powerup*1e3'
.meas tran drop find par('v(vdd)-v(vdda)') at={t_off-10n}
.meas tran drop_mv param='drop*1e3'
.meas tran off_v find v(vdda) at={t_off+100n}
.meas tran t_discharged when v(vdda)={0.05*vdd} fall=1 from={t_off}
.meas tran discharge_ns param='(t_discharged-t_off)*1e9'
