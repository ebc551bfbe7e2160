* ============================================================================
* sense_amp.spice : StrongARM bitline sense amplifier with output latch
* ============================================================================

.subckt sense_amp bl blb sae q vdd vss

* tail
xtail tail sae vss vss sg13_lv_nmos w=3.0u l=0.13u

* input pair
xin_l di_l bl  tail vss sg13_lv_nmos w=3.0u l=0.35u
xin_r di_r blb tail vss sg13_lv_nmos w=3.0u l=0.35u

* cross-coupled latch
xln_l out_l out_r di_l vss sg13_lv_nmos w=1.5u l=0.2u
xln_r out_r out_l di_r vss sg13_lv_nmos w=1.5u l=0.2u
xlp_l out_l out_r vdd  vdd sg13_lv_pmos w=1.0u l=0.2u
xlp_r out_r out_l vdd  vdd sg13_lv_pmos w=1.0u l=0.2u

* precharge
xpre_out_l out_l sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre_out_r out_r sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre_di_l  di_l  sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre_di_r  di_r  sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output buffers
xinv_set_p set   out_l vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinv_set_n set   out_l vss vss sg13_lv_nmos w=0.6u l=0.13u
xinv_rst_p reset out_r vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinv_rst_n reset out_r vss vss sg13_lv_nmos w=0.6u l=0.13u

* output latch
xq_p1  q_m  reset vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xq_p2  q  qb    q_m vdd sg13_lv_pmos w=1.0u l=0.13u
xq_n1  q  reset vss vss sg13_lv_nmos w=0.5u l=0.13u
xq_n2  q  qb    vss vss sg13_lv_nmos w=0.5u l=0.13u
xqb_p1 qb_m set   vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xqb_p2 qb q     qb_m vdd sg13_lv_pmos w=1.0u l=0.13u
xqb_n1 qb set   vss vss sg13_lv_nmos w=0.5u l=0.13u
xqb_n2 qb q     vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends sense_amp
