* ============================================================================
* sense_amp.spice : StrongARM bitline sense amplifier with output latch
* ============================================================================

.subckt sense_amp bl blb sae q vdd vss

* tail
* wide, so that the tail drops little; the decision takes about 0.5 ns at
* typ, a tenth of the read budget
xtail tail sae vss vss sg13_lv_nmos w=3.0u l=0.13u

* input pair
* 6 um2 each: Vt sigma of the pair's difference near 2.3 mV; long channel,
* so that the pair stays saturated while the bitlines fall and its gain
* divides the latch's mismatch. On the column's full bitline load the latch
* sets most of the offset (design notes)
xin_l di_l bl  tail vss sg13_lv_nmos w=12.0u l=0.5u
xin_r di_r blb tail vss sg13_lv_nmos w=12.0u l=0.5u

* cross-coupled latch
* 3.2 um2 NMOS and 1.6 um2 PMOS: the latch's own Vt mismatch is the larger
* source of offset, so its devices are long and wide; 2:1 N to P, so that the
* NMOS pair regenerates first
xln_l out_l out_r di_l vss sg13_lv_nmos w=8.0u l=0.4u
xln_r out_r out_l di_r vss sg13_lv_nmos w=8.0u l=0.4u
xlp_l out_l out_r vdd  vdd sg13_lv_pmos w=4.0u l=0.4u
xlp_r out_r out_l vdd  vdd sg13_lv_pmos w=4.0u l=0.4u

* precharge
* resets all four internal nodes within the 5 ns that sae is low
xpre_out_l out_l sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre_out_r out_r sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre_di_l  di_l  sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre_di_r  di_r  sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output buffers
* threshold skewed low (NMOS twice the PMOS): both latch nodes fall together
* at first, and only the losing side's output may rise
xinv_set_p set   out_l vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinv_set_n set   out_l vss vss sg13_lv_nmos w=0.6u l=0.13u
xinv_rst_p reset out_r vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinv_rst_n reset out_r vss vss sg13_lv_nmos w=0.6u l=0.13u

* output latch
* NOR pair, holds q while sae is low; series PMOS twice the NMOS width
xq_p1  q_m  reset vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xq_p2  q    qb    q_m vdd sg13_lv_pmos w=1.0u l=0.13u
xq_n1  q    reset vss vss sg13_lv_nmos w=0.5u l=0.13u
xq_n2  q    qb    vss vss sg13_lv_nmos w=0.5u l=0.13u
xqb_p1 qb_m set   vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xqb_p2 qb   q     qb_m vdd sg13_lv_pmos w=1.0u l=0.13u
xqb_n1 qb   set   vss vss sg13_lv_nmos w=0.5u l=0.13u
xqb_n2 qb   q     vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends sense_amp
