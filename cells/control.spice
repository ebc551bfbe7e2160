* ============================================================================
* control.spice : mode gating, clock phases and replica sense timing
* ============================================================================

.subckt control clk we nv_store nv_set nv_reset nv_restore pwr_en pre_b wlen swlen swlall sae wen set_en reset_en res_en vdd vss

* ----------------------------------------------------------------------------
* input decode
* ----------------------------------------------------------------------------

* complements
* _1 drive: each feeds one or two gates
xinv_we      we_b      we         vdd vss sg13g2_inv_1
xinv_restore restore_b nv_restore vdd vss sg13g2_inv_1

* normal mode: powered and no nv operation
xnormal   normal   nv_store nv_restore vdd vss sg13g2_nor2_1
xnormal_b normal_b pwr_en   normal     vdd vss sg13g2_nand2_1

* clock phases
* clk_late holds the precharge off until the wordline has fallen, and
* delays wlen until the precharge is off
xclk_gated clk_gated clk       pwr_en normal vdd vss sg13g2_and3_1
xclk_late  clk_late  clk_gated vdd    vss        sg13g2_dlygate4sd1_1

* ----------------------------------------------------------------------------
* precharge
* ----------------------------------------------------------------------------

* precharge off in every mode but normal, and until the VSS ties and the
* switch wordlines have let go; they enter from the output buffers, so the
* bitlines never see VDD against a tie or an open memristor
xtie    tie    res_en    reset_en swlen swlall vdd vss sg13g2_or4_1
xpre_or pre_or normal_b  clk_gated clk_late tie vdd vss sg13g2_or4_1

* _8 drive: 16 columns of 2.5 um precharge gate and the wire, about 80 fF
xpre_buf pre_b pre_or vdd vss sg13g2_buf_8

* ----------------------------------------------------------------------------
* wordline and write enables
* ----------------------------------------------------------------------------

* the wordline waits for pre_b itself, so no row opens on a precharged column
xwlen_and wlen_and clk_gated clk_late pre_b vdd vss sg13g2_and3_1
xwen_and  wen_and  clk_gated clk_late pre_b we vdd vss sg13g2_and4_1

* _4 drive: 17 row gates of 3.5 um (16 rows and the replica) and the wire,
* about 85 fF
xwlen_buf wlen wlen_and vdd vss sg13g2_buf_4

* _8 drive: 16 columns of 4 um write-driver gate and the wire, about 90 fF
xwen_buf wen wen_and vdd vss sg13g2_buf_8

* ----------------------------------------------------------------------------
* replica column and sense enable
* ----------------------------------------------------------------------------

* replica row
* a real row driver on the buffered wlen, into a real row's gate load, so
* that rwl rises with a selected wordline at every corner. Driven from
* wlen_and, ahead of the wlen buffer, rwl led wl by the buffer's delay and sae
* fired with the bitlines split by only 31 mV (design notes)
xrep_row  vdd wlen vss vss rwl rep_swl vdd vss wl_driver
xrep_load vss rwl vss vss sg13_lv_nmos w=21.6u l=0.13u ng=27
crep_wl   rwl vss 9.6f

* replica bitline
* the column's own bl_driver, write_driver and idle sense_amp, 16 access drains, 16 switch
* drains behind the memristors and 40 um of wire, as on bl
xrep_pre rbl rblb rep_pre_b vss vss vss vdd vss bl_driver
xrep_wd  rbl rblb vss vss vdd vss write_driver
xrep_sa  rbl rblb vss rep_out vdd vss sense_amp
crep_bl  rbl vss 8f

* replica precharge, independent of pwr_en so that rbl never floats
xrep_pre_or rep_pre_b clk_gated clk_late vdd vss sg13g2_or2_1

* replica cells
* four stacks sized as in the cell, so rbl falls four times as fast as a
* read bitline; sae then rises about 0.2 ns after wl, with the bitlines split
* by about 0.5 V at typ, over forty sigma of the sense amplifier's offset
xrep_pg1 rbl    rwl rep_q1 vss sg13_lv_nmos w=0.8u l=0.13u
xrep_pd1 rep_q1 vdd vss    vss sg13_lv_nmos w=1.6u l=0.13u
xrep_pg2 rbl    rwl rep_q2 vss sg13_lv_nmos w=0.8u l=0.13u
xrep_pd2 rep_q2 vdd vss    vss sg13_lv_nmos w=1.6u l=0.13u
xrep_pg3 rbl    rwl rep_q3 vss sg13_lv_nmos w=0.8u l=0.13u
xrep_pd3 rep_q3 vdd vss    vss sg13_lv_nmos w=1.6u l=0.13u
xrep_pg4 rbl    rwl rep_q4 vss sg13_lv_nmos w=0.8u l=0.13u
xrep_pd4 rep_q4 vdd vss    vss sg13_lv_nmos w=1.6u l=0.13u

* idle access drains, 12 of the cell's 0.8 um
xrep_off1  rbl vss vss vss sg13_lv_nmos w=0.8u l=0.13u
xrep_off2  rbl vss vss vss sg13_lv_nmos w=0.8u l=0.13u
xrep_off3  rbl vss vss vss sg13_lv_nmos w=0.8u l=0.13u
xrep_off4  rbl vss vss vss sg13_lv_nmos w=0.8u l=0.13u
xrep_off5  rbl vss vss vss sg13_lv_nmos w=0.8u l=0.13u
xrep_off6  rbl vss vss vss sg13_lv_nmos w=0.8u l=0.13u
xrep_off7  rbl vss vss vss sg13_lv_nmos w=0.8u l=0.13u
xrep_off8  rbl vss vss vss sg13_lv_nmos w=0.8u l=0.13u
xrep_off9  rbl vss vss vss sg13_lv_nmos w=0.8u l=0.13u
xrep_off10 rbl vss vss vss sg13_lv_nmos w=0.8u l=0.13u
xrep_off11 rbl vss vss vss sg13_lv_nmos w=0.8u l=0.13u
xrep_off12 rbl vss vss vss sg13_lv_nmos w=0.8u l=0.13u

* switch drains
* 16 of the cell's 1.0 um, tied straight to rbl; through the memristors they
* load bl a little less, which makes sae late rather than early
xrep_sw rbl vss vss vss sg13_lv_nmos w=16u l=0.13u ng=16

* detector
* bl falls about 3 mV/ps at typ, so every stage after rbl adds split: one
* NOR stage drives the sae line itself. sae_block is low only in a read
xsae_block sae_block clk_gated we_b vdd vss sg13g2_nand2_2

* 16 um PMOS in series: a rise near 60 ps into 16 sense amplifiers of about
* 7 fF and the wire; the strong pull-up trips it near 0.7 V on rbl
xsae_pblock sae_mid sae_block vdd     vdd sg13_lv_pmos w=16u l=0.13u ng=4
xsae_prbl   sae     rbl       sae_mid vdd sg13_lv_pmos w=16u l=0.13u ng=4
xsae_nrbl   sae     rbl       vss     vss sg13_lv_nmos w=2.0u l=0.13u
xsae_nblock sae     sae_block vss     vss sg13_lv_nmos w=4.0u l=0.13u

* ----------------------------------------------------------------------------
* store, power-off and restore
* ----------------------------------------------------------------------------

* store: powered, nv_store and no restore
xstore     store     pwr_en nv_store restore_b     vdd vss sg13g2_and3_1

* store phase: an SR latch chooses the bitline tie, which then holds for the
* whole phase, gaps between words included; a bitline left floating in a gap
* swung with the next word's data and pushed charge through every unselected
* memristor (design notes). A pulse counts only while the other is low, so
* overlapping nv_set and nv_reset keep the phase and its tie as they were
* _1 drive: each of these gates feeds one or two gates or one output buffer
xset_req   set_req   nv_reset nv_set               vdd vss sg13g2_nor2b_1
xreset_req reset_req nv_set   nv_reset             vdd vss sg13g2_nor2b_1
xph_set    set_ph    reset_req reset_ph            vdd vss sg13g2_nor2_1
xph_reset  reset_ph  set_req  set_ph               vdd vss sg13g2_nor2_1
xset_and   set_and   store    set_ph   pre_b       vdd vss sg13g2_and3_1
xreset_and reset_and store    reset_ph pre_b       vdd vss sg13g2_and3_1

* the switch wordline of the addressed word opens only while its own pulse
* is alone and the buffered tie of that phase already holds the bitlines; it
* closes as the pulse ends or the other pulse arrives, before the tie lets go
xpulse_b   pulse_b   set_req  set_en   reset_req reset_en vdd vss sg13g2_a22oi_1
xpulse     pulse     pulse_b                      vdd vss sg13g2_inv_1
xswlen_and swlen_and store    pulse    pre_b       vdd vss sg13g2_and3_1

* RESTORE tie while unpowered or restoring, once the precharge is off
xrestore_req restore_req pwr_en     restore_b vdd vss sg13g2_nand2_1
xres_and     res_and     restore_req pre_b    vdd vss sg13g2_and2_1

* output buffers
* _8 for set_en: 16 columns of 6 um inverter gate, about 110 fF
* _4 for the others: 16 gates of 1.5 um to 4 um and the wire
xswlen_buf  swlen    swlen_and  vdd vss sg13g2_buf_4
xswlall_buf swlall   nv_restore vdd vss sg13g2_buf_4
xset_buf    set_en   set_and    vdd vss sg13g2_buf_8
xreset_buf  reset_en reset_and  vdd vss sg13g2_buf_4
xres_buf    res_en   res_and    vdd vss sg13g2_buf_4

.ends control
