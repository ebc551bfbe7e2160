.. ==========================================================================
.. notes.rst : design failures met on the way, with cause and fix
.. ==========================================================================

=====================
Design failure notes
=====================

Each failure below was seen in a simulation of the macro or one of its
blocks at the typical corner, on the schematic. Each entry gives what was
seen, the cause and the fix that was made.

1. Failures
===========

1.1 Macro operating point left every latch metastable
------------------------------------------------------
The first cycle bench spent most of its time in the first nanoseconds. The
operating point had found all 256 latches at mid-supply, drawing 7.5 mA of
crowbar current, and the transient stopped with "timestep too small" when
the first edge upset them together. The cause is that a symmetric latch has
a valid DC solution at its balance point. The generated decks now start
every latch at 0 with ``.ic``, as a real array leaves power-up decided.

1.2 Restore bench took 90 s a sample
-------------------------------------
restore_cell simulates 14 us, most of it idle. ``.tran 1n`` caps the
largest step at 1 ns, so the idle time alone cost some 14,000 steps. The
deck now gives ``.tran 5n ... 0 20n``, which takes a sample in about 17 s
with the same restore figures.

1.3 Header ramp too slow, and VDDA drop too large
--------------------------------------------------
With a 80 um rhigh gate resistor the Miller ramp took 1.03 us from 5% to
95% of VDD, outside the supply ramp row. The resistor was shortened to
55 um (ramp 0.64 to 0.66 us at typical). With a 400 um switch VDDA sat
35 mV below VDD at the 5.8 mA restore load, more than the 2.5% budget of
the plan; the switch is now 800 um (19 to 21 mV).

1.4 Macro read took 225 s
--------------------------
The whole macro is about 13,000 equations of PSP devices. The default
sparse solver and reltol of 1e-4 cost 225 s for a 70 ns read. The macro
decks now use KLU with reltol 1e-3, which takes 100 s and moves the access
time by 3%.

1.5 RESET through the switch leaves HRS short of 90 kOhm
---------------------------------------------------------
The switch NMOS passes the '1' as a source follower, so the memristor sees
about VDD - Vtn in RESET. With the switch wordline at VDD, 12 ns of RESET
reaches 84 kOhm at typical in a one-cell run, against 90 kOhm for a
complete RESET. A switch wordline of 1.5 V reaches 90.5 kOhm. The boosted
switch wordline is not built yet, so the row store_hrs stays open.

1.6 Read SNM deck could not scale its forcing source
-----------------------------------------------------
The butterfly deck first set its forcing source from a control variable
read as ``$&vdd``, which is a parameter and not a vector, so every sweep
failed. The forcing is now an E-source scaled by ``{vdd}``, and the sweep
runs over a unit range with ``setscale``.

1.7 Sense-amplifier offset sigma above its row
-----------------------------------------------
The first StrongARM had a 3.0/0.35 um input pair and a 1.5/0.2 um latch
NMOS. Forty mismatch seeds at typ gave an offset sigma of 17.9 mV against
the 12 mV row (sa_offset run). Splitting the sizes in hand runs of twenty
seeds showed both sources matter: a larger pair alone gave 13.1 mV, a larger
latch alone 11.0 mV. The pair is now 8.0/0.5 um and the latch 4.0/0.4 um
NMOS and 2.0/0.4 um PMOS: 7.6 mV sigma over forty seeds at typ (sa_offset
run, schematic), and 6.4 to 7.1 mV at the four other process corners in
hand runs of twenty seeds at 25 C. The decision takes 0.44 to 0.49 ns.

1.8 Sense enable fired before the bitlines split
-------------------------------------------------
The read bench's waveform showed sae rising 23 ps after the selected
wordline, with the least bitline split at sae 31 mV, about two sigma of the
first sense amplifier's offset; the reads passed only because that sample
had no mismatch. The replica wordline was driven from the AND gate ahead of
the wlen buffer, so it led every real wordline by the buffer's delay, and
five replica cells pulled rbl down five times as fast as a bitline. The
replica row now hangs on the buffered wlen with four replica cells: in hand
runs of the read bench at typ, sae followed wl by 0.20 ns with a 505 mV
split (0.23 ns and 584 mV with three cells, 0.29 ns and 724 mV with two).

1.9 Cycle bench wrote no data: VDDA is not a node of the bench
---------------------------------------------------------------
The first cycle run at typical ended without cycle.txt: ``wrdata`` stopped
on ``v(vdda)``, which the bench's top level does not have, because VDDA is
made inside the macro by its header. The post script then failed on the
missing file, as it must. The generator now records ``v(xdut.vdda)`` in
both the data and the restore probes, and the schedule names that vector.

1.10 LRS eroded by two restores without a store
------------------------------------------------
restore_cell at typical with HRS at 50 kOhm (four samples) restored both
cells twice in a row. The LRS device of each cell took RESET-direction
charge before each decision: 22.8 to 34.2 kOhm after the first restore and
31.5 to 48.2 kOhm after the second, so a third power cycle would compare
nearly equal devices. The cause is the restore itself, not a block: any
current moves the charge-driven state. The fix is in the operations: every
restore ends with a store of all 16 words, and the row restore_after_store
holds a restore, store, power-off and restore sequence at zero failures.
The sequencer that makes this store is not built yet; its rule stands in
the pending list.

1.11 Supply ramp time counted the header's dead time
-----------------------------------------------------
The first ramp figure ran from pwr_en's rise to VDDA at 95% of VDD. The
header holds VDDA at zero until its gate passes the PMOS threshold, so
about 0.15 us of that figure was delay and not ramp, and a near step after
a long delay would have passed. ramp_us now runs from VDDA at 5% to 95% of
VDD in both cycle benches and restore_cell (0.64 to 0.66 us at typical in
restore_cell); the delay is printed apart as ramp_delay_us, and the
project's row supply_ramp_total holds pwr_en's rise to 95% below 1.2 us.

1.12 Store of one word eroded the words stored before it
---------------------------------------------------------
The first whole power cycle at typical (cycle_checker) read back every bit,
but the devices after store told another story: the LRS devices of word 15,
stored last, stood at 10.1 kOhm and those of word 0, stored first, at
27.2 kOhm, in equal steps from word to word; the HRS devices moved the
other way, from 89.7 to 85.1 kOhm. The cause is the bitline swing of each
word's store. An unselected cell's memristor node sits behind an off switch
with a femtofarad or two of junction and overlap capacitance, and follows
its bitline through the memristor: a fall from VDD to VSS for the next
word's RESET and the rise back for its SET push about 2 fC each way through
every unselected device. RESET needs less charge than SET (Qreset 0.11 pC,
Qset 0.26 pC) and the window slows each device near its own bound, so each
swing pair moves both states toward the middle, by about 1.3% of the state
range. The store now runs the RESET of every word first, with the bitlines
held at VSS, and then the SET of every word, with the bitlines at VDD: the
bitlines fall and rise once in the whole store, and each word still gets
12 ns of RESET and 25 ns of SET. store_pj adds a word's two windows. The
same charge moves with every write after the last store, one bitline per
column and write; the store is therefore the last operation before the
supply is cut, as the operations of the macro already ask.

1.13 Cycle benches ran their transient twice
---------------------------------------------
A cycle run at typical took 46 minutes on one thread against a budget of
25. ngspice in batch mode ran the deck's ``.tran`` once from the control
block, which writes the waveforms, and then again as the batch analysis;
the log held two "Initial Transient Solution" lines. The generated decks
now end their control block with ``quit``, which stops the second run and
keeps the measurements of the first.

1.14 Cycle run stopped at VDD rise
-----------------------------------
Once the decks quit after one transient, cycle_checker at typical stopped
at 1.534 us with "timestep too small ... trouble with node vdd", after
about 19 minutes. VDD stood near 0.5 V, VDDA at 0.10 V, and the periphery
was waking up: its gates cross their thresholds there together, and Newton
failed at the step the timestep control had taken over the VDD edge from
the 2 ns steps of the power-off. Three changes, each run alone to 1.7 us,
did not help: a smooth choice of direction in the memristor model (the
model keeps it), a 1 TOhm shunt on every memristor state node, and a
100 pF decoupling capacitor at VDD. A largest step of 0.5 ns carried the
run through (1.7 us in 1305 s against 1137 s to the failure), and so did
1 ns over the whole cycle. The generated decks now give
``.tran 0.1n ... 0 1n``: a whole cycle takes 24 minutes on one thread,
against 26.5 minutes with 0.5 ns, with the same bit counts and figures
within 4% (store_pj 58.1 against 56.0 pJ; ramp_us and store_hrs within
0.3%); section 2 gives the times.

1.15 SET phase of the store still eroded LRS, word by word
-----------------------------------------------------------
With RESET of every word before SET of every word (1.12), cycle_checker and
cycle_inverse at typical still read back every bit, but the LRS devices
after store stood at 10.1 kOhm for word 15, stored last, and 17.3 to
18.2 kOhm for word 0, in steps of about 0.5 kOhm a word; store_lrs asks for
11 kOhm at most. The HRS devices moved little (87.6 to 89.1 kOhm). The
cause was the 4 ns gap between two words' SET pulses: the SET tie let go of
the bitlines, while the switch wordline of the next word was already open,
since swlen stayed high for the whole store. Each bitline floated and was
pulled down through the next word's LRS device toward its '0' node, then
rose back to VDD with the next pulse, and every such swing pushed charge in
the RESET direction through the memristors of every unselected cell of the
column, as in 1.12. control now keeps the bitline tie of the phase, chosen
by an SR latch that nv_set sets and nv_reset resets, for the whole phase,
gaps included, and opens the switch wordline only while nv_set or nv_reset
is high. The bitlines then swing once in the whole store.
After the change, the LRS devices after store stand at 10.1 to 10.4 kOhm
in every word of both cycle benches at typical (store_lrs 10.43 kOhm), and
the HRS devices at 85.0 kOhm in every word of cycle_checker: store_hrs is
now set by the RESET through the switch alone (1.5).

1.16 VDDA undershoot as the header turns on (seen, not fixed)
--------------------------------------------------------------
The restore plot of cycle_checker at typical, read before its figures were
trusted, shows the array discharged at pwr_en (VDDA, Q and QB of both cells
within a few millivolts of VSS, the bitline tied) and then VDDA falling to
-0.127 V at 1719 ns, 29 ns after pwr_en, before it ramps. The cause is the
header: pwr_en releases the VDDA discharge device at once, and the switch's
gate, pulled down by the ramp resistor from VDD toward the switch's
threshold, couples its fall through the Miller capacitor into the floating
VDDA. No node of the array is disturbed by it: the latch nodes and the
bitlines stay at VSS, so no memristor carries current, and the well diodes
are forward biased by 0.13 V only. It is left for the header's next
revision, which should release the discharge device only once the switch
conducts.

1.17 Runs stopped by timestep failures at corners (open)
---------------------------------------------------------
The full sign-off run at every corner, with the 1 ns largest step of 1.14,
had 30 runs stop with "timestep too small": the fs_hot run of cycle_inverse
at VDD rise (1.535 us), 28 of the 200 cell_write runs (10 at ss_cold,
8 at typ, 5 at sf_hot, 4 at fs_hot, 1 at ff_hot) during the VDD or VDDA
ramp, and 3 of the 400 restore_cell runs. All but one name node vdd. Reruns
of the stopped cell_write runs, changing one thing at a time, found two
causes. The memristor model clamps its state to [0, 1] with min and max
before it computes the resistance, and every device of these benches
starts at a bound, on the kink of the clamp: without the clamp (the state's
window alone keeps it in range, and a floor of half of Ron guards the
resistance), 19 of the 28 runs went through. The other 9 went through only
when the header's gate-ramp resistor, the kit's rhigh (an r3_cmc model that
warns that its internal nodes exceed its vmax while the gate sits at VDD),
was replaced by a plain resistor of the same value, which the design may
not use (three of the nine were tried). With the clamp removed and a 1 nF
decoupling capacitor at VDD in the bench, 8 of the 9 went through; the
ninth (typ, seed 12) stopped still, at node vdd at 0.537 us, during the
VDDA ramp.
Neither fix has been run at every corner yet: the rows that lost runs stand
on the pending list with their figures, and the fix goes with the header's
revision for corners (a ramp current that does not hold rhigh at VDD
against the substrate while off, and the model without the clamp).

1.18 restore_cell stored as the control no longer does
-------------------------------------------------------
restore_cell drives its column's row drivers and bitline ties from its own
sources, since it has no control block. After the fix of 1.15 its store of
rows 0 and 1 still followed the old control: swlen high for the whole store
and the ties pulsed, so a row's switches stood open on a floating bitline
in each gap, the case 1.15 removed from the macro. restore_after_store
therefore judged a store that the macro no longer makes. The bench now
holds the RESET tie for the RESET phase and the SET tie for the SET phase,
and opens swlen only during each row's pulse, as control does. At typical
with nominal devices the figures did not move (fails_after_store 0, margin
16.4 mV); the rows at every corner were run again with restore_cell alone
(section 2).

1.19 Non-discharging bitline falls after the sense enable (seen, not traced)
----------------------------------------------------------------------------
A read at typical (the read bench, bit 0 of the word read at 55 ns, with
sae, bl0, blb0 and q0 written out) shows sae crossing VDD/2 at 56.07 ns with
bl0 at 0.714 V and blb0 at 1.195 V, a split of 481 mV, so the sense
amplifier decides after the bitlines have split, and q0 reads correctly.
Within about 0.15 ns after sae, though, blb0, which should stay at VDD, falls
to 0.86 V and is still there at 57 ns, the end of the window looked at. The read's figures do not
depend on it, and the cycle benches read every word back correctly after
such reads, but a 340 mV dip on the bitline of the
cell's '1' side costs read-disturb margin. Its cause has not been traced
yet; it is left open with the sense amplifier's next revision.

1.30 Cycle run time went into the edges, not the quiet stretches
------------------------------------------------------------------
A cycle run at typical took 1160 to 1180 s on one thread against a budget
of 10 minutes. A copy of cycle_checker that stops at each phase boundary
and prints ngspice's ``rusage`` (section 2.1) showed that the 64 accesses
took 770 s and the store 290 s, while the whole power cycle from pwr_en low
to the end of the restore, with its 1 ns steps through the power-off and
the hold, took 93 s. An iteration costs 20 ms, nine tenths of it in the
device loads, and every clock, address or pulse edge took 30 to 45 time
points of 20 to 50 ps for about a nanosecond. The cause is the charge
floor of the step control (chgtol, 1e-14 C by default), below the charge of
every small node of the periphery. A larger step through the quiet
stretches would save little, and the way to get it was checked and
dropped: a source with breakpoints every 1 ns in a window gave 4.5 time
points per ns against 1 with a 1 ns largest step, since ngspice cuts the
step to a tenth after each breakpoint.
A floor of 1e-13 C takes an access from 490 to 300 iterations, but over
the store it eroded the LRS devices of the words stored first (lrs_max
11.18 kOhm against 10.44 kOhm, store_hrs unchanged), so it is not used
where a memristor state is judged. The decks now raise the floor to
1e-13 C for the accesses before the store and the reads after the restore,
where only bits are judged, and set it back to the default from 10 ns
before the store to the first read after the restore. The control block
switches it at those two times, and the memristor states are measured
there, since a stop in the run voids ``.meas`` lines. At typical the
figures are those of the old deck within 0.2% (section 2.1), except
store_pj (55.6 against 58.1 pJ), which moves by as much with the step
alone: 57.6 pJ with the largest step halved, and 56.0 against 58.1 pJ in
1.14. With the largest step halved no bit and no other figure moved by
more than 0.3%. The run takes 943 s against 1160 s. The budget of
10 minutes is still missed: the store and the writes after it, at the
accuracy that the memristor states need, take about 470 s alone.

1.31 Memristor clamp on the kink where every device starts
-----------------------------------------------------------
The model clamped its state to [0, 1] with min and max before it computed
the resistance, and every device of the benches starts at a bound, on the
kink of the clamp. Together with the header's rhigh, this stopped runs
with "timestep too small" at node vdd (1.17): without the clamp, 19 of the
28 stopped cell_write runs went through. The clamp is gone: the window
alone keeps the state within [0, 1], since it closes at the bound that the
state runs toward, and a floor of half of Ron guards the resistance
against a wild Newton iterate. SET and RESET times at 1.2 V are unchanged
(19.0 and 8.0 ns), as are the store figures of cycle_checker at typical
(hrs_min_kohm 84.90, lrs_max_kohm 10.44 to the last digit, run to the end
of the store). With the old model and the raised charge floor, a run of cycle_checker
ended early, at 266 ns in the reads before the store; with the new model
it went through.
The fs_hot run of cycle_inverse, which had stopped at VDD rise, went
through with the new model and the deck of 1.30 (907 s): restore_errors 0,
lrs_max_kohm 10.39, ramp_us 0.449. The header's rhigh did not stop it.
The stopped cell_write and restore_cell runs of 1.17 have not been run
again with the new model.

2. Run times
============

Times of the runs of 2026-12-25, on this machine (8 cores), from the
schematic. The budgets are those of the design review (R6): 25 minutes a
cycle run on one thread, and CI at most 100 minutes, aiming at 30.

- cycle_checker at typical, one thread: 1443 s (24.1 minutes) with a 1 ns
  largest step, 1590 s with 0.5 ns; cycle_inverse 1429 s. Within budget.
- restore_cell at typical, one sample: about 25 s; restore_cell alone at
  the five corners, 40 seeds, HRS at 50 and 30 kOhm (400 runs, 8 cores):
  about 21 minutes.
- The full sign-off run ``signoff run signoff/nvsram.toml``: 4684 s
  (78 minutes), of which the rows took 4277 s and the planted fault 406 s.
  Ten cycle runs of about 24 minutes and 1,000 cell-bench samples on eight
  cores set it.
- CI, ``.ci/run`` on a fresh clone with an empty HOME: 4672 s
  (78 minutes), ending SIGNOFF OPEN with every failure on the pending list.
  That run was of the commit before the restore_cell change of 1.18; CI has
  not been run whole since, and restore_cell was run alone instead.

The whole CI run is within the 100-minute budget but well above the aim of
30 minutes, and this is recorded as a miss of the aim. The design review
(D7) has since set CI at most 240 core-minutes and a cycle run at most
10 minutes on one thread.

2.1 Cycle run by phase
----------------------
The table below gives the cost of each phase of cycle_checker at typical,
on the schematic, with the old deck (1 ns largest step, default charge
floor) and the clamped memristor model. The run was a copy of the deck
that stops at each boundary and prints ``rusage``; it took 1181 s. Time
points include the rejected ones, which are counted apart.

=========================  ============  ======  ==========  ======  ========
Phase                      ns            s       iterations  points  rejected
=========================  ============  ======  ==========  ======  ========
operating point, idle      0-20          27.4    411         32      0
write checkerboard         20-180        183.0   8332        2033    348
read                       180-340       200.7   9931        2368    503
store, 16 words            340-1060      286.5   13909       3558    467
write inverse              1060-1220     181.7   8435        2044    352
pwr_en low, VDD fall       1220-1330     10.2    522         173     17
VDD off                    1330-1530     9.0     427         203     0
VDD rise                   1530-1540     2.6     121         20      4
wait, nv_restore           1540-1690     10.5    466         195     9
header ramp                1690-2400     32.3    1532        730     3
hold after the ramp        2400-2890     22.3    993         493     0
idle                       2890-2910     6.5     279         75      13
read after restore         2910-3080     201.9   10035       2415    531
whole run                  0-3080        1174.5  55393       14339   2247
=========================  ============  ======  ==========  ======  ========

An iteration costs 20 to 23 ms in the transient, of which the device loads
take nine tenths, and 67 ms in the operating point. The runs that set the
charge floor by phase (1.30) are listed below, each at typical on one
thread.

=====================================================  ======  ==========
Run                                                    s       lrs_max
=====================================================  ======  ==========
old deck, old model (signoff sim)                      1160    10.44
floor 1e-13 C everywhere, new model (signoff sim)      788     11.17
floor 1e-13 C to 1040 ns, new model, to 1065 ns        470     11.18
floor 1e-13 C to 330 ns, new model, to 1065 ns         579     10.44
default floor, new model, to 1065 ns                   703     10.44
committed deck, new model (signoff sim)                943     10.44
=====================================================  ======  ==========

The figures of cycle_checker at typical from the whole runs are compared
below: the old deck with the old model, the committed deck with the new
model, and the same with a largest step of 0.5 ns over the whole cycle,
which halves it in the restore window and in every store pulse.

==================  ========  =========  ===========
Figure              old deck  committed  step 0.5 ns
==================  ========  =========  ===========
errors              0         0          0
restore_errors      0         0          0
store_pj            58.09     55.59      57.64
ramp_us             0.5342    0.5342     0.5342
ramp_total_us       0.6277    0.6277     0.6277
hrs_min_kohm        84.90     85.04      84.81
lrs_max_kohm        10.44     10.44      10.43
lrs_after_kohm      35.23     35.22      35.19
hrs_after_min_kohm  99.51     99.51      99.51
run time, s         1160      943        993
==================  ========  =========  ===========

2.2 Cost of CI by bench
-----------------------
The table below gives each bench's runs in one CI run (corners, samples
and points of its rows in signoff/nvsram.toml and the limits it includes,
rows of one bench at one corner, sample and point sharing a run), the time
of one run at typical without mismatch (``signoff sim ... --corner typ
--samples 0``, wall time on one thread), and the core-minutes that
follow. The planted fault reruns sa_offset's row at every corner.

==============  =====================================  ======  ============
Bench           runs in CI                             s       core-minutes
==============  =====================================  ======  ============
cycle_checker   5 corners                              943     79
cycle_inverse   5 corners                              906     76
read            5 corners                              93      7.7
restore_cell    5 corners x 40 seeds x 2 HRS values    21      139
cell_write      5 corners x 40 seeds                   25      84
sa_offset       5 corners x 40 seeds, and the fault    9.8     65
snm             5 corners x 40 seeds at 1.08 V         1.3     4.3
all                                                            455
==============  =====================================  ======  ============

Corners and mismatch samples move these times, so the figures are an
estimate of CI, not a measurement of it. On two cores the cell benches
with 40 seeds (restore_cell, cell_write and sa_offset with its fault,
288 core-minutes) cost more than the ten cycle runs (155), and CI stays
above 240 core-minutes even with cycle runs of 10 minutes. On two cores
the whole takes about 230 minutes.
