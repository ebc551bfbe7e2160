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

1.19 Non-discharging bitline falls after the sense enable
----------------------------------------------------------
A read at typical (the read bench, bit 0 of the word read at 55 ns) shows
sae crossing VDD/2 with the bitlines split by about 0.5 V, and then blb0,
which should stay at VDD, falling to 0.83 V about 1.2 ns later. The cause
is the sense amplifier's input pair (8.0/0.5 um, about 34 fF of gate each):
as sae pulls the tail down, the pair's channels form and draw their charge
from the floating bitlines, about 16 fC against some 50 fF of bitline. The
dip does not reach the cell. A copy of the read bench with four more
measures on that bit (its '1' node on blb0) gave, over 55 to 60 ns:

.. list-table::
   :header-rows: 1

   * - corner
     - blb0 least (V)
     - '1' node least (V)
     - '0' node most (mV)
   * - typ, 1.20 V
     - 0.828
     - 1.191
     - 100
   * - ss_cold, 1.08 V
     - 0.789
     - 1.075
     - 71
   * - ff_hot, 1.32 V
     - 0.864
     - 1.296
     - 145

The '1' node droops by 5 mV at ss_cold and 24 mV at ff_hot, because the
access device sees only the dipped bitline on its source and the pull-up
holds the node; the '0' node's read bump is larger and is what the read
SNM row covers. The dip is therefore left as it is.

1.20 Header ramp spread 3.6 to 1 over the corners
--------------------------------------------------
The Miller-ramped header took 0.253 us from 5% to 95% of VDD at ff_hot,
and at ss_cold under restore_cell's 5.8 mA load VDDA was only 70% of VDD
when the restore ended. The gate was pulled down by (VDD - Vsg) over an
rhigh resistor into the Miller capacitor, so the slope moved with VDD, the
PMOS threshold, the rhigh sheet (25% at the resistor corners, -2300 ppm/K)
and the load, which sets the plateau's Vsg. The header now follows a
reference ramp. A Thevenin source of 3/8 of VDD built from rppd charges a
4.1 pF MIM with a time constant of 0.64 us, and an amplifier on the
switch's gate holds a quarter of VDDA on it, so VDDA passes 95% of VDD at
0.63 of the reference's end value. The ramp follows only the rppd and MIM
product (each 10% at its corners, rppd 170 ppm/K). At the five corners
and HRS 50 and 85 kOhm (header bench, schematic) the ramp takes 0.570 to
0.791 us and VDDA reaches 95% of VDD 0.617 to 0.972 us after pwr_en.
restore_cell with nominal devices gives 0.662 us (0.782 us in total) at
typical and 0.785 us (0.965 us) at ss_cold.

1.21 Amplifier could not drive the switch's gate up
----------------------------------------------------
The first amplifier of 1.20 was a five-transistor stage with its PMOS pair
feeding the gate. Its output could rise no higher than the pair's tail,
about 0.75 V at typical, while the switch needs its gate between 0.7 and
0.9 V through the ramp, so VDDA ran 0.5 V ahead of the reference just
after pwr_en. While pwr_en was low the pair also conducted from the gate through
the mirror's diode, holding the gate 87 mV below VDD with tens of
microamperes of standing current. The pair now drives the gate through
NMOS and PMOS mirrors, which swing from rail to rail and have no path from
the gate to VSS while the bias is off.

1.22 Amplifier offset saturated the loop at no load
----------------------------------------------------
The loop bench found no unity-gain crossing at ff_hot and sf_hot with VDDA
held at 0.95 of VDD and no load. The output mirrors, at 1 um length, saw
their drains at the gate (about 0.85 V) and their diodes near 0.45 V, and
the difference in channel-length modulation set VDDA about 50 mV high, so
the switch was fully on and the loop saturated. The mirrors are now 2 um
long, and the phase margin is 85 to 88 degrees at every corner and point.

1.23 VDDA undershoot and rhigh of 1.16 and 1.17 removed
--------------------------------------------------------
The undershoot of 1.16 came from the gate's fall through the Miller
capacitor into a VDDA that the discharge device had just released. VDDA
is now held at VSS by an NMOS driven from the switch's own gate, which
releases it only as the gate falls through the switch's threshold and also
discharges VDDA after pwr_en falls (within 11 ns at every corner). The
header bench finds VDDA no lower than -1.3 mV at turn-on at every corner
and load. The header holds no rhigh resistor, so the second cause of the
timestep failures in 1.17 is gone from it. cell_write and the cycle benches
have not been rerun at the corners with this header.

1.24 restore_cell judged restores it had not resolved
--------------------------------------------------------
restore_cell stepped at most 20 ns outside its restores and inside them,
read its margin at VDDA = 0.4 V, where at ss_cold the latch had not yet
moved (0.1 to 0.4 mV for cells that restored), and counted a fail by
comparing q with VDD/2 after a measure of t95 that the slow ramp never
reached, which voided all 40 ss_cold runs. Three changes were made. Every
step from a restore's switch-wordline rise to its end is now at most 1 ns,
and halving it (0.5 ns) at ss_cold moved no pass or fail in 80 runs
(40 seeds at HRS 50 and 30 kOhm) and no margin by more than 0.09 mV. A
fail is read from the resolved latch: the right node must lead the wrong
one by half of VDDA at the end of the restore. The margin is the split of
a cell's nodes at the moment their sum first reaches 100 mV, which is the
same measure at every corner. At 40 mV a cell can still lead the right way
and then lose (seed 15 at ss_cold, HRS 30 kOhm: +3.5 mV at a 40 mV sum,
-38 mV at 100 mV, restored wrong). With 100 mV, the least margin of the 40
ss_cold seeds marks the one seed that fails at HRS 30 kOhm. t95 and the
ramp figures that rest on it may fail without voiding the restore figures,
and fail their own rows (restore_ramp, restore_ramp_total).

1.25 restore_cell cost 53 s a run with 1 ns steps
--------------------------------------------------
With 1 ns steps the 14 us bench took 53 s at typical on one thread; its
400 runs (five corners, 40 seeds, HRS 50 and 30 kOhm) would have cost
350 core-minutes of CI alone. Most of the steps fell in the 10 us hold
with VDD up and pwr_en low, and in the second restore without a store.
The hold and the second restore now form their own bench, restore_hold,
run once a corner with nominal devices; restore_cell keeps the first
restore, a store of rows 0 and 1, power-off and the restore after the
store. The 14 row drivers of the idle rows became one driver on their 14
switch gates, fewer than a real row's 16 gates and wire, so the edge is
no slower than in the macro. A run now takes 12 s at typical.

1.26 Overlapping store pulses opened a switch on a floating bitline
--------------------------------------------------------------------
cell_write's third store raises nv_set 1 ns before nv_reset falls. With
the first store logic both pulses high drove both phase latches low, so
neither tie held the bitlines, while swlen (store and either pulse) kept
the switch wordline up: the switch stood open on a floating bitline for
1.08 ns at typical (float_ns, cell_write run with the old control). A
pulse now counts only while the other is low (nor2b gates ahead of the
phase latch), so an overlap keeps the phase and its tie as they were, and
swlen opens only while a lone pulse's buffered tie holds. float_ns is 0
and the row store_interlock holds it at every corner over 40 seeds.

1.27 sa_offset lacked the column's drains and cost 15 s a run
--------------------------------------------------------------
The offset bench named the kit by an absolute path and loaded its
bitlines with access drains only. It now takes the kit from signoff and
carries the column's idle bl_driver, write_driver and 16 switch drains on
each bitline. Its bisection took 12 transients with a 5 ps largest step,
15 s a run; with 10 steps (0.2 mV resolution) and a 20 ps largest step a
run takes about 5 s, and four seeds at typical moved by at most 0.15 mV
against the 5 ps step.

1.28 cell_write cost 29 s a run
--------------------------------
cell_write spent most of its time in the writes and stores with reltol
1e-4, about 2 ms a Newton iteration over the control block, its replica
column and the cell's column. With reltol 1e-3 a run takes 13 s at
typical; write_fails stays 0, flip_ps moves by 2 ps, the '1' node's least
level in RESET by 3 mV and hrs_min_kohm by 1.5% (one nominal run each way).
The 20 ns largest step it kept then stopped every ss_cold run (1.31).
VDDA now comes from VDD through the header's 4 Ohm
on-resistance, since the header's ramp is judged in its own bench and in
restore_cell.
1.29 RESET to 90 kOhm out of reach at ss_cold under the 1.65 V ceiling
----------------------------------------------------------------------
The boosted switch wordline of 1.5 was sized first from a sweep. A copy of
cell_write, not committed, drove the switch wordline of row 0 from an ideal
rail at the swept level through an ideal level shift, and read
hrs_min_kohm after the RESET from LRS (nominal devices, schematic,
reltol 1e-4). The table gives HRS in kOhm against that level.

=========  =====  =======  ======  ======  ======
level (V)  typ    ss_cold  ff_hot  sf_hot  fs_hot
=========  =====  =======  ======  ======  ======
VDD        83.1   74.4     88.9    79.4    81.4
1.30       85.7   82.6     88.6    85.7    86.9
1.40       87.9   85.3     90.2    87.7    88.7
1.50       89.7   87.5     91.6    89.3    90.0
1.55       90.4   88.5     92.2    90.0    90.4
1.60       91.1   89.3     92.8    90.5    90.7
1.65       91.8   90.0     93.3    90.8    90.9
=========  =====  =======  ======  ======  ======

90 kOhm needs 1.52 V at typ, 1.39 V at ff_hot, 1.50 V at fs_hot, 1.55 V
at sf_hot and 1.65 V at ss_cold, where it is reached with the rail
exactly at the ceiling. The switch sets the limit. It passes the '1' as a
source follower, and at -40 C on slow devices its threshold, raised by
the body effect with its source near 0.8 V, leaves 0.82 V on average
across the device with 1.65 V on its gate. The '1' node is not the limit:
a pull-up of 1.6/0.35 in place of 0.8/0.35 held the node at 911 mV
instead of 755 mV during RESET, and HRS moved by 0.2 kOhm. A level held
equal at every corner would have to sit at 1.65 V at ss_cold, with
nothing left for the generator's tolerance, the switch's mismatch or the
edge overshoot of 1.30, so the boost was not built. Three attempts were
recorded, each at ss_cold with nominal devices:

1. The switch wordline alone, 1.30 to 1.65 V (table): 90.0 kOhm at
   1.65 V, while v(swl0) peaked at 1.71 V on the copy's lightly loaded
   line.
2. A wider switch with the boost: 2.0/0.13 gives 89.8 kOhm at 1.60 V and
   90.4 kOhm at 1.65 V, and 3.0/0.13 gives 89.9 and 90.3 kOhm. Width
   lowers the overdrive, which counts early in the pulse while the
   current is large. Near HRS the current is a few microamperes and the
   drop is the threshold itself, so width buys under 1 kOhm.
3. A negative RESET bitline with the switch wordline at 1.55 V: the RESET
   tie's source at -0.1 V gives 90.4 kOhm and at -0.2 V 92.0 kOhm. At
   ff_hot, with the switch wordline at VDD and the tie's source held at
   -0.2 V through the whole bench, the switches and access devices of
   the unselected cells conduct (gate at 0 V, source below it), and their
   LRS devices end the bench at 35.4 kOhm instead of 17.4 kOhm. The
   negative rail would also have to sink the RESET current of 16 columns,
   about 1 mA at the start of each pulse.

The row store_hrs stays open with 90.0 kOhm at ss_cold as its best
figure, reached only with an ideal rail at 1.65 V. Closing it needs a
switch that asks for less gate drive at -40 C, or a longer RESET pulse or
a lower HRS target at ss_cold, which the specification would have to
allow. The same sweep with cell_write's former settings (reltol 1e-3,
largest step 20 ns) read about 1 kOhm higher (90.6 against 89.7 kOhm at
1.50 V at typ), which matters for any figure judged this close to
90 kOhm (1.31).

1.30 Switch wordline overshoot in cell_write
--------------------------------------------
cell_write's row 0 held only the cell under test, so swl0 carried two
switch gates on a driver sized for 32. As the driver turned off, the
rising edge on its output devices' gates coupled through their overlap
into the light line, which rose 77 mV above VDD at typ (1.277 V) before
the NMOS pulled it down, and 45 to 65 mV above a boosted rail in the
sweep of 1.29. The bench now loads swl0 with the switch gates of the
other 15 cells of the row (one kit NMOS of 15 fingers) and prints the
largest v(swl0) of the run as swl_max_v: 1.219 V at typ, 1.112 V at
ss_cold, 1.336 V at ff_hot, 1.097 V at sf_hot and 1.093 V at fs_hot
(nominal, schematic, with the step of 1.31). No row holds it yet, since
no boost is built and the line cannot pass VDD by more than its edges.
wl0 still carries one cell's access gates.

1.31 cell_write stopped at every ss_cold run
--------------------------------------------
With reltol 1e-3 and a largest step of 20 ns, every cell_write run at
ss_cold, nominal and all 40 seeds, stopped at 85.6 ns in the VDD ramp
with "timestep too small" at node vdd, so write_mismatch, store_interlock
and reset_hold had no value there. At ff_hot 5 of 40 runs stopped, and 6
at other seeds once the switch wordline load of 1.30 was added. Run alone
at ss_cold, the deck went through with reltol 1e-4 (37 s) and with
reltol 1e-3 and a largest step of 1 ns or 2 ns (18 s). A transient
iteration limit of 100, the trapezoidal method, reltol 3e-4, a 1 nF
capacitor at VDD and a 50 ns ramp did not help. The 20 ns step also read
hrs_min_kohm 1.0 kOhm high at typ (84.1 against 83.1 kOhm with 1 ns, and
83.05 kOhm with reltol 1e-4). The bench now gives ``.tran 0.5n ... 0 1n``,
and a run takes 15 to 17 s at the five corners, against 11 to 12 s
before. With it all 40 seeds at ff_hot and 35 of 40 at ss_cold run
through, with no write failure, upset or floating switch. Seeds 3, 6,
27, 29 and 32 at ss_cold still stop in the VDD ramp, as in 1.17.
Halving the step to 0.5 ns at ss_cold over the same 40 seeds moved no
count (31 seeds ran through, nine others stopped in the ramp) and
lowered hrs_min_kohm by 0.3 kOhm in most of the 28 seeds that ran at
both steps and by 1.3 kOhm at most.

1.32 Cycle run time went into the edges, not the quiet stretches
----------------------------------------------------------------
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

1.33 Memristor clamp on the kink where every device starts
----------------------------------------------------------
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
through with the new model and the deck of 1.32 (907 s): restore_errors 0,
lrs_max_kohm 10.39, ramp_us 0.449. The header's rhigh did not stop it.
The stopped cell_write and restore_cell runs of 1.17 have not been run
again with the new model.

1.34 Raised charge floor stopped the cycle runs on the extracted tile
---------------------------------------------------------------------
With the tile's extracted netlist in the macro, both cycle benches at
typical stopped with "timestep too small" at node vdd during the reads
before the store (296 ns in cycle_checker, 306 ns in cycle_inverse), where
the decks of 1.32 ran with the charge floor raised to 1e-13 C. The same
deck on the tile's schematic, and the extracted tile with the default
floor, both ran past that point; the earlier header did not change the
stop. The extracted tile adds small wiring capacitances that the raised
floor no longer holds to short steps. The decks now keep the default
floor for the whole cycle. A cycle run then costs about as much as before
1.32 (about 19 minutes on one thread at typical), which is recorded in
section 2 as a miss of the cycle-run budget.

1.35 Tile layout: rule failures on the way, and its area
--------------------------------------------------------
The tile (layout/rnv8t_tile.py) was drawn twice. The first cut placed the
switch transistors in a row of their own and the cross-coupling's gate
contacts side by side between the inverters; it was clean after four
fixes found by the kit's deck: a pull-up gate end cap of 0.10 um where
its 0.35 um length needs 0.18 um (Gat.c), the notch this then left beside
the gate-contact pad (Gat.b), two tie contact columns 0.12 um apart
(Cnt.b), and a contact column centred off the 5 nm grid. It measured
2.85 x 5.60 um a cell and 286.7 um2 a tile. The second layout puts each
switch in line with its access device on one vertical strip that runs on
into the pull-down, shares the bitline contact with the mirrored row, and
runs the wordline poly across the strips. Its own failures were a Metal1
pad under its area rule (M1.d), bitline vias without Metal2 end caps at
the tile's edges (M2.c1, V2.c1), a switch-wordline via past the Metal3
line (M3.c1), pull-ups 0.305 um inside an NWell that stopped at the cell
edge (NW.c), 0.22 um of diffusion beside a pull-down gate (Act.c) and a
wordline tie pad 0.185 um from a bitline (M2.b). The cell is now
2.40 x 4.11 um (9.86 um2) and the tile 10.50 x 16.44 um (172.6 um2, 178.3
um2 as signoff measures it), against the plan's 6 um2 and 150 um2. The
height is set by the pull-down's 1.6 um, the NWell spacing (0.62 um), the
pull-up's 0.8 um and the end caps; the width by the contact pitch of the
bitline contact, switch gate and pull-down drain. Smaller devices or the
kit's SRAM rule set would be needed, and neither was tried.

1.36 cell_write lost runs to its operating point
-------------------------------------------------
Powering up inside the run left the column's 16 latches to resolve from
balance together as VDD rose, and 5 of 40 runs at ss_cold stopped there
with "timestep too small" at node vdd, with the memristor clamp of 1.33
removed as well. The bench now starts with the supply up. Its operating
point then failed (gmin and source stepping, NaN on every node) in 3 of 40
ss_cold runs, in 1 of 40 with every cell latch given by .ic, and in 4 of
200 runs at the five corners with the store phase latch given too. With
the supplies given as well, 198 of 200 runs go through: ss_cold seed 30
still finds no operating point, and typ seed 35 stops with "timestep too
small" at pwr_en's rise (300 ns). Neither has been traced further, and
the three rows on cell_write stay open for these two runs.

1.37 Cycle runs stopped at VDD rise on the extracted tile
---------------------------------------------------------
In the CI run of this state, cycle_inverse at typ and at ss_cold stopped
at 1.534 and 1.536 us with "timestep too small" at node vdd, as VDD rose
in 10 ns and the periphery woke, the failure of 1.14 that a 1 ns largest
step had cured on the schematic tile. Run alone to 1.7 us at typ, the
deck went through with a largest step of 0.5 ns, and also with VDD rising
in 50 ns at 1 ns steps. The decks now take both: VDD falls and rises in
50 ns, as a power-management supply does, and the largest step is
0.5 ns, which costs about 5% of a run (1.32's table: 993 against 943 s).
The schedule moves by 80 ns: pwr_en rises at 1770 ns and the restore ends
at 2970 ns.

1.38 Sense-amplifier offset over its row once the column's drains came in
--------------------------------------------------------------------------
sa_offset's bitlines first carried the access drains of 16 cells and an
estimated wire. With the column's idle bl_driver (precharge, equaliser,
SET, RESET and RESTORE ties) and write_driver, and the 16 switch drains,
on each bitline (1.27), the CI run of this state gave an offset sigma of
13.81 mV at ff_hot against the row's 12 mV, and 10.72 to 11.95 mV at the
other corners. Forty seeds at ff_hot gave 9.28 mV with the bench before
the change, 11.24 mV with the switch drains alone, and 13.98 mV with all
drains and the bench's former 5 ps step and 12 bisection steps, so the
load and not the step moves it. The mechanism has not been traced. The
larger bitline capacitance holds the inputs steadier against the pair's
kickback, which alone should lower the offset, and the added devices'
leakage mismatch at 125 C cannot act at 25 C, where the sigma rose from
7.63 to 11.55 mV. The row stands open until the cause is found and the
sense amplifier is resized, and the planted input-pair fault with it.

1.39 Bitline dips below VSS as the restore ends (seen, not traced)
------------------------------------------------------------------
The restore at ss_cold from the cycle run (doc/restore_ss_cold.png) starts
from a discharged array (VDDA, both cells' nodes and bl0 at VSS until the
ramp) and resolves both cells by about 2.3 us. At the end of the restore
(2.97 us), as the switch wordlines fall and the RESTORE tie lets go before
the precharge, bl0 dips to about -0.1 V for a few nanoseconds before it
rises to VDD. The latches are fully resolved then and keep their data, and
no read follows within 10 ns, but the dip forward-biases the bitline's
junctions slightly; its cause in the order of the control's edges has not
been traced.

1.40 Sense-amplifier offset: the latch, not the pair, on a full bitline
-----------------------------------------------------------------------
The offset sigma over its row (1.38) was traced with sa_offset's deck
and 40 seeds at typ, one load or one size changed at a time. The
drivers' and switch drains' own mismatch does not set it: with every
drain removed and an 80 fF plain capacitor on each bitline in their place
the sigma is 10.35 mV, against 7.53 mV with the 8 fF wire alone and
11.55 mV with the full column. The bitline's capacitance raises it. The
reading consistent with these runs, not proven, is that a heavier bitline
holds the input pair's gates still against its kickback, so the pair's
drains fall faster, the latch regenerates sooner and its own mismatch is
divided by less gain. Doubling the input pair gave 10.01 mV, doubling the
latch 8.51 mV, so the latch sets the offset. The latch is now 8.0/0.4 um
(NMOS) and 4.0/0.4 um (PMOS) and the pair 12.0/0.5 um; with the full
column, 40 seeds at every corner give 7.88 (typ), 7.45 (ss_cold), 9.94
(ff_hot), 7.85 (sf_hot) and 8.27 mV (fs_hot), and the planted input-pair
fault gives 20.6 mV at typ (signoff sim, schematic, 2026-12-25). With the
largest step halved to 10 ps the 40 seeds at ff_hot give 9.97 mV against
9.94 mV, so the row's verdict does not move.

1.41 Timestep failures on the supply node, and cell_write's last two runs
-------------------------------------------------------------------------
With the larger sense amplifier of 1.40 the read bench stopped at typ with
"timestep too small" at node vdd as the first read's sense enable fired
(25.3 ns). The benches fed the macro from a source through 0.5 Ohm and
nothing else, so the supply node held only the devices' own capacitance
and set the step alone whenever a column's current turned on. The same
node stopped cell_write's typ seed 35 at pwr_en's rise (1.36). The macro
decks and cell_write now give the rail 100 pF of decoupling behind the
0.5 Ohm, as a chip's supply has, and both runs go through (read 0.622 ns
at typ and 1.006 ns at ss_cold, extracted tile). cell_write's ss_cold
seed 30 found no operating point with pwr_en low, where the RESTORE tie
holds the column's bitlines at VSS under 16 latches given by .ic. With
pwr_en high from the start (the bench's writes now begin at 50 ns instead
of 400 ns) source stepping finds it. The 200 runs at the five corners
then all give values, with no failed write, no upset in store and no
switch open on a floating bitline (signoff sim, 40 seeds, schematic,
2026-12-25, 49.7 core-minutes). The 40 typ seeds with the largest step
halved to 0.5 ns give no failed write and no upset either.
1.42 Model bench: the smallest restoring HRS pinned at RON
----------------------------------------------------------
The first model bench bisected log(HRS) from 10 to 100 kOhm with the cell
under test always holding '0'. At typ, seed 2 restored at every trial down
to 10.37 kOhm, so it gave no value. Before the latch decides, the pull-up
currents drive RESET charge through both devices, and both rise by about
the same amount (model at typ, seed 4: LRS 10 to 43.0 kOhm, HRS 14.6 to
45.8 kOhm at a node sum of 0.1 V). The
decision then rests on the difference of the two devices rather than their
ratio, and a cell whose own imbalance is small restores with any HRS a
little above its LRS. The bench now stores the data that the cell's own
imbalance works against (the HRS goes on the side whose pull-up current is
the smaller at 0.4 of VDD in the DC run), and it bisects log(HRS - RON)
from 100 Ohm to 90 kOhm, as the model searches it. A cell that restores at
every trial is given the middle between 100 Ohm and its lowest trial,
within 1% of RON.

1.43 Model read its decision before the latch had taken it
----------------------------------------------------------
The model first read the split of the two nodes where their sum reached
100 mV, as restore_cell does. Over the 40 seeds at typ it read the smallest
restoring HRS 5 to 10% low on cells with a strong imbalance, worst 14.4%
against the 15% of model_hrs (seed 13: 21.90 against 25.58 kOhm). The
devices keep moving past that point, and the model's split changed sign
after it. The split is now read at a sum of 0.3 V, and 0.2, 0.4 and 0.6 V
give the same smallest HRS. On the same 40 runs the worst error fell to
8.3%, recomputed from their run folders.

1.44 Switch-wordline edge moves the devices before the ramp (seen, not fixed)
------------------------------------------------------------------------------
In the model bench's column at typ, with VDDA still at VSS, the rising
switch wordline couples into both nodes of a cell (0.13 V on q and 0.21 V
on qb at 10.3 ns in one seed), which then discharge through the devices in
the RESET direction: the LRS device moved from 10.0 to 11.8 kOhm and the
50 kOhm HRS device to 51.2 kOhm before pwr_en rose. restore_cell raises the
switch wordlines through the same driver with VDDA at VSS and has not been
checked for it. The model
carries it as a fixed RESET charge per device, taken from its reference
restore. It costs a few percent of the LRS before a disturb of several
times that during the ramp, and it has not been traced further.

1.45 Cycle run took 21 minutes on the extracted tile
----------------------------------------------------
cycle_checker at typical took 1281 s of analysis on one thread, against
the 10-minute budget. A copy that stops at each phase boundary and prints
``rusage`` (section 2.4) showed 770 s in the 64 accesses, 319 s in the
store and 170 s in the power cycle, with 4 Newton iterations a time point
throughout. An access costs about 120 points: some 50 at each of its
clock and address edges and the rest at the 0.5 ns largest step between
them. Only the VDD rise and the restore need a fine step (1.37), so the
deck was first given no largest step outside them: ``.tran 1n`` with
ngspice's nostepsizelimit toggled at two stops, 1 ns from 10 ns before VDD
rises to 10 ns after the restore ends and a fiftieth of the run elsewhere.
That run took 11,473 time points against 14,907, with every figure within
1.4% (hrs_min_kohm 85.87 against 84.68, store_pj 58.24 against 57.43 pJ),
and with the restore's step halved no figure moved by more than 0.02%.
It could not be kept once the sequencer drove the store (1.48), and the
decks now step at most 1 ns over the whole cycle. Looser Newton
tolerances (abstol 1e-10, vntol 1e-5 or 1e-4) saved under 4% of the
iterations of the writes and a raised trtol 9%; the trapezoidal method
saved 22% but was not taken, because gear was chosen against timestep
failures at the corners. The budget stays missed: the edges of the
accesses and stores set the cost (section 2.4).

1.46 XSPICE devices lowered trtol for the whole circuit
-------------------------------------------------------
The first deck with the sequencer's bridges printed "Reducing trtol to 1
for xspice 'A' devices": once an XSPICE device is in the circuit,
ngspice tightens the truncation error of every device sevenfold, and so
shortens every step at the edges that set the cycle run's cost. The bridges and the
co-simulation hold no analog state, so the decks set ``xtrtol=7`` and
keep the default.

1.47 Sequencer vector reversed at the d_cosim instance
------------------------------------------------------
In the first run of the wrapper in a small deck, the sequencer started a
restore as soon as its reset was released. The deck listed the input
nodes from bit 0 upwards, while d_cosim gives the first node of its
vector to the most significant bit, so the host address landed on the
requests. The decks now list both vectors most significant bit first, as
the wrapper's concatenations read.

1.48 d_cosim started the sequencer's outputs at 0 and ran ahead
---------------------------------------------------------------
d_cosim holds every output at 0 for the operating point, so pwr_en came
up 50 ps into the run with the array's latches already set by ``.ic``.
The wrapper now exports pwr_en inverted and an inverting bridge restores
it, so the header is on from the operating point. The sequencer reaches
its idle state with the header on only through a restore and its store,
about 2 us of simulation, so the wrapper loads that state by name
(idle_on, idle_off and pwr_en, forced through the opening reset and then
released).

d_cosim cannot undo a step of the co-simulation. With outputs 10 ps late,
cycle_checker at typical printed "time reversal" at every host address
change: d_cosim cut the analog step to each new output, the shorter step
was rejected in turn, and Icarus stood ahead of the accepted time. With
200 ps, the same happened at the store's pulse edges, where the steps are
longer (46 times in cycle_inverse), and cycle_checker stopped with
"timestep too small" at node vdd at 372.7 ns, at the end of word 1's
RESET. The outputs now take one sequencer period (1 ns), no less than the
largest step, so no output edge ever cuts a step. The schedule's pin
times include that period, and each run checks every pulse edge at the
pins against them (nvsram.cycle).

1.49 The store now ends in the power-off
----------------------------------------
The sequencer drops pwr_en at the end of a store that store_req starts,
so the inverse pattern can no longer be written between the store and
the power-off, as the decks did before. VDDA is discharged within 11 ns
of pwr_en's fall (1.23) and stays off 200 ns, so that write carried no
charge into the restore. The cycle benches now write and read the
pattern, store and power off through the sequencer, restore, let the
sequencer store every word again and read every word: 48 accesses and
two stores against 64 accesses and one store.

1.50 cycle_inverse stopped in the store at ss_cold (traced in 1.53)
--------------------------------------------------------------------
With the decks of 1.48 and the sense amplifier and rail decoupling of
main, cycle_inverse at ss_cold stopped at 716.1 ns with "timestep too
small" at node vdd, 0.6 ns after word 4's address reached the pins in the
SET phase of the power-off store. No co-simulation message preceded it.
The deck before the sequencer, with main's changes and its 0.5 ns
largest step, ran the same corner past the whole store (to 1070 ns, where
the check was stopped). The stop therefore lies in this deck, in its 1 ns
largest step or in the sequencer's edges; halving the step would need the
co-simulation's output delay halved with it (1.48), and was not run.

1.51 The sign-off's cycle benches keep their own drive
------------------------------------------------------
With 1.50 open and a cycle run of 25 minutes at the 1 ns step that the
co-simulation needs, the decks of 1.45 to 1.50 are not yet fit for the
ten cycle runs of CI. benches/make_cycle.py therefore writes both: the
sign-off's cycle_checker and cycle_inverse drive the store, power-off
and restore pins from bench sources as before (0.5 ns largest step,
inverse write before the power-off), and cycle_seq_checker and
cycle_seq_inverse take them from the sequencer. The latter sit in
loop/loop.toml, outside signoff/, with their own rows on the pulse
widths at the macro's pins, and `make cycle-seq` runs them at typical.
The first loop run at typ measured nv_restore 49.94 ns ahead of pwr_en
at the pins, against at least 50 ns, because the buffers skew the two
edges; the sequencer now holds nv_restore 51 periods before pwr_en (52 left
the flow 6.5 ps short at the slow corner, 51 gives 22 ps of slack).

1.52 Loop runs at typ and ss_cold
---------------------------------
With the sequencer holding nv_restore 51 periods ahead, three loop runs
were made (``signoff sim loop/loop.toml ...``, one thread each, extracted
tile, 2026-12-25). cycle_seq_checker at typ and at ss_cold and
cycle_seq_inverse at typ read every bit back (0 errors, 0 restore
errors). At the macro's pins RESET measured 11.98 and 11.99 ns, SET 24.98
and 24.99 ns, nv_restore to pwr_en 50.94 and 50.93 ns and pwr_en to
nv_restore's fall 1200.06 and 1200.07 ns (typ and ss_cold). Store energy
was 58.1 and 41.8 pJ a word, the least HRS after the store 84.1 and
77.2 kOhm, and the ramp 0.607 and 0.700 us. Each run took 24 to 27
minutes of one thread. cycle_seq_inverse at ss_cold (1.50) was not rerun.

1.53 Newton failed at any step in the SET phase at ss_cold
----------------------------------------------------------
The stop of 1.50 was rerun with the sequencer's 51-period lead
(cycle_seq_inverse at ss_cold, 2026-12-25) and came back at the same
time, 716.124 ns, "timestep too small" at node vdd with the step at
1.25e-21 s, so Newton failed however short the step. It lies 0.6 ns after
word 4's address reached the pins in the gap of the store's SET phase,
as sel4 rises through mid-swing; the first run also printed "singular
matrix" at the header's sense node just before it. A copy that saved
every node from 705 ns showed nothing out of range at the last accepted
point: every memristor state between 0.03 and 1.00, VDD and VDDA at
1.0799 V, the header's gate at 16 mV. The same deck with a 0.5 ns
largest step and a 0.5 ns co-simulation delay stopped the same way at
947.6 ns, 0.6 ns after word 12's address. Four copies of the original
deck, each with one change, all ran past 730 ns: the sparse 1.3 solver
in place of KLU, reltol 1e-4, the memristor's direction width iband at
100 pA, and a 1 TOhm shunt from every node to ground (ngspice's rshunt).
The cause was not found; what the runs show is a solution that Newton
cannot leave at a fixed state, met again at the same kind of edge, and
that any small change of the equations avoids.

The shunt is the one that changes no figure of the design. The only
explicit shunt in the kit's PSP103 source is 1e-15 S from drain to source
(a search of its Verilog-A for gmin), so at -40 C a node between off
devices, such as the stack node of row 4's driver, which stood at -0.18 V
before sel4 rose, has a conductance of the order of 1e-15 S; the
shunt gives every node 1e-12 S, the floor that ngspice gives its own
junction models, and draws at most 1.3 pA at these levels. On a
memristor's state node (1 pF) it moves the state by under 4e-6 of its
range over a whole cycle run. The cycle decks now set ``rshunt=1e12``.
cycle_inverse at ss_cold then ran to the end (13,052 time points, 0
errors, 0 restore errors, lrs_max_kohm 10.40), and cycle_checker at typ
against the loop run of 1.52 gave hrs_min_kohm 84.21 against 84.06,
lrs_max_kohm 10.531 against 10.520, lrs_after_kohm 23.02 against 22.92,
store_pj 58.04 against 58.06 and the same ramp, moves smaller than those
of the step changes of 1.45 (up to 1.4%).

1.54 The sign-off's cycle benches take the sequencer
----------------------------------------------------
With 1.53 the co-simulated power cycle ran at every corner: the loop runs
at ff_hot, sf_hot and fs_hot (2026-12-25, before the shunt) read every
bit back in both patterns, with RESET 11.99 to 12.00 ns, SET 24.99 to
25.00 ns, nv_restore 50.94 ns ahead of pwr_en and 1200.06 to 1200.07 ns
from pwr_en to nv_restore's fall at the pins, in 1410 to 1573 s each
with seven to nine runs sharing the machine. benches/make_cycle.py therefore
writes only the co-simulated decks, as cycle_checker and cycle_inverse;
the bench-driven decks and loop/loop.toml are gone, and the four pulse
rows of the loop configuration are the project's rows store_reset_width,
store_set_width, restore_lead and restore_hold in signoff/nvsram.toml.

The sequencer powers off at the end of its store (1.49), so the bench can
no longer write the opposite pattern before the power-off, which was how
the cycle made charge left in the array argue against the stored data.
In its place each cycle run now measures both nodes of all 256 latches
and VDDA as pwr_en rises at the pin: leftover_mv is the largest split
``|q - qb|`` of any latch, the charge that would argue for the stored data,
and vdda_start_mv the level of VDDA, common to both sides of every
latch. In the runs of 1.52 the two probed cells' nodes still held 33 to
152 mV of their data in the off time and fell to a few microvolts once
nv_restore tied the bitlines to VSS, 50 ns ahead of pwr_en. The rows
restore_leftover and restore_leftover_inverse hold the split at 5 mV or
less, about a tenth of the least restore margin of restore_cell, at
every corner. Two first versions failed. The first runs lost every
figure to the new measures: ngspice's meas finds only saved vectors, and
the latch nodes were not saved; the decks now save them. The next took
the largest magnitude of VDDA and every node, which read 3.6 mV at
ff_hot, all of it VDDA fed by the off header's leakage, with no latch
split above 0.04 mV; and signoff judged the microvolt figures as
printed without their unit's prefix until the benches listed
leftover_mv under as_printed.

The step was halved once for the latches' decisions: cycle_checker at typ
with a 0.5 ns largest step and a 0.5 ns co-simulation delay (16,085 time
points, 1819 s with other runs sharing the machine) against the CI run of
582c749 at 1 ns (13,390 points). Errors and restore errors stayed 0; ramp_us
read 0.60698 against 0.60696 us, hrs_min_kohm 84.66 against 84.21,
lrs_max_kohm 10.500 against 10.531, lrs_after_kohm 22.92 against 23.02,
and the pulse widths moved by at most 0.02 ns. store_pj moved the most,
55.73 against 58.04 pJ (4%); it is judged at typ against 180 pJ.

1.55 The off header lets slow VDD ramps move the stored LRS
-----------------------------------------------------------
Power cycles of the whole macro at ff_hot (extracted tile) with VDD
ramped from a stiff source over 200 us to 2 ms, or held up 10 ms with
pwr_en low, lost the cells that hold '1' (128 of 256 bits with 2 ms
ramps) or left both devices near Roff. The cause is the header below the PMOS threshold: xoff cannot
hold the switch's gate at VDD there, xhold takes its gate from that node,
and VDDA rises to 130 to 146 mV while VDD passes 0.1 to 0.4 V. The cells
then drive a small current through their off switches into the
memristors. No bench saw it, since every bench ramps VDD in 50 to 200 ns
and waits at most 10 us. The fix is in the datasheet (section 3.3): the
VDD fall, rise and wait are bounded by what the restore runs show. The
circuit is unchanged, so a slow-ramp restore row at ff_hot and a header
that holds its gate at low VDD remain for later work.

1.56 make cycle showed nothing for 25 minutes, then failed
-----------------------------------------------------------
signoff sim prints a bench's output only when the run ends, and ngspice
in batch mode writes nothing to its log during a transient, so the main
command sat silent after its build. It then ended with status 2 and drew
no plot, because signoff sim ends with status 1 when a row is missed, and
store_hrs (pending) is missed at typ. The co-simulated sequencer now
writes 'progress: N ns' into the log every 100 ns of the run, and
nvsram.progress runs signoff sim and shows each such line with the
fraction of the deck's 3710 ns and the minutes taken. make cycle prints
signoff sim's status and draws the plot all the same; the plot fails when
restore.txt is missing or ends before the restore window does. The lines
move no output of the sequencer, so they add no time point (section 2.7).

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
charge floor by phase (1.32) are listed below, each at typical on one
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

2.3 CI run of this issue's state
--------------------------------
``.ci/run`` on a fresh clone of commit 046fd80 with an empty HOME, under
``/usr/bin/time``, took 65.5 minutes of wall time and 24,611 s of user plus
system time (410 core-minutes) on this machine's 8 cores, while other runs
shared them. Its nvsram rows took 3,335 s, the planted fault 381 s and the
tile's configuration about 4 minutes (its bench 197 s). The budget of the
design review (D7) is 240 core-minutes and 30 minutes of wall time, so both
are missed, and a 2-core machine would need about 205 minutes, past CI's
120. The cycle decks changed after that run (1.37), which adds about 5% to
each cycle run.

The table below gives the cost of each bench as it now stands: the seconds
of one run at typical on one thread without mismatch, and the runs in one
CI run. The cell benches were timed alone; the cycle runs are the 1160 s
of the default charge floor in 2.1, taken for both patterns.

==============  ===========================================  =====  ============
Bench           runs in CI                                   s      core-minutes
==============  ===========================================  =====  ============
cycle_checker   5 corners                                    1160   97
cycle_inverse   5 corners                                    1160   97
read            5 corners                                    80     7
restore_cell    5 x 40 seeds x 2 HRS values, and 5 nominal    12     82
restore_hold    5 corners                                    60     5
cell_write      5 corners x 40 seeds                         16     53
sa_offset       5 x 40 seeds, and again for the fault        5      33
snm             5 corners x 40 seeds                         1.3    4
header, loop    10 and 5 runs                                2      1
tile            DRC, LVS, extraction, 5 tile_cycle runs      125    12
all                                                                 391
==============  ===========================================  =====  ============

The ten cycle runs are half of it. Their time goes into the edges of the
64 accesses and the store (2.1); the raised charge floor that cut them by
a fifth could not be kept on the extracted tile (1.34). The cell benches
with 40 seeds are the other half. Neither half fits the budget alone on
two cores, and the budget stays open on the pending list (ci_budget).

2.4 Cycle run, this issue
-------------------------
The phases of cycle_checker at typical on the extracted tile, with the
deck of 1.37 (0.5 ns largest step), from a copy that stops at each
boundary and prints ``rusage`` (one thread, 1281 s of analysis):

=========================  ==========  ======  ==========  ======
Phase                      ns          s       iterations  points
=========================  ==========  ======  ==========  ======
operating point, idle      0-20        16.6    317         50
write checkerboard         20-180      188.2   8494        2103
read                       180-340     204.2   10188       2479
store, 16 words            340-1060    319.3   16026       4234
write inverse              1060-1220   169.6   8660        2142
power-off to VDD rise      1220-1570   36.7    1772        751
VDD rise, wait, lead       1570-1770   22.1    1085        443
restore                    1770-2970   109.5   4981        2427
idle, read after restore   2970-3160   214.8   10616       2608
=========================  ==========  ======  ==========  ======

The runs below are each ``signoff sim signoff/nvsram.toml ... --corner
typ --samples 0`` (cycle_checker unless named), one thread, wall time,
with the saved time points of cycle.txt. Other workers shared the
machine at a load of 4 to 9, which moves the seconds by a fifth or more;
the points do not move. The first three ran before the sense amplifier
resize and the rail decoupling of main.

=====================================  =====  ======  ======  ========  =====  =====  =====================
Run                                    s      points  errors  store_pj  hrs    lrs    state
=====================================  =====  ======  ======  ========  =====  =====  =====================
deck of 1.37, 0.5 ns everywhere        1299   14907   0       57.43     84.68  10.49  complete
1 ns at the restore, free elsewhere    1263   11473   0       58.24     85.87  10.51  complete
the same, 0.5 ns at the restore        1322   12887   0       58.24     85.87  10.51  complete
sequencer, outputs 200 ps late         962    -       -       -         -      -      stopped at 372.7 ns
cycle_inverse, the same                1438   12525   -       -         -      -      voided, time reversal
sequencer, outputs 1 ns late, 1 ns     1516   13317   0       58.06     84.06  10.52  complete
cycle_inverse at ss_cold, the same     670    -       -       -         -      -      stopped at 716.1 ns
=====================================  =====  ======  ======  ========  =====  =====  =====================

hrs and lrs are hrs_min_kohm and lrs_max_kohm; restore_errors was 0 in
each complete run. The three complete runs gave ramp_us 0.6070, 0.6070 and 0.6070,
ramp_total_us 0.7138, 0.7137 and 0.7138, and lrs_after_kohm 32.42, 32.36
and 32.35. The sequencer's complete run (commit b95c550, after main's
merge) gave restore_errors 0, ramp_us 0.6070, ramp_total_us 0.7137,
lrs_after_kohm 22.92 (read at the restore's end, before its store; the
earlier decks read it 15 ns later), reset_ns 11.98, set_ns 24.98,
restore_lead_ns 49.94 and restore_ns 1200.07. At 25 minutes it is 2.5
times the budget: its 48 accesses and two stores take about 13,000 time
points at 4 iterations each, and no lever tried here takes more than a
quarter off that without a looser step control.

2.5 CI run of this state, and the budget
----------------------------------------
``.ci/run`` on a fresh clone of commit 43cdb2b with an empty HOME, under
``/usr/bin/time``, took 73.3 minutes of wall time and 26,917 s of user
plus system time (449 core-minutes) on the 8 cores, while one loop run
shared them. It ended SIGNOFF OPEN for nvsram (store_hrs alone missed,
pending) and SIGNOFF PASS for the tile. The table gives each bench's runs
and the time from each run folder's first to its last file, summed, which
counts waiting for a core as well (493 minutes in all).

==================  ==============================  ========  =========
Bench               runs                            s a run   minutes
==================  ==============================  ========  =========
cycle_checker       5 corners                       1786      148.8
cycle_inverse       5 corners                       1760      146.7
restore_cell        5 x 40 seeds x 2 HRS, 5 more    11.0      74.4
cell_write          5 x 40 seeds                    19.9      66.5
sa_offset           5 x 40 seeds                    7.2       24.0
fault sa_pair_size  5 x 40 seeds                    5.5       18.5
model               40 seeds at typ                 20.7      13.8
fault restore_tie   40 seeds at typ                 16.8      11.2
read                5 corners                       110       9.2
restore_hold        5 corners                       34        2.8
seq_flow            once                            138       2.3
snm, header, rest   420                             -         1.8
==================  ==============================  ========  =========

The ten cycle runs are 60% of the whole. Three attempts at the budget are
recorded. A raised charge floor cut a cycle run by a fifth on the
schematic tile and broke on the extracted one (1.32, 1.34). A largest step
of 1 ns only around the restore and free elsewhere removed a quarter of
the time points but only 3% of the time, since the 64 accesses' edges set
the step (1.45, section 2.4), and the co-simulation cannot use it.
restore_cell now ends after the first restore at HRS 30 kOhm (6 s against
13 s a run), and cell_write's schedule was shortened, which saved nothing
because its edges set its cost too. Each cycle run costs about 13,000 to
15,000 time points at 4 Newton iterations of the 13,000-equation macro,
so ten of them need 250 to 300 core-minutes before any other bench, above
the budget of 240 by themselves. The budget is out of reach with the
locked rows' runs unless a device evaluation gets cheaper or the step
control looser than the latch decisions allow; it stays on the pending
list as ci_budget with its best figure.

2.6 CI run with the sequencer in the loop
-----------------------------------------
``.ci/run`` on a fresh clone of commit 582c749 with an empty HOME, under
``/usr/bin/time``, took 63.9 minutes of wall time and 27,098 s of user
plus system time (452 core-minutes) on the 8 cores, alone on the
machine. It ended SIGNOFF
OPEN for nvsram (store_hrs alone missed, pending; faults 4 of 4) and
SIGNOFF PASS for the tile. Counted as in 2.5 (448 minutes in all):

==================  ==============================  ========  =========
Bench               runs                            s a run   minutes
==================  ==============================  ========  =========
cycle_checker       5 corners                       1567      130.6
cycle_inverse       5 corners                       1552      129.3
restore_cell        5 x 40 seeds x 2 HRS, 5 more    9.3       62.6
cell_write          5 x 40 seeds                    14.5      48.5
sa_offset           5 x 40 seeds                    5.8       19.2
fault sa_pair_size  5 x 40 seeds                    5.5       18.5
model               40 seeds at typ                 18.1      12.1
fault restore_tie   40 seeds at typ                 15.5      10.9
read                5 corners                       94        7.8
seq_flow            once                            277       4.6
restore_hold        5 corners                       31        2.6
snm, header, rest   420                             -         1.8
==================  ==============================  ========  =========

The co-simulated cycle runs took 12,683 to 13,425 time points, against
about 15,000 for the bench-driven decks (48 accesses and two stores
against 64 accesses and one store), and 1428 to 1630 s each. The budget
stays out of reach for the reason of 2.5: the ten cycle runs alone need
about 260 core-minutes. Where the time of a cycle run goes was measured
once more with ngspice's ``rusage everything`` on the first 60 ns of
cycle_checker at typ (the bench-driven deck of 43cdb2b, 13,202 equations,
one thread, machine idle): of 42.1 s of transient analysis, loading the
matrix (evaluating the devices) took 37.0 s, factoring 2.2 s and solving
0.4 s, or 17.8 ms for each of 2077 Newton iterations. The deck holds
about 3,600 of the kit's PSP103 MOSFETs (3,603 counted in the netlist of
the CI run of 582c749), some 5 us each an evaluation, with 512 memristors
and 13 of the kit's resistors; a cheaper matrix solver cannot help, and
only fewer iterations can.

2.7 CI runs of the VDD-ramp documents and the progress lines
------------------------------------------------------------
``.ci/run`` on a fresh clone with an empty HOME, under ``/usr/bin/time``,
on 8 cores, ran twice on 2026-12-26:

==========  ==========  ================  ==================================
commit      wall (min)  core-minutes      shared the machine with
==========  ==========  ================  ==================================
ce84fe0     66.5        471               nothing
9e477fa     65.2        439               make cycle, its first 28 minutes
==========  ==========  ================  ==================================

Both ended SIGNOFF OPEN for nvsram (store_hrs alone missed, pending;
faults 4 of 4) and SIGNOFF PASS for the tile, and every row's value in
both equals that of the CI run of 582c749. 9e477fa holds the progress
lines of 1.56. Its ten cycle runs took the same number of time points
(12,684 to 13,426 lines of restore.txt) and printed the same figures as
those of ce84fe0, and make cycle on a fresh clone of 9e477fa wrote a
restore.txt identical byte for byte to that of the CI run of ce84fe0, in
28.2 minutes with 37 progress lines and status 0.

3. Crossings
============

Each block's shortest bench ran once with nominal devices at the corner
crossings that the five sign-off corners leave out (``make crossings``,
the configuration crossings/crossings.toml, outside CI, 2026-12-25;
schematic throughout, the tile included). It ended SIGNOFF PASS: every
one of its twelve rows held at every crossing, and no block was mended.
The table below gives the figures; the fail counts of restore_cell
(both restores) and of cell_write (writes, store upsets, floating
switch) were 0 everywhere.

=================  ======  =======  ======  ======  ======  =========
Figure             ss_hot  sf_cold  ff_low  ss_bcs  ff_wcs  limit
=================  ======  =======  ======  ======  ======  =========
process            ss      sf       ff      ss      ff
VDD (V)            1.08    1.08     1.08    1.08    1.32
temperature (C)    125     -40      125     -40     125
passives           typ     typ      typ     bcs     wcs
header ramp (us)   0.714   0.669    0.734   0.568   0.843   0.5 to 1.0
ramp, 85k (us)     0.674   0.628    0.707   0.518   0.823   0.5 to 1.0
ramp total (us)    0.856   0.802    0.812   0.708   0.912   1.2
phase margin       86.5    86.0     88.3    84.6    88.2    45
read SNM (mV)      220.4   268.5    159.8   273.3   159.8   60
sense delay (ps)   779     575      530     753     399     2000
read access (ns)   0.971   0.741    0.617   0.952   0.452   5
=================  ======  =======  ======  ======  ======  =========

The closest figure is the header's ramp at ss with best-case passives and
the lighter load (0.518 us against 0.5 us): slow transistors delay the
ramp's start while the shorter RC time constant steepens it.


4. Sequencer
============

4.1 Store and restore sequencer missed 1 GHz at the slow corner
----------------------------------------------------------------
The first RTL of the sequencer ran through the stock flow with a worst
setup slack of -1.237 ns at the slow corner (1.08 V, 125 C, 5% derate).
At that corner a flop's clock-to-output (0.32 to 0.36 ns), its setup
(0.18 to 0.22 ns) and the clock tree's skew leave about 0.45 ns of a
1 ns period, two simple gates, while a four-input OR alone takes 0.38 to
0.44 ns. The period cannot be relaxed, because every store and restore
width is a whole number of periods. Five versions were run through the
same flow (seq_flow, run folder of its own, two threads); the table
gives the worst setup slack at the slow corner and the path that set it.

=======  ==================================================  ==========  =========================================
Version  Structure                                           Slack (ns)  Worst path
=======  ==================================================  ==========  =========================================
1        binary 11-bit down counter, encoded state, outputs  -1.237      count, zero detect, next state, nv_restore
         decoded from the next state, 20% output delay
2        one flop a step, LFSR timers, widths held while     -0.197      busy through a buffer tree (17 loads) to
         busy, output delay zero                                         the width look-up
3        idle states in place of busy for the requests,      -0.154      gap2 through two multiplexers to addr
         width look-up registered
4        every decision a period ahead (word, phase_ahead,   -0.080      busy (15 loads) to the enables of the
         store_done and finish flags)                                    held widths
5        held widths dropped: each pulse takes the pins      +0.012      pulse_timer[1]
         three periods before it begins
=======  ==================================================  ==========  =========================================

Version 5 is the committed one. With the flow's setup margin raised from
0.05 to 0.10 ns, its worst setup slack at the slow corner is 0.030 ns
(0.012 ns with 0.05, 0.017 ns with 0.15, and -0.007 ns with a denser
placement) and its hold slack 0.068 ns. At the fast corner (1.32 V,
-40 C) setup and hold slack are 0.495 and 0.119 ns, and no routing
violation is left. The width pins are tied by the wrapper, so reading
them per pulse instead of once per operation changes nothing in use, and
a pin that moves still never cuts a pulse short.

The macro latches none of the sequencer's outputs on this clock, so the
SDC sets their output delay to zero: each output must settle within the
period that launched it. Version 1 used 20% of the period, which no
registered output can meet at the slow corner (clock latency 0.36 to
0.46 ns, clock-to-output 0.33 ns and the port buffer). Version 1's SDC
also named its period variable so that the flow's look-up of the period
for ABC reads zero (its own sed line, rerun on that file); the later
versions name it clk_period, and ABC gets 1000 ps.
