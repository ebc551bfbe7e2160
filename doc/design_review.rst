.. ==========================================================================
.. design_review.rst : review of the plan, and the test or run for each find
.. ==========================================================================

==========================
Design review of the plan
==========================

1. Scope
========

The plan of the macro was reviewed in two rounds by reading, before any
circuit existed. The first round found seven faults (R1 to R7); a second
round found four cases (C1 to C4). A third round read the first circuit
and found eight more (D1 to D8). Each is entered below with its
severity, the failing case, the fix that was made and the test or run that
covers it, with its latest figure. Figures are from the schematic and name
the run that made them; a run at "every corner" is the full sign-off run
``signoff run signoff/nvsram.toml`` (section 5 gives its date).

Severity is high where a binding row would fail or stored data would be
lost, and medium where a run or a row could not be made as planned.

2. First round
==============

The table below gives the seven faults of the first round.

.. list-table::
   :header-rows: 1
   :widths: 4 6 28 26 36

   * - #
     - severity
     - failing case
     - fix
     - test or run, latest figure
   * - R1
     - high
     - A header sized for 2 mA leaves VDDA at 86 to 94% of VDD under the
       3 to 6 mA restore load, so the ramp never reaches 95%.
     - An 800 um PMOS switch (under 2.5% of VDD at 6 mA) with its ramp set
       by a Miller-held gate drive; nv_restore falls a fixed 1.2 us after
       pwr_en.
     - supply_ramp at every corner; restore_cell prints vdda_drop_mv at
       the end of restore. Latest (CI run, nominal): VDDA 18.7 mV below
       VDD at the end of restore in restore_cell at typical and 25.5 mV at
       ss_cold, against the 27 mV budget; the header bench drops 19.8 mV
       at 6 mA at ss_cold.
   * - R2
     - high
     - One restore tie carries the whole column, so the bitline lifts by
       about the LRS node's own level and the HRS/LRS ratio collapses.
     - A RESTORE tie of its own in every bl_driver; restore_cell carries
       the rest of the column (14 more cells, repeated instances) holding
       the opposite data.
     - restore_hrs50 with the column in place; restore_cell prints
       bl_lift_mv. Latest (CI run): bitline lift during the ramp 1.8 mV at
       typical and 2.7 mV at most (ff_hot), nominal; restore_hrs50 met at
       every corner over 40 seeds.
   * - R3
     - high
     - Restore decides in subthreshold, where PMOS mismatch and the LRS
       device's RESET-direction disturb eat the ratio.
     - Cross-coupled PMOS pair above 0.1 um2; a ramp steep through the
       decision; memristor devices on both sides in restore_cell, which
       restores twice.
     - restore_hrs50 and restore_hrs30 at every corner; restore_hold
       restores twice and prints fails_second and lrs_after_kohm. Latest
       (restore_hold at five corners, nominal): fails_second 0, LRS 28.3
       to 41.5 kOhm after the first restore and 38.3 to 60.4 kOhm after
       the second. restore_hrs50 met at every corner (CI run); the stretch
       row restore_hrs30 fails seed 15 at typ, ss_cold, sf_hot and
       fs_hot.
   * - R4
     - high
     - RESET through the NMOS switch is a source follower, so 12 ns leaves
       HRS short of 90 kOhm.
     - A wide switch; rows store_hrs and store_lrs of the project. The
       boosted switch wordline is not built yet.
     - store_hrs and store_lrs at every corner from the cycle benches.
       Latest at typical: least HRS 85.0 kOhm (store_hrs,
       pending; 77.4 kOhm at ss_cold), greatest LRS 10.43 kOhm (store_lrs,
       met where the runs finished). Both are now the same in all 16 words:
       the store holds the bitline tie for a whole phase (design failure
       notes, 1.12 and 1.15).
   * - R5
     - high
     - With pwr_en low and VDD up, precharged bitlines put VDD across a
       memristor and its off switch, which erodes HRS.
     - control takes pwr_en: while it is low, precharge is off, every
       bitline is tied to VSS and WL, SWL are low.
     - restore_hold holds VDD up with pwr_en low for 10 us before it
       restores; row hold_drift holds the HRS drift at 1% at most. Latest
       (five corners, nominal): 0.02 to 0.20%.
   * - R6
     - medium
     - A power cycle of the whole macro costs 15 to 90 min on one thread.
     - Budget of 25 min a cycle run with ``minutes = 45``; clk low outside
       reads and writes; the planted fault aims at sa_offset.
     - One cycle_checker run at typical on one thread, and the whole CI
       run, timed (design failure notes, section 2). Latest: a cycle run
       about 21 minutes on one thread (notes, 1.45) and 29 minutes under
       CI's load;
       CI on a fresh clone of 43cdb2b 73.3 minutes and 449 core-minutes on
       8 cores, against 240 (D7, out of reach, open).
   * - R7
     - medium
     - model_hrs cannot be met by one statistical threshold, since one
       seed's smallest restoring HRS moves by a factor 2 to 4.
     - The model bench bisects rhrs per seed and predicts it from that
       seed's latch imbalance.
     - model_hrs over 40 seeds at typ (model bench, CI run): the model
       within 8.32% of the transistors on every seed (worst seed 22:
       11.90 kOhm predicted, 10.98 kOhm bisected), against 15%.

3. Second round
===============

The table below gives the four cases of the second round and what became
of each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - case
     - fix
     - test or run, latest figure
   * - C1
     - A second power cycle without a new store compares a disturbed LRS
       with HRS, and nothing forbids it.
     - Every restore ends with a store of all 16 words (operations rule,
       and the sequencer's rule on the pending list). Held: fails_second
       is zero at typical but the LRS after two restores reaches 38.8 kOhm
       (nominal) and 60.1 kOhm (worst of 40 seeds) against a 50 kOhm HRS.
     - Project row restore_after_store (restore_cell.fails_after_store,
       40 seeds, every corner, HRS 50 kOhm). Latest: fails_after_store 0 in 40 seeds at typ,
       ff_hot, sf_hot and fs_hot (restore_cell run alone at every corner
       after its store followed control, design failure notes 1.18);
       pending at ss_cold (up to 1 fail a seed, with the slow ramp).
   * - C2
     - ramp_us counted the header's dead time, so a near step after a long
       delay would pass as a 1 us ramp.
     - ramp_us runs from VDDA at 5% to 95% of VDD in the cycle benches and
       restore_cell; ramp_delay_us is printed apart. Held.
     - supply_ramp (cycle_checker.ramp_us) and project row
       supply_ramp_total (pwr_en to 95%, at most 1.2 us). Latest at typical: ramp_us 0.536 us, delay
       0.092 us, total 0.629 us. supply_ramp is pending at ff_hot
       (0.253 us), sf_hot and fs_hot; supply_ramp_total at ss_cold
       (1.201 us).
   * - C3
     - The cell's write is never tested with mismatch, while the strong
       PMOS and the weak access NMOS both reduce write margin.
     - A one-cell bench, cell_write, writes both values with the macro's
       wordline pulse and then applies a store RESET.
     - Project rows write_mismatch (cell_write.write_fails) and
       reset_hold (cell_write.store_upsets), 40 seeds at every corner.
       Latest: no failed write and no upset in any of
       the 172 runs that ran through; 28 of the 200 runs stopped on
       timestep failures, so both rows stand on the pending list (design
       failure notes, 1.17).
   * - C4
     - Unreset sequencer outputs can raise swl and both bitlines while
       VDDA is still low, and SET every device of a word.
     - The sequencer's reset is asynchronous, held from before VDD rises,
       and forces pwr_en and every nv_* output low; tested with the clock
       stopped.
     - Not built yet: the rule stands in the sequencer's row of the
       pending list.

4. Review of the first circuit
==============================

A third round read the landed netlists, benches, notes and pending list of
the first circuit and found eight faults (D1 to D8); D9 came later from
power cycles of the macro at ff_hot with slow VDD ramps (extracted tile,
design failure notes, 1.55). The table below gives each with its fix and
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 6 28 26 36

   * - #
     - severity
     - failing case
     - fix
     - test or run, latest figure
   * - D1
     - high
     - restore_cell's 20 ns largest step decided marginal restores
       numerically (ss_cold, seed 7).
     - Every step from a restore's switch-wordline rise to its end is at
       most 1 ns (design failure notes, 1.24).
     - restore_cell at ss_cold, 40 seeds, HRS 50 and 30 kOhm, at 1 ns and
       at 0.5 ns: no pass or fail moved, no margin by more than 0.09 mV.
   * - D2
     - high
     - The Miller-ramped header spread 3.6 to 1 over the corners and left
       VDDA at 70% of VDD at the end of the restore at ss_cold.
     - A reference ramp from rppd and MIM that VDDA follows through an
       amplifier on the switch's gate (notes, 1.20 to 1.23).
     - Header bench at five corners, HRS 50 and 85 kOhm: ramp 0.570 to
       0.791 us, 95% within 0.972 us of pwr_en, phase margin 85 to 88
       degrees (rows header_ramp, header_ramp_light, header_ramp_total,
       header_stability); restore_cell's own rows restore_ramp and
       restore_ramp_total: 0.588 to 0.785 us and at most 0.965 us.
   * - D3
     - high
     - Restore decided on an eroded ratio at ss_cold: 4 of 40 seeds
       restored wrong.
     - Pull-up pair 0.8/0.35 (0.28 um2) and the steep ramp of D2;
       restore_cell prints the LRS device and the ratio at the decision.
     - restore_hrs50 at five corners, 40 seeds: no fail; least margin
       43.0 mV (sf_hot) of 100, ratio at the decision at least 1.82.
       The stretch row restore_hrs30 fails one seed (15) at typ, ss_cold,
       sf_hot and fs_hot. The smallest restoring HRS per seed, bisected on
       transistors by the model bench at typ with each cell holding the
       data its imbalance works against, runs from 10.1 to 31.4 kOhm
       (median 18.7) over the 40 seeds. The model predicts from it that one
       of 256 bits fails at HRS 50 kOhm with probability 0.0037 at typ and
       0.30 at ss_cold (records run), so the row's 40 seeds do not show the
       array's yield; this stands open as restore_yield.
   * - D4
     - medium
     - restore_cell's margin read at VDDA 0.4 V meant nothing at ss_cold,
       its fail count compared q with VDD/2, and a missing t95 voided all
       ss_cold runs.
     - Fails from the resolved latch; the margin is the split of a cell's
       nodes when their sum reaches 100 mV; t95 and the ramp figures may
       fail alone (notes, 1.24).
     - The least margin over the 40 seeds marks the one seed that fails
       at HRS 30 kOhm, at every corner.
   * - D5
     - medium
     - A fixed-ratio switch-wordline boost cannot serve both supply ends.
     - None built: a sweep of the switch-wordline level and three attempts
       show 90 kOhm in 12 ns out of reach at ss_cold under 1.65 V
       (notes, 1.29).
     - store_hrs stays open, best 90.0 kOhm at ss_cold with an ideal
       1.65 V rail; cell_write at every corner prints swl_max_v
       (1.337 V at most).
   * - D6
     - medium
     - Overlapping nv_set and nv_reset opened a switch on a floating
       bitline.
     - A pulse counts only while the other is low, and swlen opens only
       under the lone pulse's buffered tie (notes, 1.26).
     - cell_write's third store overlaps the pulses by 1 ns; row
       store_interlock (float_ns) at 0 over 40 seeds at every corner;
       1.08 ns with the old control.
   * - D7
     - medium
     - CI took about 560 core-minutes, beyond a 2-core machine's
       120 minutes.
     - restore_cell, cell_write and sa_offset made cheaper (notes, 1.25
       to 1.28); where a cycle run's time goes was found (notes, 2.1), but
       its cut could not be kept on the extracted tile (notes, 1.34).
     - .ci/run under /usr/bin/time on a fresh clone of 43cdb2b: 449
       core-minutes and 73.3 minutes on 8 cores, of which the ten cycle
       runs take 60% (notes, 2.5); three attempts recorded, out of reach
       with the locked rows' runs, open as ci_budget on the pending list.
   * - D8
     - low
     - Kit paths in benches, a bench in no configuration, sa_offset
       without the column's drains, the turn-on undershoot and the
       bitline dip after sae.
     - Kit paths removed; periphery_check removed; sa_offset carries the
       column's drains, and the sense amplifier's latch was doubled and its
       pair widened for the heavier bitline (notes, 1.40); undershoot
       removed by the header (notes, 1.23); dip traced (notes, 1.19).
     - Header bench: VDDA no lower than -1.3 mV at turn-on; read bench
       copy: the '1' node droops 5 mV at ss_cold under the dip; sa_offset
       sigma 7.45 to 9.94 mV over 40 seeds at the five corners (session
       run, notes 1.40), and the planted input-pair fault 20.6 mV at typ.
   * - D9
     - high
     - A power cycle at ff_hot with 2 ms VDD ramps loses 128 bits, and
       10 ms with pwr_en low erases the stored copy.
     - VDD ramps and wait bounded (datasheet, section 3.3).
     - As run in cycle_checker, restore_cell, restore_hold.

5. Rules measured by the kit's deck
===================================

The specification asks for the kit's rules LU.b (N+ within 20 um of a
substrate tie) and the wide-line spacing rules (Metal1 to TopMetal2) to be
measured as well. signoff's DRC check runs the kit's KLayout deck, which
holds both in its latch-up and metal rule sections; the project writes no
check that the sign-off makes. The drawn tile answers for them by design:
a substrate tie and an NWell tie in every cell row, and supply rails on
Metal3 at least 0.31 um from their neighbours. The tile passes the deck
with zero errors, and the planted fault (a patch that widens the VSS rail
to 0.22 um from the wordline) fails it on M3.e, the Metal3 wide-line rule,
as the tile configuration's fault check shows.

6. Runs
=======

The figures of the first two rounds come from these runs, all on the
schematic, on 2026-12-25:

- cycle_checker and cycle_inverse at typical, one thread each
  (``signoff sim signoff/nvsram.toml cycle_checker --corner typ --samples 0``);
- restore_cell at typical, nominal devices
  (``signoff sim signoff/nvsram.toml restore_cell --corner typ --samples 0``);
- the full sign-off run ``signoff run signoff/nvsram.toml`` at the five
  corners with 40 mismatch seeds where a row asks for them (78 minutes on
  8 cores), which ended SIGNOFF FAIL before the pending list held its
  misses; the CI run on a fresh clone repeated it with the same figures
  and ended SIGNOFF OPEN (4672 s).

The figures of the third round and the latest figures above come from the
runs of this issue's state: the CI run on a fresh clone of commit 046fd80
(``.ci/run``, five corners, 40 seeds where a row asks, tile extracted in
the cycle and read benches), restore_cell at ss_cold over 40 seeds at
1 ns and 0.5 ns steps, restore_hold at the five corners, and the header
and sa_offset runs named in the design failure notes. The figures of R7,
D3, D7 and D8 come from the CI run of commit 43cdb2b (``.ci/run`` on a
fresh clone, 2026-12-25) and the records run (``make records``).
