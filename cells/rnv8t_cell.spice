* ============================================================================
* rnv8t_cell.spice : Rnv8T bit cell, 6T latch with switch pair
* ============================================================================
* Memristors sit outside, from ml to bl and from mr to blb, so the tile can
* bring their terminals out as pins.

.subckt rnv8t_cell bl blb wl swl ml mr vdda vss

* cross-coupled pull-ups
* restore decides in subthreshold on this pair's Vt mismatch: 0.8/0.35
* (0.28 um2) brings its sigma from 9.6 to about 5.9 mV, where 0.8/0.13 lost
* 4 of 40 seeds at ss_cold; the longer gate also eases the write
xpu_q  q  qb vdda vdda sg13_lv_pmos w=0.8u l=0.35u
xpu_qb qb q  vdda vdda sg13_lv_pmos w=0.8u l=0.35u

* pull-downs
* twice the access device, for read SNM, and low enough in resistance that
* the SET current lifts a '0' node by less than 0.15 V
xpd_q  q  qb vss vss sg13_lv_nmos w=1.6u l=0.13u
xpd_qb qb q  vss vss sg13_lv_nmos w=1.6u l=0.13u

* access
* as strong as the pull-up, so that a write wins over a pull-up sized for RESET
xpg_q  bl  wl q  vss sg13_lv_nmos w=0.8u l=0.13u
xpg_qb blb wl qb vss sg13_lv_nmos w=0.8u l=0.13u

* memristor switches
* wide and short: in RESET each passes the '1' as a source follower
xsw_q  q  swl ml vss sg13_lv_nmos w=1.0u l=0.13u
xsw_qb qb swl mr vss sg13_lv_nmos w=1.0u l=0.13u

.ends rnv8t_cell
