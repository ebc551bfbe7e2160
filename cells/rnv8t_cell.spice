* ============================================================================
* rnv8t_cell.spice : Rnv8T bit cell, 6T latch with switch pair
* ============================================================================
* Memristors sit outside, from ml to bl and from mr to blb, so the tile can
* bring their terminals out as pins.

.subckt rnv8t_cell bl blb wl swl ml mr vdda vss

* cross-coupled pull-ups
* 0.8/0.13 (0.104 um2) keeps the restore pair's Vt mismatch near 10 mV and
* sources the RESET current of an LRS device with about 0.2 V lost
xpu_q  q  qb vdda vdda sg13_lv_pmos w=0.8u l=0.13u
xpu_qb qb q  vdda vdda sg13_lv_pmos w=0.8u l=0.13u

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
