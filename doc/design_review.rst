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
round found four cases (C1 to C4). Each is entered below with its
severity, the failing case, the fix that was made and the test or run that
covers it, with its latest figure. Figures are from the schematic and name
the run that made them; a run at "every corner" is the full sign-off run
``signoff run signoff/nvsram.toml`` (section 4 gives its date).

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
       the end of restore. @R1@
   * - R2
     - high
     - One restore tie carries the whole column, so the bitline lifts by
       about the LRS node's own level and the HRS/LRS ratio collapses.
     - A RESTORE tie of its own in every bl_driver; restore_cell carries
       the rest of the column (14 more cells, repeated instances) holding
       the opposite data.
     - restore_hrs50 with the column in place; restore_cell prints
       bl_lift_mv. @R2@
   * - R3
     - high
     - Restore decides in subthreshold, where PMOS mismatch and the LRS
       device's RESET-direction disturb eat the ratio.
     - Cross-coupled PMOS pair above 0.1 um2; a ramp steep through the
       decision; memristor devices on both sides in restore_cell, which
       restores twice.
     - restore_hrs50 and restore_hrs30 at every corner; restore_cell prints
       fails_second and lrs_after_kohm after two restores. @R3@
   * - R4
     - high
     - RESET through the NMOS switch is a source follower, so 12 ns leaves
       HRS short of 90 kOhm.
     - A wide switch; rows store_hrs and store_lrs of the project. The
       boosted switch wordline is not built yet.
     - store_hrs and store_lrs at every corner from the cycle benches.
       @R4@
   * - R5
     - high
     - With pwr_en low and VDD up, precharged bitlines put VDD across a
       memristor and its off switch, which erodes HRS.
     - control takes pwr_en: while it is low, precharge is off, every
       bitline is tied to VSS and WL, SWL are low.
     - restore_cell holds VDD up with pwr_en low for 10 us before it
       restores, and prints hrs_drift_pct. @R5@
   * - R6
     - medium
     - A power cycle of the whole macro costs 15 to 90 min on one thread.
     - Budget of 25 min a cycle run with ``minutes = 45``; clk low outside
       reads and writes; the planted fault aims at sa_offset.
     - One cycle_checker run at typical on one thread, and the whole CI
       run, timed (design failure notes, section 2). @R6@
   * - R7
     - medium
     - model_hrs cannot be met by one statistical threshold, since one
       seed's smallest restoring HRS moves by a factor 2 to 4.
     - The model bench bisects rhrs per seed and predicts it from that
       seed's latch imbalance.
     - Not built yet: model_hrs stands on the pending list.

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
       is zero at typical but lrs_after_kohm reaches 48 kOhm against a
       50 kOhm HRS.
     - Project row restore_after_store (restore_cell.fails_after_store,
       40 seeds, every corner, HRS 50 kOhm). @C1@
   * - C2
     - ramp_us counted the header's dead time, so a near step after a long
       delay would pass as a 1 us ramp.
     - ramp_us runs from VDDA at 5% to 95% of VDD in the cycle benches and
       restore_cell; ramp_delay_us is printed apart. Held.
     - supply_ramp (cycle_checker.ramp_us) and project row
       supply_ramp_total (pwr_en to 95%, at most 1.2 us). @C2@
   * - C3
     - The cell's write is never tested with mismatch, while the strong
       PMOS and the weak access NMOS both reduce write margin.
     - A one-cell bench, cell_write, writes both values with the macro's
       wordline pulse and then applies a store RESET.
     - Project rows write_mismatch (cell_write.write_fails) and
       reset_hold (cell_write.store_upsets), 40 seeds at every corner.
       @C3@
   * - C4
     - Unreset sequencer outputs can raise swl and both bitlines while
       VDDA is still low, and SET every device of a word.
     - The sequencer's reset is asynchronous, held from before VDD rises,
       and forces pwr_en and every nv_* output low; tested with the clock
       stopped.
     - Not built yet: the rule stands in the sequencer's row of the
       pending list.

4. Rules measured by the kit's deck
===================================

The specification asks for the kit's rules LU.b (N+ within 20 um of a
substrate tie) and the wide-line spacing rules (Metal1 to TopMetal2) to be
measured as well. signoff's DRC check runs the kit's KLayout deck, which
holds both in its latch-up and metal rule sections; the project writes no
check that the sign-off makes. The tile is not drawn yet, so neither rule
has been run on this design: the tile layout and the planted wide-line
spacing fault stand on the pending list.

5. Runs
=======

@RUNS@
