* restore_hold.sp : idle hold before restore, then two restores without store
* ============================================================================
* VDD stays up with pwr_en low for 10 us, where no memristor may carry
* current, then the column restores twice with no store between. The second
* restore shows what the first one's disturb left of the LRS devices.

.include ../devices/rnvm.spice
.include ../cells/rnv8t_cell.spice
.include ../cells/header.spice
.include ../cells/wl_driver.spice
.include ../cells/bl_driver.spice
.param vdd=1.2 rhrs=50e3

* supply
vsupply supply 0 pwl(0 0 200n {vdd})
rsupply supply vdd 0.5

* schedule
.param t_on=200n
.param t_r1=10.2u  t_p1={t_r1+50n}  t_e1={t_p1+1.2u}
.param t_off1={t_e1+100n}
.param t_r2={t_off1+150n} t_p2={t_r2+50n} t_e2={t_p2+1.2u}
.param t_end={t_e2+100n}
.param edge=100p

* control lines as the control block drives them
vpwr pwr_in 0 pwl(0 0 {t_p1} 0 {t_p1+edge} {vdd} {t_off1} {vdd} {t_off1+edge} 0
+ {t_p2} 0 {t_p2+edge} {vdd})
vswlall swlall_in 0 pwl(0 0 {t_r1} 0 {t_r1+edge} {vdd} {t_e1} {vdd} {t_e1+edge} 0
+ {t_r2} 0 {t_r2+edge} {vdd} {t_e2} {vdd} {t_e2+edge} 0)
vres res_in 0 pwl(0 0 {t_on} {vdd} {t_e1+5n} {vdd} {t_e1+5n+edge} 0 {t_off1} 0 {t_off1+edge} {vdd}
+ {t_e2+5n} {vdd} {t_e2+5n+edge} 0)
vpre pre_in 0 pwl(0 0 {t_on} {vdd} {t_e1+10n} {vdd} {t_e1+10n+edge} 0 {t_off1-10n} 0 {t_off1-10n+edge} {vdd}
+ {t_e2+10n} {vdd} {t_e2+10n+edge} 0)

* no store
vreset reset_in 0 0
vset   set_in   0 0
vswlen swlen_in 0 0
vsel0  sel0_in  0 0
vsel1  sel1_in  0 0
vzero  zero     0 0

.include restore_column.inc

.tran 0.5n {t_end} 0 1n

* hold
.meas tran x_hrs_before find v(xm0l.s) at={t_r1}
.meas tran hrs_drift_pct param='((100-90*x_hrs_before) - rhrs/1e3)/(rhrs/1e3)*100'
.meas tran hrs_drift_abs_pct param='abs(hrs_drift_pct)'
.meas tran x_lrs_before find v(xm0r.s) at={t_r1}
.meas tran lrs_drift_pct param='((100-90*x_lrs_before) - 10)/10*100'

* two restores
.meas tran vdda_first find v(vdda) at={t_e1-1n}
.meas tran d1_first find par('v(xc0.q)-v(xc0.qb)') at={t_e1-1n}
.meas tran d0_first find par('v(xc1.qb)-v(xc1.q)') at={t_e1-1n}
.meas tran fails param='(d1_first < 0.5*vdda_first ? 1 : 0) + (d0_first < 0.5*vdda_first ? 1 : 0)'
.meas tran vdda_second find v(vdda) at={t_e2-1n}
.meas tran d1_second find par('v(xc0.q)-v(xc0.qb)') at={t_e2-1n}
.meas tran d0_second find par('v(xc1.qb)-v(xc1.q)') at={t_e2-1n}
.meas tran fails_second param='(d1_second < 0.5*vdda_second ? 1 : 0) + (d0_second < 0.5*vdda_second ? 1 : 0)'

* LRS after each restore
.meas tran x_lrs1_first find v(xm0r.s) at={t_e1+20n}
.meas tran x_lrs0_first find v(xm1l.s) at={t_e1+20n}
.meas tran lrs_first_kohm param='100-90*min(x_lrs1_first,x_lrs0_first)'
.meas tran x_lrs1 find v(xm0r.s) at={t_e2+20n}
.meas tran x_lrs0 find v(xm1l.s) at={t_e2+20n}
.meas tran lrs_after_kohm param='100-90*min(x_lrs1,x_lrs0)'
