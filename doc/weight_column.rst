Weight column
=============

1 Design
--------

The weight column holds 16 one-bit weight cells on one bitline, which is
the input IN of a clamped mirror (*Clamped mirror*). A cell that holds a
one and whose read wordline is high adds one unit current to the
bitline, and the mirror copies the bitline current to OUT while it holds
the bitline at VCLAMP. The column is built of the 3.3 V devices of IHP
SG13G2 (sg13_hv_nmos and sg13_hv_pmos) and the kit's MIM capacitors of
the mirror, and holds no ideal element.

Each cell stores its bit in a latch of two cross-coupled inverters,
written from the write bitlines WBL and WBLB through two NMOS access
devices while its write wordline is high. Its read branch is a PMOS unit
source in series with two PMOS switches into the bitline: the upper
switch conducts while the cell holds a one, the lower while its read
wordline is high. The unit sources take their gate voltage VBP from a
replica of the read branch fed with the reference current at the pin
IREF, so a unit carries the reference current at every corner. One more
unit feeds a standing current into the bitline at all times, so that the
mirror never idles, and a matched unit feeds the same current into OUT,
so that OUT carries the cells' sum alone. Inverters at the block's edge
drive the wordlines and the write bitlines from 0/3.3 V logic pins.

A wordline sequencer in Verilog (blocks/weight_column/sequencer.v)
writes and reads the cells. It runs a pattern test by itself after
reset, and in MAC mode writes a weight word and then applies read
vectors.

The schematic is blocks/weight_column/weight_column.spice, typed out by
blocks/weight_column/netlist.tcl, which copies the clamped mirror's
schematic into it. The column has no layout yet, so every result below
is of the schematic. The column's details and their reasons are given
in *Changes to the plan* (Section 4), and the findings of its reviews in
*Design review table* (Sections 9 and 10).

2 Pins
------

The column has the following pins. Every digital pin takes 0/3.3 V
logic; its inverter switches at 1.46 V to 1.54 V over the corners, and
IREF must stay at or below 528 nA for 17 units to stay under 9 uA (both
from the reviewer's decks, *Design review table*, Section 10, findings
R8 and R3).

=========  =========  ==================================================================
Pin        Direction  Function
=========  =========  ==================================================================
OUT        output     the cells' sum, one reference current a cell read as one, into
                      the pin; the load holds it at VCLAMP (2.20 V)
IREF       bias       reference current drawn out of the pin, 500 nA nominal and at most
                      528 nA, so that 16 units and the standing current stay under
                      9 uA; the pin sits at VDD - V_SG of a unit, 2.37 V to 2.63 V
VG1, VG2   bias       gates of the mirror's M1 and M2, 2.54 V from low-impedance
                      sources, as for the clamped mirror; VG2 must equal VG1,
                      because the standing current cancels at OUT only at unity gain
VCLAMP     bias       clamp voltage of the bitline, 2.20 V from a low-impedance
                      source, as for the clamped mirror
IBIAS      bias       bias current of the mirror, 1 uA into the pin
WD         input      write data; WBL follows WD and WBLB its inverse
WWL0-15    input      write wordlines, active high, one at a time
RWL0-15    input      read wordlines, active high
VDD        supply     3.3 V
VSS        supply     ground and substrate
=========  =========  ==================================================================

The block draws the mirror's supply (*Clamped mirror*, Section 4), the
replica's reference current, and one unit each for the standing
current and its copy at OUT.

3 Devices
---------

The following table gives the devices of one cell, the drivers and the
bias. Sizes are W/L in um of one finger.

=====================  ======  ==================  ==========================================
Device                 Type    Size                Function
=====================  ======  ==================  ==========================================
Latch pull-downs       nmos    1/0.45              cross-coupled with the pull-ups
Latch pull-ups         pmos    0.3/1               long and narrow, so that a write wins
Access devices         nmos    1/0.45              Q to WBL and QB to WBLB while WWL is high
Unit source            pmos    2 fingers of 2/4    one unit of the unit_array primitive
Bit switch             pmos    1/0.45              gate on QB, on while the cell holds one
Wordline switch        pmos    1/0.45              gate on RWLB, on while the cell is read
Replica                pmos    one read branch     both switches on, diode-connected at IREF
Standing sources       pmos    two read branches   both switches on, into IN and into OUT
Inverters              n/p     1/0.45, 2/0.45      two for each WWL, one for each RWL, two
                                                   for WD
=====================  ======  ==================  ==========================================

4 Cell
------

A write sets the data on WD one clock cycle before the cell's write
wordline rises and holds it one cycle after the wordline falls. WBL and
WBLB are then complementary while the wordline is high, which the write
needs: one access device alone does not flip the latch (*Design review table*,
Section 10, finding R6). The pull-ups (0.3/1) are far weaker than the
access devices (1/0.45), so the access pair overwrites the latch from
either state at every corner.

A read lowers the cell's RWLB. While the cell holds one (QB low) both
switches conduct and the unit source feeds one unit into the bitline.
While it holds zero the bit switch is off and the read adds nothing but
the charge of the node between the two switches.

5 Sequencer
-----------

The sequencer (blocks/weight_column/sequencer.v) is synthesisable
Verilog, synchronous to the rising edge of clk. Its ports are given in
the following table.

========  =========  =====  =========================================================
Port      Direction  Width  Function
========  =========  =====  =========================================================
clk       input      1      clock, 8 MHz at the default counts
rst_n     input      1      asynchronous reset, active low; clears every output at once
mac       input      1      sampled at edge STARTUP: 0 runs the pattern test, 1 MAC mode
weights   input      16     MAC mode: the word written into cells 0 to 15
vector    input      16     MAC mode: the read wordlines, taken at every edge
wwl       output     16     write wordlines, to WWL0 to WWL15
rwl       output     16     read wordlines, to RWL0 to RWL15
wd        output     1      write data, to WD
done      output     1      high after the last pass of the pattern test
========  =========  =====  =========================================================

Its parameters are counts of clock cycles, given in the following
table with their defaults. A build with a count under its least value
stops, because the missing module sequencer_parameter_out_of_range is
instantiated.

==========  =======  =====  ================================================
Parameter   Default  Least  Meaning
==========  =======  =====  ================================================
STARTUP     160      1      wait after reset, 20 us at 8 MHz
WRITE       3        3      cycles of one write: data, wordline, hold
GAP         1        1      cycles between the last write and the first read
READ        8        1      cycles that a read wordline is high, 1 us at 8 MHz
==========  =======  =====  ================================================

Number the rising edges after rst_n rises 1, 2 and so on. In pattern
mode the sequencer runs 20 passes with the words 0x0000 (all zeros),
0xffff (all ones), 0xaaaa (checkerboard, ones in the odd cells), 0x5555
(its inverse) and 1 << j for j from 0 to 15 (walking one), cell k
holding bit k. Pass p starts at edge STARTUP + 1 + 193 p. It writes
cells 0 to 15, waits GAP cycles, and reads cells 0 to 15 one at a time;
a read opens with one cycle in which every wordline is low. The
following diagram gives the write and the read of one cell at the
default counts, one column of characters a clock cycle; the decision's
strobe (S) falls half a cycle before the read wordline falls.

.. code-block:: text

   cycle        c0   c1   c2 | c0   c1   c2   c3   c4   c5   c6   c7   c8
                write of k   | read of k
   wd       ====<  bit k     >===== 0 ================================
   wwl[k]   ________/‾‾‾‾\________________________________________________
   rwl[k]   ______________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___
   strobe                                                           S

The whole pattern test takes 160 + 20 x 193 = 4020 cycles, 503 us at
8 MHz, and done rises one edge after the last read. At most one write
wordline is high, a write and a read wordline are never high together,
and in pattern mode at most one read wordline is high. The first read of
a one (cell 0 in the all-ones pass) comes 244 cycles after the start-up
wait ends.

In MAC mode the sequencer writes the word sampled at edge STARTUP as
one pass of writes, waits GAP cycles, and then drives rwl with vector as
sampled at every edge from edge STARTUP + 50 on, one edge after it is
applied; done stays low.

The wait and the read time are fixed in cycles, so another clock needs
other counts. A read wordline must stay high for at least 0.9 us before
the strobe, and reset must be released after VDD, IREF and the mirror's
biases stand (*Design review table*, Section 10, findings R4 and R5).

The test tests/sequencer.test builds the sequencer with Icarus Verilog
and runs the testbench tests/cases/sequencer_tb.v, which computes the
expected wordlines, data and done of every cycle from the pattern words
and the counts, and checks the four rules above on the outputs. It runs
the whole pattern, resets in a write and in a read, and MAC mode, at the
default counts and at two sets of small counts, and four planted cases
that force two wordlines high together, which must fail. A build with a
count one under its least value must stop.

6 Unit current and standing current
-----------------------------------

A unit carries the reference current drawn from IREF, whatever the PMOS
corner: the replica sets VBP to the gate voltage at which one read
branch carries IREF, and every unit is the same branch. The following
table gives, at each corner, the OUT current of one cell read as one
minus that of no cell, the OUT current with no cell read (the residue of
the standing current and its copy), both in units of IREF, the voltage
of the IREF pin, and the bitline's offset from VCLAMP. It comes from
`signoff sim signoff/weight_column.toml unit` on commit 13b8c5a
(benches/weight_column/unit.sp, two operating points, cell 0 held at
one).

=========  ==========  =======================  ==========  ==============
Corner     Unit        Residue at OUT           IREF pin    BL - VCLAMP
=========  ==========  =======================  ==========  ==============
tt         1.0010      5.8e-06                  2.475 V     -0.39 mV
ss -40 C   1.0006      3.0e-06                  2.369 V     -0.28 mV
ss 125 C   1.0012      4.4e-04                  2.519 V     -0.58 mV
ff -40 C   1.0010      3.6e-06                  2.478 V     -0.30 mV
ff 125 C   1.0033      1.9e-03                  2.625 V     -0.67 mV
=========  ==========  =======================  ==========  ==============

The unit at OUT lies within 0.33 % of IREF at every corner. The residue
rises at 125 C with the leakage of the column into the bitline and OUT.
The standing current is one unit, so that 16 cells and the standing
current draw 17 x 500 nA = 8.5 uA from the bitline at the nominal IREF.

7 Pattern test
--------------

The pattern testbench (benches/weight_column/pattern.sp) runs the
sequencer's library from `make cosim` inside ngspice through d_cosim,
with an XSPICE clock of 8 MHz, and drives the column's pins through DAC
bridges with 10 ns edges; OUT is held at VCLAMP. It releases reset at
0.9375 us and runs the start-up wait and as many passes as its parameter
passes gives; the clock, the sequencer, the bridges and the column are
in benches/weight_column/sequencer.inc, which the power-up testbench
includes too. The decision (benches/weight_column/decide.tcl, run by
signoff after each run) reads OUT at the strobe of each read from the
run's waveform, calls a one above half of IREF, and compares it with the
bit of the pass's word. It prints the bits read wrong (errors), the
least margin of a read against the threshold (margin_lsb), the weakest
one and the strongest zero, and the mean one and mean zero, all in units
of IREF, and writes every read to reads.csv in the run's folder. Its
test, tests/decide.test, holds reads just past the threshold in both
senses, the worst of unequal reads in both orders, the strobe time of
one read against a hand calculation, and missing or garbled files,
which must fail.

The following table gives the results. The first four passes (zeros,
ones and both checkerboards, 64 reads) are the row pattern_head_errors,
judged in CI at the typical corner; the whole test (320 reads) is the
row pattern_errors.

=========  ======  ===========  ======  ==========  ===========  ==============  =========  ==========
Corner     Passes  Reads wrong  Reads   Margin      Weakest one  Strongest zero  Mean one   Mean zero
=========  ======  ===========  ======  ==========  ===========  ==============  =========  ==========
tt         4       0            64      0.410       0.922        0.090           0.962      0.042
ss -40 C   20      0            320     0.385       0.885        0.099           0.925      0.010
ss 125 C   20      0            320     0.306       0.806        0.152           0.871      0.018
tt         20      none         --      --          --           --              --         --
ff -40 C   20      none         --      --          --           --              --         --
ff 125 C   20      none         --      --          --           --              --         --
=========  ======  ===========  ======  ==========  ===========  ==============  =========  ==========

The runs marked none stop with "timestep too small" at 289 us (tt),
46 us (ff -40 C) and 86 us (ff 125 C) and give no figure. The row at tt
with four passes comes from `signoff run
signoff/weight_column.toml` on commit 13b8c5a, the rows with 20 passes
from `signoff sim signoff/weight_column.toml pattern_full --corner C
--at passes=20` on the same commit. Margins and currents are in units of
IREF. At both ss corners the least margin is that of the weakest one,
because the mirror has not settled fully 0.94 us after the read
wordline rises, most at ss 125 C; at tt it is that of the strongest
zero, the tail of the one read before it.

At tt, ff -40 C and ff 125 C the whole test does not run to its end: the
transient stops with "timestep too small" a few nanoseconds into the
edge of a wordline pin, in the first passes at ff -40 C. In scratch
decks of the schematic at ff -40 C (not committed) the same stop
appeared with the sequencer replaced by fixed voltage sources, and it
moved or vanished with the step limit, the tolerance and the length of
the wordline inverters, so it lies in the solver on this circuit and
not in the co-simulation. With a step limit of 50 ns and reltol 1e-4 the
slow corners run through; a step limit of 10 ns or reltol 1e-5 passed
the first 100 us of that corner in those decks and would take several
times longer. The rows therefore stand in signoff/pending with these
figures, and the power-up testbench (Section 8) adds tt and ff 125 C.

8 Power-up
----------

The power-up testbench (benches/weight_column/power_up.sp) ramps VDD,
the biases, IREF and the load from zero over 10 us, holds reset until
1.5 us after the ramp, and runs the whole pattern test, judged by the
same decision. It also prints the time after the ramp at which SRC last
lies more than 1 mV from its level at the end of the start-up wait
(wake_us). The following table gives its results.

=========  =======  ===========  ======  ======  ===========  ==============
Corner     Wake     Reads wrong  Reads   Margin  Weakest one  Strongest zero
=========  =======  ===========  ======  ======  ===========  ==============
tt         4.32 us  0            320     0.410   0.922        0.090
ss -40 C   5.32 us  0            320     0.384   0.884        0.099
ss 125 C   5.77 us  0            320     0.311   0.811        0.152
ff -40 C   none     none         --      --      --           --
ff 125 C   3.42 us  0            320     0.378   0.878        0.100
=========  =======  ===========  ======  ======  ===========  ==============

The run at ff -40 C stops with "timestep too small" at 58.9 us and
gives no figure. The table comes from `signoff sim signoff/weight_column.toml power_up
--corner C --at passes=20` on commit 13b8c5a. SRC settles within 6 us of
the ramp's end at every corner that ran, against the wait of 20 us, and
every read of the first pass of ones (edge 404, 30.5 us after the wait)
is right. Started from the ramp, the whole test runs to its end at tt
and ff 125 C, where the pattern testbench stops, so every bit of the
pattern test is read right at four of the five corners, and at ff -40 C
neither testbench gives a figure.

9 Run time
----------

One corner of the whole pattern test (503 us of transient) took 1009 s
at ss 125 C and 1656 s at ss -40 C on one core of the machine that made
these runs (`signoff sim signoff/weight_column.toml pattern_full --at
passes=20` on commit 13b8c5a, five runs in parallel), and the power-up
testbench 1035 s to 1077 s. A corner costs about 113 points of the
transient a microsecond (56900 points at ss 125 C), with steps of at
most 50 ns and many more at every wordline edge, at about 18 ms a point
for the 397 transistors of the column and its mirror. Five corners of the
whole test would take 1.5 to 2.5 hours of one core, 45 to 70 minutes on
CI's two cores, where CI's limit is 60 minutes for everything and the
rest of CI took 33 minutes before the column.

The column's share of CI is therefore the first four passes at tt and
its two faults, run by the same row. In `signoff run
signoff/weight_column.toml` on commit 13b8c5a (three cores) the spec
check took 248 s and the faults 260 s, the two fault runs in parallel,
and the whole run 509 s; the Verilator build of the sequencer takes
about 15 s and is made once for the project and once for each fault's
copy. In .ci/run on a clean clone of commit 19c5b09 pinned to two cores,
the column's spec check took 184 s and its faults 183 s, and the whole
of CI 44 min 23 s (make test 2656 s) against the limit of 60 minutes.

10 Faults
---------

The column's faults are patches applied to a copy of the project, each
with first lines that say it is a deliberate test bug. Both are judged by
the row pattern_head_errors at tt in CI's sign-off run.

==========================  =============================================  ==================================
Fault                       Planted as                                     Caught by pattern_head_errors
==========================  =============================================  ==================================
sequencer_skips_wordline    the read wordline of cell 9 never rises        2 bits wrong (cell 9 in all ones
                                                                           and in the checkerboard)
latch_unwritable            the latch pull-ups drawn 6/0.45 in the         32 bits wrong (every one of the
                            schematic and its script, so that the access   four passes)
                            devices cannot write
==========================  =============================================  ==================================

The counts come from the faults check of `signoff run
signoff/weight_column.toml` on commit 13b8c5a.

11 Open items
-------------

* The whole pattern test does not run to its end at tt, ff -40 C and
  ff 125 C (Section 7), and takes too long for CI at five corners; the
  row pattern_errors stays pending.
* The MAC testbench, the rows mac_inl, idle_settle and mac_settle, and
  the standing current's fault come with the column's part 2. Finding R1
  of the review (VBP pulled by the unit drains when many cells are read
  together, a bitline peak of 12.4 uA to 13.1 uA) bears on them and is
  not mended.
* The column has no layout, LEF or area figure.
