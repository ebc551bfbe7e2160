.. ==========================================================================
.. datasheet.rst : segment-vault 256-bit nonvolatile SRAM macro
.. ==========================================================================

=====================================================
segment-vault: 256-bit resistive nonvolatile SRAM
=====================================================

1. Description
==============

segment-vault is a 256-bit (16 words of 16 bits) nonvolatile SRAM macro on
IHP SG13G2 for a power-management chip. The chip keeps its trim,
configuration and fault log in the macro, stores them into memristors before
it cuts its core supply, and finds them back in the latches when the supply
returns. Each bit is an Rnv8T cell, a 6T latch on the array supply VDDA with
two switch NMOS, each in series with a memristor to its bitline. A store
writes the latch's value into the two memristors of every cell of a word
(the '1' side to HRS, the '0' side to LRS). A restore ties every bitline to
VSS, opens every switch and ramps VDDA from zero through a PMOS header, so
that the HRS side rises first and all 256 latches resolve at once.

The macro contains the cell array (4 x 4 drawn tiles of 4 x 4 cells), a
static row decoder, 16 wordline drivers, 16 column drivers (precharge, SET,
RESET and RESTORE ties), 16 write drivers, 16 StrongARM sense amplifiers
with output latches, the header and a self-timed control block. The store
and restore sequencer is delivered as synthesisable SystemVerilog beside
it (section 4). The memristor is a charge-driven bench model (Ron 10 kOhm,
Roff 100 kOhm). The circuits use the PDK's sg13_lv MOS, rppd and MIM, and its
standard cells in the control block and the row decoder.

The block diagram below shows the macro and the sequencer.

::

   power-management logic                     segment-vault macro
   +--------------------+   a0..a3   +-----------------------------------------+
   | nvsram_sequencer   |----------->| row_decoder -> 16 x wl_driver -> wl, swl |
   |  store_req         |  nv_store  |                                         |
   |  restore_req       |  nv_set    | control (replica sae, mode gating)      |
   |  set_cycles[4:0]   |  nv_reset  |    |                                    |
   |  reset_cycles[4:0] |  nv_restore|    v                                    |
   |  host_addr[3:0]    |  pwr_en    | 16 x 16 Rnv8T array, 512 memristors     |
   +--------------------+----------->|    | bl0..15, blb0..15                  |
          clk, rst_n                 | 16 x bl_driver, write_driver, sense_amp |
                                     | header: VDD -> VDDA (ramp on pwr_en)    |
   clk, we, d0..d15 --------------->|                            q0..q15 ---->|
                                     +-----------------------------------------+

2. Pins
=======

The macro's pins are listed below. Every input is a CMOS level on VDD.

============  ======  ==========================================================
Pin           Dir     Function
============  ======  ==========================================================
vdd, vss      supply  core supply 1.08 to 1.32 V, cut in ship mode
clk           in      read and write clock; an access runs while clk is high
we            in      1: write the word at a0..a3 with d0..d15; 0: read it
a0..a3        in      word address
d0..d15       in      write data
q0..q15       out     read data, held between reads
nv_store      in      store mode: precharge and wordlines off
nv_reset      in      RESET phase of a store (the '1' side to HRS), 12 ns
nv_set        in      SET phase of a store (the '0' side to LRS), 25 ns
nv_restore    in      restore: every switch wordline up, bitlines tied to VSS
pwr_en        in      header on (VDDA follows VDD); low: VDDA discharged
============  ======  ==========================================================

3. Operation
============

3.1 Read and write
------------------
An access takes place while clk is high (100 MHz at 50% duty serves).
The address, we and the data must be stable before clk rises. The wordline
rises after the precharge is released, the sense amplifiers fire after a
replica delay, and q0..q15 change within the access time of section 5.
A write pulls one bitline of each column low through the write driver while
the wordline is up. Reads and writes are blocked while any nv_* pin is high
or pwr_en is low.

3.2 Store
---------
A store is level-driven by nv_store, nv_reset, nv_set and the address. The
RESET of every word comes first, then the SET of every word, so the bitlines
fall to VSS once and rise to VDD once in the whole store. One word's RESET
is a 12 ns pulse with a 2 ns gap on either side, one word's SET a 25 ns pulse
with the same gaps. A switch wordline opens only while its phase's bitline
tie holds, so overlapping pulses never leave a switch open on a floating
bitline. The sequencer of section 4 produces this order.

3.3 Power-off and restore
-------------------------
pwr_en falls before VDD. While pwr_en is low the header is off, the
precharge is off and every bitline is tied to VSS. VDDA is held near VSS
only while VDD is above the switch's threshold. While VDD ramps through
lower levels, and at 125 C while VDD is up with pwr_en low, the cells drive
a small current through their memristors that moves each LRS device towards
HRS, so VDD must fall and rise, and the restore must follow VDD, within the
times of the table below.

When VDD returns, pwr_en must stay low. nv_restore rises at least 50 ns
before pwr_en. When pwr_en rises, the header ramps VDDA from 5% to 95% of
VDD in 0.5 to 1.0 us and reaches 95% within 1.2 us. nv_restore falls 1.2 us
after pwr_en. Every restore must be followed by a store of all 16 words,
because the restore current moves each LRS device towards HRS and a second
power cycle without a new store would compare the disturbed devices.

The timing that the macro requires is given below.

=====================================  =========  ===========================
Parameter                              Value      Note
=====================================  =========  ===========================
RESET pulse, one word                  12 ns      every corner
SET pulse, one word                    25 ns      every corner
gap around each pulse                  2 ns
store of 16 words                      about 721  clk periods at 1 GHz
                                       ns
nv_restore before pwr_en               >= 50 ns
nv_restore after pwr_en                1.2 us
VDD fall, 100% to 0                    <= 50 ns   as run in cycle_checker
VDD rise, 0 to 100%                    <= 200 ns  as run in restore_cell
VDD up before pwr_en                   150 ns to  with pwr_en low, as run in
                                       10 us      restore_cell, restore_hold
=====================================  =========  ===========================

4. Store and restore sequencer
==============================

rtl/nvsram_sequencer.sv drives the macro's store, power-off and restore pins
from a 1 GHz clock, so that every pulse width is a whole number of periods.
Its reset is asynchronous and forces pwr_en and every nv_* output low, so it
must be asserted from before VDD rises. Every output comes straight from a
flop.

=============  ======  =========================================================
Port           Dir     Function
=============  ======  =========================================================
clk            in      1 GHz
rst_n          in      asynchronous reset, active low
store_req      in      store all 16 words, then drop pwr_en (accepted when idle
                       with pwr_en high)
restore_req    in      restore, then store all 16 words (accepted after reset,
                       with pwr_en low)
set_cycles     in      SET width in clk periods (0 selects the default, 25)
reset_cycles   in      RESET width in clk periods (0 selects the default, 12)
host_addr      in      address passed to a0..a3 while idle, one period late
addr           out     macro a0..a3
nv_store,      out     macro store and restore pins
nv_set,
nv_reset,
nv_restore
pwr_en         out     macro header enable
busy           out     a store or restore is running
off_ready      out     store done and pwr_en low: VDD may be cut
=============  ======  =========================================================

A store raises nv_store one period before word 0 is addressed; each pulse is
preceded by two periods of address setup and followed by a two-period gap.
A restore holds nv_restore for 51 periods before pwr_en and 1200 periods
after it, and then runs the store of all 16 words. Each pulse takes its
width from set_cycles and reset_cycles as they stood three periods before it
starts.


5. Electrical characteristics
=============================

Every figure below comes from a simulation on the PDK's models and names
its run and its source: "schematic" for the cells' hand-written netlists,
"extracted" for the drawn tile's extracted netlist placed 16 times in the
array, and "model" for the Python model of section 6. The corners are typ
(tt, 1.20 V, 25 C), ss_cold (ss, 1.08 V, -40 C, worst-case passives),
ff_hot (ff, 1.32 V, 125 C, best-case passives), sf_hot and fs_hot
(1.08 V, 125 C). Where 40 mismatch seeds were run, the worst seed counts.
The runs, of 2026-12-25 and 26, are:

- CI run: ``.ci/run`` on a fresh clone of commit 582c749 with an empty
  HOME, every row of signoff/nvsram.toml and signoff/tile.toml at its
  corners and seeds;
- records run: ``make records``.

5.1 Read and write
------------------
Read access runs from the selected wordline's 50% rise to the slowest
output's 50% crossing, reading the far word (extracted, CI run).

===============================  =====  =======  ======  ======  ======  ===========
Parameter                        typ    ss_cold  ff_hot  sf_hot  fs_hot  limit
===============================  =====  =======  ======  ======  ======  ===========
read access (ns)                 0.622  1.006    0.477   0.806   0.833   at most 5.0
least bitline split at sae (mV)  386.6  346.1    386.0   298.2   363.1   -
===============================  =====  =======  ======  ======  ======  ===========

.. image:: read_access.png
   :width: 60%

The cell and sense amplifier figures over 40 mismatch seeds at each corner
(schematic, CI run) are given below.

========================================  =====  =======  ======  ======  ======  ===========
Parameter                                 typ    ss_cold  ff_hot  sf_hot  fs_hot  limit
========================================  =====  =======  ======  ======  ======  ===========
read SNM, least of 40 seeds, 1.08 V (mV)  211.4  254.1    140.4   192.0   148.7   at least 60
sense-amplifier offset sigma (mV)         7.88   7.45     9.94    7.85    8.27    at most 12
failed writes, 40 seeds                   0      0        0       0       0       0
========================================  =====  =======  ======  ======  ======  ===========

5.2 Store
---------
A store drives the '1' side of every cell of a word to HRS in 12 ns and the
'0' side to LRS in 25 ns. The figures below come from the whole power cycle
(extracted, CI run) and from cell_write over 40 seeds (schematic, CI run).

======================================  =====  =======  ======  ======  ======  =================
Parameter                               typ    ss_cold  ff_hot  sf_hot  fs_hot  limit
======================================  =====  =======  ======  ======  ======  =================
store energy, one word (pJ)             58.0   43.6     70.5    44.5    45.3    at most 180 (typ)
least HRS after a store (kOhm)          84.2   76.0     90.3    80.8    82.8    at least 90
greatest LRS after a store (kOhm)       10.52  10.40    10.32   10.41   10.40   at most 11
latch upsets in store, 40 seeds         0      0        0       0       0       0
switch open on a floating bitline (ns)  0      0        0       0       0       0
======================================  =====  =======  ======  ======  ======  =================

The least HRS after a store misses its 90 kOhm at every corner but
ff_hot. RESET passes the '1' through the NMOS switch as a source follower,
so the device sees VDD less a threshold, and no switch-wordline level at or
below 1.65 V reaches 90 kOhm in 12 ns at ss_cold (design failure notes,
1.29). The restore figures below hold with the HRS as stored.

5.3 Power-off and restore
-------------------------
The array supply ramp and the restore are given below (extracted for the
power cycle, schematic for restore_cell and the header, CI run).

======================================  ======  =======  ======  ======  ======  ===========
Parameter                               typ     ss_cold  ff_hot  sf_hot  fs_hot  limit
======================================  ======  =======  ======  ======  ======  ===========
bit errors, power cycle, both patterns  0       0        0       0       0       0
VDDA 5% to 95%, power cycle (us)        0.607   0.700    0.564   0.688   0.667   0.5 to 1.0
pwr_en to VDDA 95%, power cycle (us)    0.714   0.860    0.598   0.753   0.770   at most 1.2
latch split as pwr_en rises (mV)        0.0024  0.0002   0.042   0.0044  0.0041  at most 5
VDDA as pwr_en rises (mV)               0.009   0.00002  3.6     1.8     0.31    -
VDDA 5% to 95%, 5.8 mA load (us)        0.661   0.785    0.588   0.722   0.712   0.5 to 1.0
pwr_en to VDDA 95%, 5.8 mA load (us)    0.782   0.965    0.641   0.818   0.838   at most 1.2
header loop phase margin (deg)          86.4    85.1     88.2    87.6    86.7    at least 45
restore failures, 40 seeds, HRS 50k     0       0        0       0       0       0
least restore margin, HRS 50k (mV)      61.0    67.6     51.0    43.0    43.8    -
restore failures, 40 seeds, HRS 30k     1       1        0       1       1       0 (stretch)
HRS drift, 10 us before restore (%)     0.13    0.20     0.15    0.06    0.02    at most 1
======================================  ======  =======  ======  ======  ======  ===========

The restore at ss_cold on the extracted array is shown below: VDDA, the two
nodes of a cell restoring '1' and of a cell restoring '0', and a bitline
(CI run, cycle_checker at ss_cold).

.. image:: restore_ss_cold.png
   :width: 90%

The array supply ramp at the five corners under the whole array's restore
load is shown below (CI run, cycle_checker, extracted).

.. image:: supply_ramp.png
   :width: 70%

The short spike of VDDA 50 ns before pwr_en (0.15 to 0.2 V) comes at the
switch wordlines' rise on nv_restore, and VDDA is back at VSS within a few
nanoseconds. The same edge couples into the cell nodes, which then
discharge through the devices and move an LRS device by about 1.8 kOhm
before the ramp in the model bench's column (design failure notes, 1.44).

5.4 Sequencer
-------------
The sequencer's testbenches and its flow are given below (CI run). The
flow is the PDK's stock OpenROAD flow at 1 GHz, timed at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5% derate.

================================  =====  ==========
Figure                            value  limit
================================  =====  ==========
self-checking testbench failures  0      0
outputs unknown after reset       0      0
worst setup or hold slack (ns)    0.022  at least 0
routing and antenna violations    0      0
================================  =====  ==========

In the power cycle of the CI run the sequencer runs in Icarus through
ngspice's d_cosim, and its outputs reach the macro through the PDK's
buffers. The shortest pulses at the macro's pins over the 16 words were
as below (cycle_checker, extracted).

===================================  =======  =======  =======  =======  =======  ===============
Figure                               typ      ss_cold  ff_hot   sf_hot   fs_hot   limit
===================================  =======  =======  =======  =======  =======  ===============
RESET pulse (ns)                     11.98    12.00    12.00    11.99    12.00    11.5 to 12.5
SET pulse (ns)                       25.00    25.00    25.00    24.99    25.00    24.5 to 25.5
nv_restore rise to pwr_en rise (ns)  50.94    50.93    50.94    50.94    50.94    at least 50
pwr_en rise to nv_restore fall (ns)  1200.06  1200.07  1200.06  1200.06  1200.07  1199.5 to 1200.5
===================================  =======  =======  =======  =======  =======  ===============

The inverse checkerboard gave the same widths within 0.01 ns at every
corner.

6. Error model
==============

nvsram/model.py predicts restore and read errors from a few block figures
that the model bench simulates at the same corner (section 6.1). A cell
restores when the discharge of its '1' node through the HRS device,
less the disturb that the restore current puts on the LRS device before
the decision and less the bitline lift, outweighs the imbalance of its own
pull-up pair. A read fails when the bitline split at sae is smaller than
the sense amplifier's offset and the bitline noise. The noise comes from
.noise at the read's operating point and is an estimate.

6.1 Agreement with the transistors
----------------------------------
For each of 40 seeds at typ the model bench bisects the smallest HRS that
still restores on transistors, with the seed's mismatch kept, and compares
it with the model's prediction from that seed's latch imbalance (schematic,
CI run). The model lies within 8.32% of the transistors on every
seed (limit 15%). In the records run the worst errors at the other corners,
where no limit applies, were 8.8% (ss_cold), 15.0% (ff_hot), 18.8% (sf_hot)
and 18.7% (fs_hot).

6.2 Restore and read error rates
--------------------------------
The records run extends the model past what transistor runs can sample.
The table below gives, for each corner, the probability that at least one
of the 256 bits fails to restore, with each cell holding the data that its
own imbalance works against (model, records run).

=========  ===========  ===========  =====================
Corner     HRS 50 kOhm  HRS 30 kOhm  HRS for 1e-6 (kOhm)
=========  ===========  ===========  =====================
typ        0.0037       1            64.3
ss_cold    0.30         1            83.8
ff_hot     0.0040       1            64.5
sf_hot     0.13         1            78.1
fs_hot     0.14         1            78.3
=========  ===========  ===========  =====================

At HRS 50 kOhm the model predicts that a whole array fails to restore in
30% of the parts at ss_cold, although 40 cells restore in every seed on
transistors. The restore decides on a small ratio: before the latch
resolves, the restore current drives the LRS device far towards HRS. The
curve below gives the failure probability of one cell and of the whole
array against HRS, with the transistor points of the typ seeds.

.. image:: restore_fail_vs_hrs.png
   :width: 95%

A read with the split of section 5.1 (at least 298 mV) lies far above
the split that the model needs for an error rate of 1e-9, 50 to 60 mV at
every corner (model, records run).

.. image:: read_error_vs_split.png
   :width: 70%

7. Layout
=========

The 4 x 4 cell tile is drawn by layout/rnv8t_tile.py. A cell measures
2.40 x 4.11 um (9.86 um2) and the tile 10.50 x 16.44 um (172.6 um2 drawn,
178.3 um2 as the sign-off measures it). Cells are mirrored to share
contacts and rails, and the cross-coupled pairs are drawn in one
orientation for matching. Every cell row has a substrate and an NWell tie.
Bitlines run vertically, and wordlines, switch wordlines and supplies
horizontally. Each memristor node is brought out as a metal pin. The tile passes the PDK's DRC deck with no error and
matches its schematic in LVS (CI run, signoff/tile.toml).

.. image:: tile_layout.png
   :width: 50%

8. Limitations
==============

The macro's limitations are listed below. All but the first are open
items of signoff/pending, where each stands with its reason and best figure.

- the restore holds only for the VDD fall, rise and wait of section 3.3,
  because at 125 C slower ramps move the stored LRS devices towards HRS
  and lose the bits that hold '1', and a longer wait with pwr_en low
  erases the stored copy;
- the stored HRS misses 90 kOhm at four corners (section 5.2);
- the model predicts a restore yield at degraded HRS well below what the
  40-seed row shows (section 6.2);
- the tile is larger than the 150 um2 planned;
- CI costs more than its budget of 240 core-minutes.
