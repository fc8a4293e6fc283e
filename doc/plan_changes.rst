Changes to the plan
===================

1 Scope
-------

This note holds the changes that the project made to the Arnix
architecture plan while the first primitives were built. Everything not
named here stands as the plan gives it.

2 Mirror pair
-------------

2.1 Arrangement
~~~~~~~~~~~~~~~

A string (units in series) is the element of the pattern. The units of a
string share diffusion without contacts between them, and neighbouring
strings in a row share a contact. Contacts along a row alternate between
drain and the common source, so a drain contact can only join two strings
of the same device. The pattern is given as rows of the letters A and B,
and the generator refuses a row in which A and B would meet at a drain.

With three strings a device (M1 and M2 of the clamped mirror), no
arrangement on a full grid of strings puts both centroids at one point,
because each device holds an odd count. The default pattern is therefore
the 3 by 2 arrangement given in the following table (row 1 at the
bottom).

========  =======  =======
Row       Left     Right
========  =======  =======
3         A        B
2         B        A
1         A        B
========  =======  =======

Both centroids lie on the middle row, and they are one third of a string
pitch apart along the rows (about 10.3 um for 2.5/10 units). A linear
gradient along the rows is therefore not cancelled. The generator accepts a
pattern whose centroids lie at most half a string pitch and half a row
pitch apart, and refuses any other.

2.2 Dummies
~~~~~~~~~~~

Each row ends in one dummy gate at both ends (the count is a parameter,
0 to 2). A dummy's gate and both of its diffusion sides are strapped in
Metal1 to the net of the terminal beside it, so the dummy is a shorted
device with zero gate-source voltage. It is left out of the schematic, and
the LVS of the sign-off command drops it as a shorted device (the run of
the primitives matched 18 devices of the default mirror_pair with its six
dummies drawn). The dummies on DA add their junction and gate-to-bulk
capacitance to IN in the clamped mirror, so the sizing script must take
the capacitance of IN from the extracted netlist.

2.3 Routing
~~~~~~~~~~~

Every row has a channel below it and a channel above it, and the channel
between two rows holds both. The Metal2 lines of a channel are given in the
following table, counted from the row outwards.

=======  ============  ==================================================
Side     Lines         Reached by
=======  ============  ==================================================
below    DA, S, DB     Metal1 columns from the diffusion contacts
above    GA, GB        Metal1 bars over the poly contact of each string
=======  ============  ==================================================

The poly of the units of a string is joined above the row in one strip
with one poly contact. The columns reach down and the bars reach up, so
the two never share a stretch of a channel. Metal3 trunks join the lines of
each net, the gates on the left and the diffusion nets on the right, in
the order DA, S, DB. The source line and trunk thus lie between those of
the two drains, which in the clamped mirror are IN and OUT. The ports are
labelled on the Metal3 trunks, and the bulk B on the guard ring.

The plan's primitive table and its sizing section call the pair
common-centroid. For three strings a device this holds across the rows
only, as given above.

3 Clamped mirror
----------------

3.1 Clamp offset
~~~~~~~~~~~~~~~~

The clamp error row runs without mismatch, but the mismatch of the input
pair, the fold sources and the load mirror moves IN away from VCLAMP. An
own row, clamp_offset, therefore holds the signed V(IN) - VCLAMP within
5 mV at the mean plus and minus three sigma of 40 mismatch samples, at
Iin of 1 nA, 1 uA and 10 uA. Like every mismatch row, it runs at the
typical corner (120 runs). The sizing script must give the whole
amplifier an offset budget in two parts, added linearly. The mean takes
at most 1 mV, the worst corner of the clamp error row. The random part
takes the remaining 4 mV at three sigma. A pair of 141 um2 a device would
spend 2.5 mV of it. The block's input pair has 320 um2 a device and
spends 1.66 mV (from the kit's mismatch parameters in the sizing script),
so the fold sources, their boost and the load mirror, referred to the
input, get 3.64 mV in quadrature.

3.2 Amplifier
~~~~~~~~~~~~~

The transistor-level schematic (*Clamped mirror*, the block's datasheet)
changes the plan's amplifier in the following points.

* The first stage is a folded cascode without NMOS cascodes. Its input
  pair is the diff_pair primitive with sixteen fingers of 10/2 a side
  (320 um2 a device), its PMOS cascodes are two units of 2/1 a side, and
  its load mirror is one unit of 1/4 a side, a unit being two fingers. The fold sources and
  I_floor are PMOS of 1/10 in strong inversion, so their mismatch adds
  little to the clamp offset.
* The bias of the first stage grows with the current of MS, as the plan
  allows. Two NMOS with their gate at X take a share of MS's current:
  tail_x (3.5/1) adds to the 2 uA tail, and boost_x (3.48/2) feeds a PMOS
  mirror of gain 2 whose outputs add to both 2 uA fold sources. boost_x
  was first drawn at MS's length as 1.74/1, where its 1.74 um2 spread the
  supply at ff -40 C and 10 uA to a mean plus three sigma of 20.62 uA
  over 40 mismatch samples on the extracted layout, against the 20 uA
  limit (*Design review table*, finding B5). At 2 um it has four times
  the area at the same W/L. A first redraw took tail_x to 7/2 as well,
  which cost about 3 degrees of phase margin at every corner (the larger
  gate on X) and left the folds only 3 % above the tail at 10 uA, because
  the narrow 1.74/1 had carried more than its drawn share; tail_x was
  therefore kept at 3.5/1 (review of this change, Section 6 of *Design
  review table*). At 10 uA in, the fold sources carry 10 % (ff -40 C),
  14 % (tt) and 17 % (ss 125 C) more than the tail in dc, against 20 %,
  13 % and 7 % with the 1.74/1 device (operating points of the schematic
  in a scratch deck of the dc testbench's circuit). At
  I_floor alone (5 uA in MS) the stage runs near 2.3 uA, and at the top
  step (45 uA in MS) near 5 uA. In the first 50 ns to 150 ns of the top
  step the boost lags and the folds fall below the tail (*Design review
  table*, Section 6, finding B3, measured with the 1.74/1 device).
* MS is 60/1 in six fingers (plan: not sized, first drawn 40/1), I_floor
  is 5 uA (6 uA), C_c is 0.66 pF (0.55 pF) and C_A stays 3.0 pF.
* Every bias current is mirrored from IBIAS or from MS's current, and no
  bias loop feeds itself, so the block has no zero-current state and
  needs no start-up path. The power-up transient (*Clamped mirror*,
  Section 8) reaches the operating point at tt from a supply ramp.
* The supply now grows with the input current, from 13.59 uA to
  13.71 uA at 10 pA to 17.69 uA to 17.89 uA at 10 uA over the corners,
  against the 20 uA limit (*Clamped mirror*, Section 6.3).

The slew ratio of the top step, I_tail C_A / (C_c 10 uA), is the sizing
model's estimate with the tail at the end of the top step. At the start of
the step the tail is 3.7 uA and the ratio about 1.7, so the step itself is
judged by the step testbench (*Design review table*, Section 6, finding
B4).

The loop was changed because the first schematic, with a fixed 3 uA tail,
long cascodes, a large load mirror and C_c of 0.39 pF, had a phase margin
of -16 to +13 degrees and oscillated at ff -40 C (*Design review table*,
Section 5, finding A1). The following attempts were made, each on a trial
schematic typed out by netlist.tcl with other sizes, and each measured by
blocks/clamped_mirror/loop_gain.tcl at every corner at 10 pA, 10 nA, 1 uA
and 20 uA, by the step testbench at every corner at Ic of 10 nA and 10 uA,
and by the dc testbench over 40 mismatch samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Change
     - Loop and step
     - Offset and supply
   * - 1
     - Fast first stage: short cascodes, no NMOS cascodes, a load mirror
       of 1/4, input pair of 10/2, fixed 4 uA tail and 4 uA fold sources,
       C_c 0.55 pF
     - Phase margin 25 to 46 degrees, 25 to 32 at 10 pA; the top step
       overshoots by 0 % at every corner
     - Not taken for the low-current margin
   * - 2
     - Attempt 1 with 2.35 pF, 3.5 pF or 4.7 pF from IN to VSS, which
       lowers the crossover at every current without touching the slew
     - At 10 pA 36 to 41, 40 to 45 and 44 to 48 degrees; the top step
       overshoots by up to 7.3 %, 12.3 % and 23.9 % (ff -40 C), because
       the top-step damping squared is the low-current crossover times
       C_A / (4 g_ms1) whatever sets that crossover
     - Not taken for the top step
   * - 3
     - A 2 uA tail that grows with MS's current (tail_x) and fixed 4 uA
       fold sources, C_c 0.55 pF; then with fold sources of 1/10 and a
       pair of 320 um2 a device, MS of 60/1
     - Phase margin 34 to 53 degrees, then 25 to 46; the top step
       overshoots by at most 3.4 %
     - Clamp offset -6.16 to +4.57 mV at 40 samples, then -4.14 to
       +3.30 mV at 40 and -5.28 to +4.28 mV at 300 samples, because the
       load mirror carries the fold current less half the small tail
       (about 3 uA) at low currents
   * - 4
     - Attempt 3 with the fold sources grown by the same share as the
       tail (boost_x), a 2 uA tail and 2 uA fold sources, a load mirror of
       1/4, I_floor of 5 uA; taken
     - Phase margin 36 to 46 degrees at every corner and current
       (*Clamped mirror loop gain*); the step rows are met at every
       corner (*Clamped mirror*, Section 6)
     - Clamp offset over 40 samples -4.38 to +3.15 mV at 1 nA, -4.35 to
       +3.15 mV at 1 uA and -4.08 to +2.96 mV at 10 uA (the row); over
       300 samples at 1 nA -3.67 to +3.10 mV, with C_c of 0.70 pF;
       supply at most 18.6 uA

The step testbench holds IN, SRC and X at the levels of a dc sweep for
the transient's operating point, because at picoamperes that operating
point alone settled on a false state at ss and at 125 C. The dc
testbench reaches each input current by a dc sweep from 1 uA on a log
scale for the same reason.

3.3 Gain law of the model
~~~~~~~~~~~~~~~~~~~~~~~~~

The exponential law A_i = exp((VG2 - VG1)/(n U_T)) holds only in weak
inversion, and M1 and M2 (W/L = 0.25) leave it above a few tens of
nanoamperes. The Verilog-A model must therefore use a current law valid
from weak to strong inversion. It is compared with the transistor bench at
tt 27 C at an input current of 10 nA and of 8 uA, each at VG2 - VG1 of
0 mV and 60 mV, and its gain must agree with the transistors' within 2 %
at all four points. At 60 mV the transistors give 4.04 at 10 nA and 1.16
at 8 uA (benches/studies/gain_law.sp), so a pure exponential law (5.97)
fails at both. The datasheet states the range of the exponential law.

3.4 Layout
~~~~~~~~~~

The plan lays the block out from the primitives (its Section 4.6). The
layout keeps that and adds the following.

- The block is drawn in three bands of parts with a channel of Metal4
  trunks below, between and above them, and C_A and C_c in a column on
  the right. Pins reach their trunk in Metal5. IN, SRC and X share the
  channel above M1 and M2, OUT leaves by the channel below them.
- tail_x, boost_x and the 0.5/10 device of the cascode bias stack are
  single devices of the kit's generator inside a tie ring of the
  project's own. A unit array splits a device into two fingers of half
  the width, and the two adaptive devices carry another current that
  way at the same gate voltage, which raised the supply at ff -40 C and
  10 uA to 21.3 uA on the first extracted layout. The 0.5/10 device is
  below the unit array's least width.
- The fixed tail is a unit array of its own, so that the starved-bias
  fault can be planted in the layout through the array's call.
- unit_array ties its dummy rows above and below the array to its tie
  ring (the bulk) instead of to the array's common source. For the PMOS
  cascodes the common source is the folding node FA or FB, which the
  rows loaded with about 48 um2 of p+ diffusion each. The rows' ends in
  each device row stay dummies tied to the source.
- A unit_array of one column now puts each unit's drain between its two
  fingers, as the primitive's definition asks. Before, the shared-drain
  rule of the rows put the drain at both row ends.
- C_c is cut from 0.66 pF to 0.50 pF. On the extracted layout the top
  step (10 uA to 20 uA) overshot by 14.3 % to 18.1 % at ff with 0.66 pF
  and the cascodes' dummy rows on FA and FB. With those rows off FA and
  FB (left out in that trial) it overshot by 12.8 % at ff 125 C, by
  21.0 % with 0.80 pF and by 2.8 % with 0.50 pF, and with the rows tied
  to the ring and 0.50 pF by 2.79 % (runs of the step bench alone at
  ff 125 C and Ic of 10 uA). With the pair's lines reordered as below,
  the sign-off run gives 0.81 % at ff 125 C and 1.06 % at ff -40 C.
  The cut costs phase margin at the lowest currents: the least margin of
  the schematic's loop falls from 35.6 to 28.0 degrees (ff -40 C,
  10 pA). Trials with 0.55 pF and 0.60 pF gave 31.3 and 34.2 degrees
  with 3.7 % and 6.9 % of top-step overshoot at ff 125 C, and 0.50 pF
  is kept for the margin of the overshoot row. The wiring and junction capacitance at the
  folding nodes lowers the amplifier's second pole, and the smaller C_c
  raises the crossover less than it raises the slew ratio of the top
  step. The sizing script holds every target with 0.50 pF.
- The mirror_pair orders its lines and trunks DA, S, DB instead of S,
  DA, DB, so that IN and OUT never run side by side. The extracted
  coupling from IN to OUT fell from 41 fF to 1.8 fF (extraction of
  `signoff run` before and after the change).
- The M1/M2 pair stays the default pattern with its centroids one third
  of a string pitch apart (10.3 um), a gain error of 0.031 % for each
  1 mV/mm of threshold gradient along the rows in weak inversion. The
  exact common centroid of four strings of four 1.875/7.5 units would
  cancel it at the same area, but would leave the pair whose mismatch
  the primitive's sign-off measured.
- The faults that a spec row catches are planted in the schematic and
  the layout alike, because the rows are judged on the extracted layout.
  output_missized cuts one string of M2 off OUT in both (its drain on a
  net of its own, and the Via2 of its row erased), and ota_bias_starved
  cuts the fixed tail's fingers to 0.3/4 and tail_x to 0.44/1 in both.

4 Weight column
---------------

This section gives the details of the column that the plan (Section 5 of
the architecture) leaves open. The column's schematic is
blocks/weight_column/weight_column.spice, typed out by
blocks/weight_column/netlist.tcl, and its datasheet is *Weight column*.

4.1 Cell
~~~~~~~~

Each cell stores its bit in a latch of two cross-coupled HV inverters
(NMOS 1/0.45, PMOS 0.3/1) with the nodes Q and QB. Two NMOS access
devices (1/0.45) join Q to WBL and QB to WBLB while the cell's write
wordline is high. The pull-ups are long and narrow, so that the access
devices overwrite the latch. A write needs WBL and WBLB complementary
while the wordline is high, because one access device alone does not
flip the latch (with both bitlines high the bit is lost at ff); the
column drives both from the pin WD through two inverters. The read branch is one unit of the
unit_array primitive (two PMOS fingers of 2/4, source at VDD, gate at
VBP) in series with two PMOS switches of 1/0.45 into the bitline BL. The
upper switch has its gate on QB and conducts while the cell holds one;
the lower has its gate on the cell's read wordline, which is active low
inside the block (RWLB). Every device of the cell is an sg13_hv device
inside the model's valid range.

4.2 Unit current and VBP
~~~~~~~~~~~~~~~~~~~~~~~~

The unit current is set by the reference current that the user draws
out of the pin IREF, 500 nA nominal. IREF is the drain of a replica read
branch whose two switches are held on (gates at VSS) and whose gate is
tied to that drain, so that the replica is diode-connected through its
own switches and its node is VBP. Every cell's unit source, both
standing sources and the replica are the same branch, so that a unit
carries IREF whatever the PMOS corner. The remaining error is the
difference of drain voltage between the replica (at its own V_SG, 0.67 V
to 0.93 V over the corners) and a unit whose switches feed BL at VCLAMP
(1.09 V across the unit source). With the long 2/4 fingers, a unit
read at OUT carries IREF within 0.33 % at every corner (*Weight column*,
Section 6). The nominal load of the
mirror is 16 units and the standing current, 17 x 500 nA = 8.5 uA, under
the 9 uA of finding W2 and inside the mirror's 1 nA to 10 uA.

4.3 Standing current
~~~~~~~~~~~~~~~~~~~~

One more read branch with both switches held on feeds one unit into BL
at all times (I_S), and a matched branch feeds one unit into OUT, so
that OUT carries the cells' sum alone. I_S is one unit. The own row
idle_settle and its fault judge the size, with the MAC bench of the
column's part 2.

4.4 Drivers
~~~~~~~~~~~

Every digital pin takes 0/3.3 V logic. Each write wordline pin WWLk
drives two HV inverters in series, whose output is the cell's write
wordline. Each read wordline pin RWLk drives one HV inverter, whose
output is the cell's active-low RWLB. The write data pin WD drives an
inverter that gives WBLB, and WBLB drives a second inverter that gives
WBL. Every inverter is an NMOS of 1/0.45 and a PMOS of 2/0.45.

4.5 Sequencer
~~~~~~~~~~~~~

The sequencer (blocks/weight_column/sequencer.v) is synchronous to the
rising edge of its clock, and every output is a register, cleared at
once by the active-low asynchronous reset. Its parameters are counts of
clock cycles: STARTUP (160), WRITE (3), GAP (1) and READ (8), for a clock
of 8 MHz, and a build with STARTUP, GAP or READ under 1, or WRITE under
3, stops. At edge STARTUP after reset it samples the inputs mac and
weights.

* Pattern mode (mac low): 20 passes with the words 0x0000, 0xffff,
  0xaaaa, 0x5555 and 1 << j for j = 0 to 15, cell k holding bit k. Each
  pass writes the cells 0 to 15, waits GAP cycles, and reads the cells 0
  to 15 one at a time. A write takes WRITE cycles: the data is set in the
  first, the write wordline is high in the middle ones, and the data is
  held in the last. A read takes READ + 1 cycles: every wordline is low
  in the first, and the cell's read wordline is high in the others. After
  the last pass the output done stays high.
* MAC mode (mac high): one write pass of the word sampled at edge
  STARTUP, the gap, and then the read wordlines take the input vector
  sampled at every edge from edge STARTUP + 16 WRITE + GAP + 1 on, one
  edge after it is applied. done stays low.

At most one write wordline is high at any time, a write and a read
wordline are never high together, and in pattern mode at most one read
wordline is high. A pattern test takes 160 + 20 x 193 cycles, 503 us at
8 MHz. The clock was 1 MHz with READ = 2 in the first draft; it was
raised so that the writes, which need nanoseconds, no longer take three
microseconds each of the co-simulated transient, while a read keeps its
1 us.

4.6 Start-up wait
~~~~~~~~~~~~~~~~~

After a 10 us supply ramp with every wordline low, SRC settles to
within 1 mV of its final level in a few microseconds, slowest at
ss 125 C (5.8 us in the first scratch deck, 6.8 us in the reviewer's with
the biases ramped; finding R5). The wait counts from the release of
reset, which must come after VDD, IREF and the mirror's biases stand.
STARTUP is 160 cycles, 20 us at 8 MHz, about three times the slowest
settling, so the wait alone covers it before the first write; the first
read of a one comes another 244 cycles (30.5 us) later. The power-up
testbench of the column releases reset 1.5 us after a 10 us ramp, prints
the settling of SRC and reads the whole pattern.

4.7 Read decision
~~~~~~~~~~~~~~~~~

The pattern bench records the OUT current. The decision
(benches/weight_column/decide.tcl) strobes each read half a period before
the cell's read wordline falls, 937.5 ns after it rises at 8 MHz, and
reads a one where OUT exceeds half of the reference current. The expected bit comes from the pass's word, and the
strobe times from the sequencer's counts and the bench's clock, never
from the wordlines that the sequencer drives. The margins are given in
units of the reference current: that of the weakest one above the
threshold and that of the strongest zero below it.

4.8 Co-simulation
~~~~~~~~~~~~~~~~~

The benches run the sequencer's own source, built by Verilator through
ngspice's vlnggen into a library for the d_cosim model (`make cosim`).
XSPICE's digital models would need the RTL translated into gates by
another script, which would then be the thing simulated. The library
takes its inputs in the order clk, rst_n, mac, weights[15:0],
vector[15:0] and gives its outputs as wd, done, wwl[15:0], rwl[15:0],
each bus from its most significant bit, which is not the order of the
RTL's port list; `make cosim` stops when the headers that vlnggen
writes give another order. The bench clock is an XSPICE d_osc, whose
edges are events of the digital simulation and add no breakpoint to the
transient while no wordline switches. The transient's step is held to
50 ns: with steps up to 1 us between wordline edges the solver failed to
converge a few nanoseconds into a read wordline edge at ff -40 C, on the
schematic driven by plain voltage sources too.

4.9 Run time
~~~~~~~~~~~~

One corner of the whole pattern test takes 17 to 28 minutes of one core
on the schematic, so its row pattern_errors cannot run at five corners
within CI's 60 minutes on two cores. CI judges the first four passes at
tt, an own row that also catches the column's faults, and the whole test
runs outside CI by signoff sim (*Weight column*, Sections 7 and 9).

5 Sizing
--------

The sizing script (*Sizing of the clamped mirror*) moved the plan's
starting point. The following table gives the values that replace those of
the plan's Sections 4.3 to 4.5.

=====================  ==================  ==================  ============================================
Value                  Plan                Now                 Reason
=====================  ==================  ==================  ============================================
VG1                    about 2.55 V        2.54 V              SRC keeps 0.3 V at 20 uA, ss 125 C
VCLAMP                 about 2.35 V        2.20 V              0.2 V above SRC at 10 pA, ff 125 C (1.99 V)
C_A                    2.5 pF to 3 pF      3.0 pF              slew ratio of the top step of at least 2
C_c                    0.55 pF             0.50 pF             overshoot of the extracted layout (3.4)
I_floor                about 6 uA          5 uA                supply with the adaptive bias
MS                     not sized           6 fingers of 10/1   saturated at 0.3 V with 2 x 20 uA + I_floor
Settling at 10 nA      about 25 us         38.6 us             ss 125 C with wcs, C_A of 3.0 pF
Supply at 10 uA        about 15.5 uA       at most 18.6 uA     ff -40 C, the bias grows with the current
C_SRC at the top step  about 1.8 pF        about 1.7 pF        M1 and M2 give 0.93 pF to 1.01 pF measured
=====================  ==================  ==================  ============================================

The first stage must move SRC at least twice as fast as the top step
demands, I_tail C_A / (C_c 10 uA) of at least 2, because the loop model is
linear and cannot show slewing. The damping is judged at both ends of the
step row and by the overshoot of the modelled step at every step, because
in the middle of the row the complex poles are lightly damped (0.61 to
0.66) but a slower real pole governs the step. The mean gain error at
1 uA must stay within 0.45 % at tt, because three sigma of the mismatch
takes 1.52 % of the gain mismatch row's 2 %. The column cells keep 1.10 V
to VDD with the lower VCLAMP.
