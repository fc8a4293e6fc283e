Clamped mirror
==============

1 Design
--------

The clamped mirror is the source-driven active-input current mirror of
*Very Wide Range Tunable CMOS/Bipolar Current Mirrors with Voltage Clamped
Input* (Section III-A, Fig. 3(a), with the gain control of Fig. 6(a)),
built of the 3.3 V devices of IHP SG13G2. The input current enters IN,
the drain of M1. M1 and M2 share the source node SRC, and their gates sit
at VG1 and VG2. An amplifier compares IN with VCLAMP and drives the gate
X of the NMOS sink MS, whose drain is SRC, so that M1 conducts the input
current while IN stays at VCLAMP. M2 then conducts the input current
times exp((VG2 - VG1)/(n U_T)) in weak inversion into OUT, which the load
must hold near VCLAMP. MS carries both mirror currents and I_floor, a
standing current of 5 uA that a PMOS source feeds into SRC, so that the
loop keeps a transconductance at SRC at the lowest input currents.

The amplifier is a folded cascode with an NMOS input pair (amp_input, the
diff_pair primitive with sixteen fingers of 10/2 a side). PMOS cascodes fold the
two drain currents down into a simple NMOS mirror, whose output is X. IN
drives the pair side that feeds the diode side of the mirror, so X rises
when IN rises above VCLAMP. The gate of the PMOS cascodes comes from a
stack after *A High-Swing MOS Cascode Bias Circuit* (Section IV). The
first stage's bias grows with the current of MS: tail_x and boost_x, two
NMOS with their gate at X, add a share of MS's current to the 2 uA tail
and, through a PMOS mirror, to both 2 uA fold sources. boost_x is drawn
at twice MS's length, so that its mismatch spreads the supply less
(Section 6.3). The stage thus runs near 2.3 uA at the lowest currents, where a
low transconductance keeps the loop's crossover low, and near 5 uA at the
top of the step row, where the top step needs both a higher crossover
and the slew current. In dc the fold sources carry more than the tail,
so that X can slew at the whole tail. Every other bias current is mirrored from the 1 uA
fed into IBIAS, and no bias loop feeds itself, so the block has no
zero-current state and no start-up path.

The loop is compensated by C_A (3.0 pF) from SRC to IN, which cancels the
integrator at IN above g_m1 / C_A, and by C_c (0.50 pF) from X to SRC
around MS. Both are MIM capacitors. The sizes follow *Sizing of the
clamped mirror*, with the changes given in *Changes to the plan*
(Section 3.2), which also records the attempts that led to this loop.

The schematic is blocks/clamped_mirror/clamped_mirror.spice, typed out
by blocks/clamped_mirror/netlist.tcl. It holds the kit's sg13_hv_nmos,
sg13_hv_pmos and cap_cmim and the project's mirror_pair and amp_input,
and no ideal element. The layout is drawn by
blocks/clamped_mirror/layout.tcl (Section 5). The results of Sections 6
to 11 come from the extracted layout of the current design, and each
table names its run. The loop gain of Section 8 is also given on the
schematic.

2 Pins
------

The block has the following pins.

=======  =========  ==========================================================
Pin      Direction  Function
=======  =========  ==========================================================
IN       input      clamped current input (the bitline), 1 nA to 10 uA
OUT      output     mirrored current, to be held at about VCLAMP by the load
VG1      bias       gate voltage of M1, 2.54 V
VG2      bias       gate voltage of M2; VG2 - VG1 sets the gain
VCLAMP   bias       clamp voltage of IN, 2.20 V
IBIAS    bias       bias current fed into the block, 1 uA
VDD      supply     3.3 V
VSS      supply     ground, and the substrate of every NMOS device
=======  =========  ==========================================================

VG1, VG2 and VCLAMP must be driven from low-impedance sources, because
the gates of M1 and of the input pair couple the top step into them.
Every row of Section 6 is measured with ideal sources on these pins.
Every pin except VSS is a Metal4 line that ends at the left edge of the
layout, where it is labelled. VSS is labelled on the Metal1 of the
block's substrate ring. The LEF abstract (build/mag/clamped_mirror.lef,
written by `make layouts` with Magic's lef write) gives the same pins and
covers every other shape with obstructions.

3 Devices
---------

The following table gives the devices. A unit is two fingers of the size
given, of the device type given. The shares of MS's current are those of
the schematic's operating point at tt and 10 uA in, where MS carries
25.2 uA.

========================  ===========  ================================================  ==================
Device                    Type         Size                                              Current
========================  ===========  ================================================  ==================
M1, M2 (mirror_pair)      nmos         3 strings of 3 units of 2.5/10 each               Iin each
MS                        nmos         60/1 in 6 fingers                                 2 Iin + 5 uA
Input pair (amp_input)    nmos         16 fingers of 10/2 a side                         1.2 to 2.5 uA a side
Tail                      nmos         2 units of 2/4                                    2 uA
tail_x                    nmos         3.5/1, gate at X                                  0.07 of MS's current
IBIAS reference           nmos         1 unit of 2/4, diode                              1 uA
Fold sources              pmos         2 units of 1/10 a side                            2 uA a side
boost_x                   nmos         3.48/2, gate at X, into the boost reference       0.04 of MS's current
Boost reference           pmos         1 unit of 1/10, diode                             0.04 of MS's current
Fold boost                pmos         2 units of 1/10 a side                            0.09 of MS's current
PMOS cascodes             pmos         2 units of 2/1 a side                             1 to 2.5 uA a side
Load mirror               nmos         1 unit of 1/4 a side                              1 to 2.5 uA a side
PMOS reference            pmos         1 unit of 1/10, diode, pulled by 1 nmos unit      1 uA
PMOS cascode stack        pmos         2/4 diode over 0.5/10, pulled by 1 nmos unit      1 uA
I_floor                   pmos         5 units of 1/10                                   5 uA
C_A                       cap_cmim     4 units of 22.3 x 22.3 um, 3.00 pF
C_c                       cap_cmim     1 unit of 18.2 x 18.2 um, 0.50 pF
========================  ===========  ================================================  ==================

The schematic also holds the dummies at the row ends of the arrays whose
edge terminal is a signal net, each the size of one finger of its array
with its gate on VSS (NMOS) or VDD (PMOS) and both diffusions on that net:
three each on IN and OUT (2.5/10), two on TAIL (10/2), two each on CA and
X (1/4), two each on FA and FB (2/1) and two on MP (1/4). They carry no
current (Section 5.5).

4 Operating point
-----------------

The operating point at every corner at 10 pA, 1 nA, 1 uA, 10 uA and
20 uA, with V(SRC), V(X) and the saturation margins of M1, M2, MS, the
PMOS cascode, the load mirror, the fold source, the tail and the fold
boost, is given in *Clamped mirror operating point* (Section 1). Those
tables are typed out by blocks/clamped_mirror/operating_point.tcl from
ngspice runs of the schematic, with OUT held at VCLAMP, VG1 = VG2 =
2.54 V and 1 uA into IBIAS. The smallest margins are the following.

* M1 and M2 keep 0.04 V at ff 125 C at 10 pA, where SRC rises to 1.99 V,
  and 0.20 V or more from 1 nA up at every corner.
* MS keeps 0.12 V at ss 125 C at 20 uA, where SRC falls to 0.30 V.
* The load mirror keeps 0.17 V at ff 125 C at 10 pA, where X sits lowest
  (0.44 V).
* The fold sources keep 0.34 V (ff -40 C, 20 uA), the fold boost
  0.24 V (ss -40 C, 20 uA) and the PMOS cascode 1.4 V or more.

The branch currents at 1 uA are given in the same document (Section 2).
At tt the current from VDD is 13.18 uA: 1.04 uA of PMOS reference, 2 x
2.07 uA of fold sources, 0.36 uA of boost reference, 2 x 0.72 uA of fold
boost, 1.02 uA through the PMOS cascode stack and 5.18 uA of I_floor.
The branch sum and the current of the supply source agree within 0.003 %
at every corner. With the 1 uA fed into IBIAS this is 14.18 uA at 1 uA.
The supply grows with the input current through the fold boost, to
17.69 uA to 17.89 uA at 10 uA over the corners (Section 6), by about
0.2 uA a microampere of MS's current. A gain above unity therefore draws
more. The spread of the supply under mismatch is given in Section 6.3.
The mirror current itself (up to 2 x 20 uA at the top of the step row)
flows from IN and OUT through MS and is not drawn from VDD.

5 Layout
--------

The layout is drawn whole in Magic by blocks/clamped_mirror/layout.tcl,
which `make layouts` runs. It draws every part with the project's
primitives, places the parts in three bands with the capacitors in a
column on the right, routes the nets in Metal4 and Metal5 and closes a
substrate ring around the block. The following figure shows the GDS that
`make layouts` writes (build/mag/clamped_mirror.gds), drawn by
doc/plots/clamped_mirror_layout.py, with the outline and name of each
placed cell.

.. image:: plots/clamped_mirror_layout.png

5.1 Floorplan
~~~~~~~~~~~~~

The following table lists the placed parts from the bottom band up. Each
part of a primitive carries its own tie ring. The single devices are
drawn by the kit's generator with one finger each, inside a tie ring of
the project's own, because two narrower fingers of a unit array would
carry another current at the same gate voltage. The dummy rows of every
unit array are tied to its ring, so that those of the cascodes do not
sit on the folding nodes. The dummy at each end of a row has its gate on
the part's ring (VSS for NMOS, VDD for PMOS) and both its diffusions on
the net of the terminal beside it, so it carries no channel current and
adds only its own drawn diffusion to that net (Section 5.5).

================  ============  ========================================  ==========================
Part              Drawn by      Contents                                  Size (um)
================  ============  ========================================  ==========================
pair_m1_m2        mirror_pair   M1 and M2, default pair                   90.3 x 21.3
sink_ms           unit_array    MS, 3 units of 2 fingers of 10/1          17.0 x 41.7
floor_p           unit_array    I_floor, 5 units of 2 fingers of 1/10     48.2 x 30.6
amp_input         diff_pair     input pair, 16 fingers of 10/2 a side     86.9 x 17.5
amp_bias_n        unit_array    PMOS reference pull, IBIAS reference,     23.5 x 27.3
                                cascode bias pull, 3 units of 2/4
amp_tail          unit_array    fixed tail, 2 units of 2/4                23.5 x 22.5
amp_load          mirror_pair   load mirror, 2 strings of 1/4 a side      25.3 x 12.3
amp_tail_x        kit device    tail_x, 3.5/1                             5.0 x 7.6
amp_boost_x       kit device    boost_x, 3.48/2                           5.5 x 7.0
amp_fold          unit_array    PMOS reference and fold sources, 1/10     48.2 x 30.6
amp_boost         unit_array    boost reference and fold boost, 1/10      48.2 x 30.6
amp_casc_a/b      unit_array    PMOS cascodes, 2 units of 2/1 each        14.9 x 8.8
amp_stack_top     unit_array    cascode bias stack, top device 2/4        24.2 x 15.4
amp_stack_bottom  kit device    cascode bias stack, bottom device 0.5/10  16.0 x 5.8
C_A               cap_cmim      2 x 2 units of 22.3 x 22.3 um             47.6 x 48.2
C_c               cap_cmim      1 unit of 18.2 x 18.2 um                  19.4 x 19.4
================  ============  ========================================  ==========================

The units of a unit array that belong to different devices are placed
about one centre where the devices must match. In amp_fold the fold
sources take the rows a b R b a (fold_a, fold_b and the PMOS reference),
and amp_boost the same order with its reference in the middle.

IN runs from the M1 drain to the input pair and to the bottom plates of
C_A in the channel above the pair. SRC and X share that channel with IN
and reach C_A and C_c there, while OUT leaves the pair on the other side,
in the channel below it. Every port is labelled on Metal4 at the left
edge of the block, except VSS, which is labelled on the substrate ring.
The parts' own labels are erased in the block, because the flattened
layout would otherwise join their like-named ports (the B of an NMOS
ring and of a PMOS ring).

5.2 Area
~~~~~~~~

The block measures 242.9 x 136.6 um, 33170 um2, against the 10000 um2
of the stretch row area, which it misses by a factor of 3.3. The parts
alone take about 13500 um2. The long PMOS of 1/10, chosen so that their
mismatch adds little to the clamp offset, fill three arrays of 48 x 31 um,
and C_A and C_c take 2700 um2. The rest is the channels and the gaps
between bands of unequal height, which a denser floorplan would reclaim.

5.3 M1 and M2
~~~~~~~~~~~~~

M1 and M2 are the default mirror_pair: three strings of three 2.5/10
units a device, in the rows AB, BA, AB, with a dummy at each row end.
The two centroids lie on the middle row, one third of a string pitch
(10.3 um) apart along the rows. Four strings of four 1.875/7.5 units
would give the same 7.5/30 device with one exact centroid, but the
default pair is kept, because its mismatch and offset are the ones
signed off for the primitive and used by the sizing and the gain_mismatch
row. A linear threshold gradient g along the rows shifts the gate
voltages of M1 and M2 against each other by g x 10.3 um. In weak
inversion the gain then moves by that shift over n U_T (n of 1.3, U_T of
25.9 mV at 27 C), which is 0.031 % for each 1 mV/mm of gradient, and
0.039 % at -40 C. A gradient of the current factor enters at every
current, 0.010 % for each 1 %/mm. In strong inversion near 10 uA the
threshold term shrinks with g_m / I_D. A threshold gradient of 10 mV/mm
thus costs at most 0.4 % against the 1 % of gain_error. A gradient
across the rows cancels, because both centroids lie on the middle row.
No row of the specification sees a gradient.

5.4 Extraction
~~~~~~~~~~~~~~

The rows are judged on the netlist that `signoff run` extracts with
parasitics = "c", the capacitance of the wiring without its resistance.
The nets whose wiring could matter are IN, SRC and X, which carry the
mirror currents of up to 40 uA and set the loop's poles. A trial run
with parasitics = "rc" on the same layout (`signoff sim` of the dc bench
at ff 125 C and 10 uA, and of the step bench at ff 125 C and Ic of
10 uA) gave a gain error of 0.00011 % against 0.00009 % with "c", a clamp
error of 0.36 mV against 0.49 mV, and an overshoot of 0.46 % against
2.83 %. The resistance moves the dc rows by far less than their
resolution and damps the step, so "c" is the more demanding choice, and
it is the faster one.

The wiring capacitance of the sensitive nets, summed from the C elements
of the netlist extracted in the sign-off run of Section 6 by
doc/wiring_caps.py, is given in the following table. A coupling capacitor between two named nets counts on both.

========  ============  ========================================================
Net       Wiring (fF)   Largest part
========  ============  ========================================================
IN        198.5         Metal5 bottom plates of C_A and the Metal5 rise to them
SRC       141.9         routes from the pair, MS, I_floor and both capacitors,
                        and the pair's source lines between IN and OUT
X         67.6          routes from MS's gate to the load mirror, the cascodes
                        and C_c
OUT       97.7          Metal4 trunk from M2's drain to the left edge
========  ============  ========================================================

IN carries the 1 pF of Cp of the step bench and C_A, so its wiring adds
20 % to Cp. IN couples to OUT by 1.8 fF, to SRC by 63 fF (in parallel
with C_A) and to X by 11 fF. The wiring of the folding nodes FA and FB
(55 fF and 56 fF) and the junctions of the input pair's drains, which
the schematic leaves out, lower the amplifier's second pole. With C_c of
0.66 pF the first extracted layouts overshot on the top step by up to
18.1 % at ff 125 C and 13.0 % at ff -40 C, where the schematic did not
overshoot. Taking the cascodes' dummy rows off FA and FB brought it to
12.8 % at ff 125 C (single run of the step bench at 10 uA), cutting C_c
to 0.50 pF, which also raises the slew ratio of the top step, to 2.8 %,
and setting the pair's source line between IN and OUT to 0.81 % in the
sign-off run (*Changes to the plan*, Section 3.4). The sizing script
holds every target with C_c of 0.50 pF (`make sizing`, "sizing: every
target met"). The cut costs phase margin at the lowest currents
(Section 8).

5.5 Dummies and junctions
~~~~~~~~~~~~~~~~~~~~~~~~~

A dummy shares its inner diffusion with the edge device of its row, and
its outer diffusion is tied either to the rail or to the net beside it.
The following table gives the leakage of one dummy of M1 (2.5/10, gate on
VSS, the shared side at 2.35 V) for both ties at 125 C, from
`make studies` (benches/studies/dummy_tie_ss_hot.sp and
dummy_tie_ff_hot.sp). Tied to the rail, the dummy is an off device across
the whole drain voltage. Tied to the net beside it, it holds no voltage
across its channel and leaks through its 1.325 um2 of junction only.

=========  ============  ==============  ===========================
Corner     Rail tie      Net tie         Net tie, extracted as below
=========  ============  ==============  ===========================
ss 125 C   2.37 pA       0.203 pA        7.03 pA
ff 125 C   12.0 pA       0.184 pA        5.93 pA
=========  ============  ==============  ===========================

Every dummy is therefore tied to the net beside it. A dummy whose gate
lies on another net than its diffusions is a device that LVS keeps, so
the schematics of the primitives and of the block hold every such dummy
(xda, xdb and xds in cells/*.spice, and the dummies on CA, X, FA, FB, MP
and TAIL in the block). Dummies whose diffusions lie on a supply have
every terminal on that supply and are dropped by LVS on both sides.

The extraction of `signoff` gives a device whose source and drain are one
net the area and perimeter of that net's Metal1 in place of the
diffusion of one of its sides. A probe layout shows it
(tests/cases/junction_probe.tcl, extracted by `signoff extract` in
tests/junction_probe.test): a 1/1 device with 0.34 um2 on each side and
its two sides joined by 11.03 um2 of Metal1 is given as = 11.03 um2 and
ps = 21.92 um, while an ordinary device beside it is given its drawn
0.34 um2. Every dummy has its two sides on one net, so each net with
dummies carries its Metal1 as junction in the simulated netlist. This is
listed in signoff/pending as arnix:miss:junction-shorted-device, with a
reason that starts with 'tool:'. The earlier dummies, with gate, source
and drain on the net beside them, had the same error, which gave IN
39.6 um2 of junction in the first extracted layout.

The following table gives the junction area of the sensitive nets in the
netlist of `signoff extract signoff/clamped_mirror.toml clamped_mirror`
before and after the change of the dummies, summed over the drains and
sources on each net by `python3 doc/wiring_caps.py NETLIST IN OUT src x
--junctions`, against the drawn n+ and p+ diffusion. The drawn figure is
the hand calculation from the rule table of cells/draw.tcl (IN and OUT
each three row ends of 0.95 um2 shared and 0.85 um2 outer diffusion; X
two row ends of the load mirror of 0.38 and 0.34 um2 and the drains of
casc_p_b of 0.76 um2 each) and equals the sum that doc/wiring_caps.py
gives for the netlist whose dummies carry their drawn junctions
(doc/drawn_junctions.py, below).

=====  ===========  ====================  ====================
Net    Drawn (um2)  Extracted before      Extracted after
=====  ===========  ====================  ====================
IN     5.40         39.62 um2, 206.5 um   35.32 um2, 203.1 um
OUT    5.40         17.11 um2, 127.7 um   12.82 um2, 124.7 um
SRC    16.15        16.15 um2, 93.4 um    16.15 um2, 93.4 um
X      2.96         12.22 um2, 91.1 um    10.92 um2, 89.1 um
=====  ===========  ====================  ====================

SRC has no dummy and is extracted as drawn. To show what the drawn
junctions give, doc/drawn_junctions.py reruns a run folder of `signoff`
with each dummy's source side set to the rest of its drawn diffusion,
0.53 W um2 less the drain side that the extraction gives. The following
table gives the leakage out of IN and OUT at zero input at 125 C from the
leak testbench (benches/clamped_mirror/leak.sp, IN and OUT held at
2.20 V with VCLAMP 50 mV above, so that M1 and M2 are cut off), by
`signoff sim signoff/clamped_mirror.toml leak --corner CORNER --samples 0`
on the extracted layout before and after the change of the dummies, and
by `python3 doc/drawn_junctions.py rerun` of the run after it.

=========  =========  ==================  ==================  ==================
Corner     Net        Extracted before    Extracted after     Drawn junctions
=========  =========  ==================  ==================  ==================
ss 125 C   IN         7.40 pA             7.00 pA             0.945 pA
ss 125 C   OUT        4.18 pA             3.79 pA             0.944 pA
ff 125 C   IN         6.42 pA             6.04 pA             0.886 pA
ff 125 C   OUT        3.58 pA             3.20 pA             0.886 pA
=========  =========  ==================  ==================  ==================

As a hand check, the net-tied dummy of the study leaks 0.203 pA through
1.325 um2 at ss 125 C, 0.153 pA per um2, so the 5.40 um2 of IN give
0.83 pA, 12 % below the 0.945 pA of the rerun, whose M1 drains sit at
2.20 V with their gates at 2.54 V. With the drawn junctions IN and OUT
leak alike and cancel at unity gain. The following table gives the
gain error at 1 nA and the final error at 10 pA at 125 C, from the
sign-off run of Section 6 (after), from runs of `signoff sim` of the dc
and step testbenches at the same points on the layout before the change,
and from `python3 doc/drawn_junctions.py rerun` of the sign-off run's
folders.

=========  ======================  ========  ========  ===============
Corner     Figure                  Before    After     Drawn junctions
=========  ======================  ========  ========  ===============
ss 125 C   gain error at 1 nA      0.322 %   0.321 %   0.00016 %
ff 125 C   gain error at 1 nA      0.285 %   0.284 %   0.00021 %
ss 125 C   final error at 10 pA    16.1 %    16.0 %    0.0027 %
ff 125 C   final error at 10 pA    14.2 %    14.2 %    0.00042 %
=========  ======================  ========  ========  ===============

The rows of the specification are judged on the extracted netlist, so
they carry the Metal1 junctions and are still met at every corner. The
error at 1 nA and at 10 pA at 125 C is that of the extraction, not of the
drawn layout.

6 Results
---------

The following table gives the worst figure of every row of the
specification at every corner on the extracted layout, from the run of
`signoff run signoff/clamped_mirror.toml` on commit e7c6cd9 (boost_x at
3.48/2 and FB's trunk moved, Section 8.3) with parameters = "c", which
ended SIGNOFF PASS with drc, lvs, pex, lef, every spec row and all six
faults passed (the stretch rows gate nothing). The table is typed out
from that run's values by doc/results_table.py. A mismatch row runs its
40 samples at tt only, and gives the mean minus and plus three sigma.
The own row top_step_overshoot is the overshoot row's top step (Section
12).

==================  =============  ===============  =========  =========  =========  =========
Row                 Limit          tt               ss_cold    ss_hot     ff_cold    ff_hot
==================  =============  ===============  =========  =========  =========  =========
gain_error          at most 1 %    0.00286          0.0003151  0.3205     0.0003276  0.2837
clamp_error         at most 5 mV   0.401            0.289      0.5939     0.3146     0.6991
gain_mismatch       -2 to 2 %      -1.362 to 1.434  not run    not run    not run    not run
overshoot           at most 10 %   7.987e-05        6.368e-05  3.789e-05  1.384      0.0001816
settling            at most 50 us  26.94            25.33      37.43      20.22      30.17
final_error         at most 1 %    0.001379         0.0002661  0.1602     0.0003255  0.1417
supply_current      at most 20 uA  17.82            17.71      17.89      17.69      17.87
gain_max            at least 1000  1                1          0.9968     1          0.9972
gain_min            at most 0.001  1                1          0.9968     1          0.9972
clamp_offset        -5 to 5 mV     -3.199 to 2.987  not run    not run    not run    not run
top_step_overshoot  at most 10 %   5.416e-05        6.368e-05  3.789e-05  1.384      3.738e-05
==================  =============  ===============  =========  =========  =========  =========

The area row gives 33170 um2 against its 10000 um2 (Section 5.2). The
following table gives the same rows on the schematic, from `signoff sim
signoff/clamped_mirror.toml dc step tune --schematic` on commit e7c6cd9,
at the rows' own points and samples.

==================  =============  ===============  =========  =========  =========  =========
Row                 Limit          tt               ss_cold    ss_hot     ff_cold    ff_hot
==================  =============  ===============  =========  =========  =========  =========
gain_error          at most 1 %    0.000314         0.000267   0.0003517  0.0003283  0.0004732
clamp_error         at most 5 mV   0.4011           0.289      0.5939     0.3146     0.6991
gain_mismatch       -2 to 2 %      -1.17 to 1.169   not run    not run    not run    not run
overshoot           at most 10 %   5.945e-05        9.861e-06  7.772e-05  3.725e-05  7.615e-06
settling            at most 50 us  26.41            24.79      36.89      19.95      29.63
final_error         at most 1 %    0.0003123        0.0002682  0.0003526  0.0003279  0.0004741
supply_current      at most 20 uA  17.82            17.71      17.89      17.69      17.87
gain_max            at least 1000  1                1          1          1          1
gain_min            at most 0.001  1                1          1          1          1
clamp_offset        -5 to 5 mV     -4.039 to 3.363  not run    not run    not run    not run
top_step_overshoot  at most 10 %   9.494e-06        9.861e-06  7.493e-06  9.732e-06  7.615e-06
==================  =============  ===============  =========  =========  =========  =========

Every row is met after extraction at every corner. The extraction moves
three things. The top step now overshoots, by up to 1.38 % at ff -40 C,
where the schematic shows none, because the wiring and junctions of the
folding nodes lower the amplifier's second pole (Section 5.4). With
boost_x at 1.74/1 the same step overshot by 0.28 % at ff -40 C (CI run
of commit 40bfd18); the 3.48/2 device carries less of MS's current at
-40 C (Section 6.3), so the folds lead the tail by less while the first
stage slews. At 125 C the gain error at 1 nA rises from 0.0003 % to
0.32 % (ss) and 0.28 % (ff), and the final error at 1 nA to 0.16 %, both
falling as 1/Iin. That is the leakage of the Metal1 that the extraction
puts on IN and OUT as junction (Section 5.5), about 7 pA out of IN
against 4 pA out of OUT; the drawn junctions give 0.0002 % at 1 nA. The
gain mismatch at 1 uA gives -1.36 % to +1.43 % and the clamp offset
-3.20 mV to +2.99 mV, both from 40 samples, within their 2 % and 5 mV.

Without mismatch M1 and M2 see the same voltages, so the gain error of
the nominal schematic lies at the resolution of the solver. The clamp
error is the amplifier's systematic offset, which comes from the
different drain voltages of the two sides of the load mirror (the diode
near 0.9 V, X near 0.6 V). The following figure plots the gain error and
the clamp error of the sign-off run against the input current, one curve
a corner. It is drawn by doc/plots/clamped_mirror_dc.py from the run's
values.

.. image:: plots/clamped_mirror_dc.png

The sizing script's budget gives the input pair 1.66 mV and the fold
sources, their boost and the load mirror at most 3.26 mV at three sigma
(*Sizing of the clamped mirror*, Section 7), 3.66 mV in quadrature,
against 3.09 mV at three sigma about a mean of -0.11 mV in the 40-sample
run at 1 nA of the sign-off run.

6.1 Output compliance
~~~~~~~~~~~~~~~~~~~~~

The gain rows hold OUT at VCLAMP (2.20 V). The compliance testbench
(benches/clamped_mirror/compliance.sp) is the dc testbench with OUT held
at the parameter vout. It prints the signed gain error, V(SRC) and the
headroom V(OUT) - V(SRC). No row of the specification holds it. It was
run on the extracted layout of commit e7c6cd9 by `signoff sim
signoff/clamped_mirror.toml compliance --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at iin=CURRENTS --at vout=LEVELS`.
The currents were the thirteen of the gain row from 1 nA to 10 uA, and
the levels 1.7, 1.8, 1.9 and 1.95 V, 2.0 V to 2.2 V in steps of 50 mV,
2.3 V, and 2.5 V to 3.3 V in steps of 0.2 V. Near its lower end each
corner was then run alone by the same command with four more values of
vout, 10 mV apart at ff 125 C and 20 mV or 25 mV apart at the other
corners. The same runs on commit 6605d15, before boost_x was redrawn,
gave the same figures to the digits shown. At V(OUT) = 2.20 V the runs
repeat the dc testbench of the sign-off run (-0.003 % at tt and 1 nA,
-0.321 % at ss 125 C and 1 nA, Section 6), and tests/compliance.test
checks the figures on an ideal mirror whose output follows V(OUT).

The output compliance is the range of V(OUT) over which the gain error
stays within 1 % at every corner and at every input current from 1 nA to
10 uA. It reaches from 1.99 V to at least 3.3 V. The following table
gives the lower end of each corner, which is the lowest V(OUT) of those
runs above which every point meets the limit. Beside it are the worst
error there, the error one step below (at 1 nA at every corner), V(SRC)
and the headroom at 1 nA at the lower end, and the worst error at 3.3 V.

==========  =========  ==================  ==================  ==========  ==================  ==================
Corner      Lower end  Worst error there   One step below      V(SRC)      Headroom at 1 nA    Worst at 3.3 V
==========  =========  ==================  ==================  ==========  ==================  ==================
tt 27 C     1.80 V     -0.738 % (1 nA)     -1.82 % at 1.78 V   1.681 V     0.119 V (4.6 U_T)   +0.614 % (100 nA)
ss -40 C    1.675 V    -0.748 % (100 nA)   -2.23 % at 1.65 V   1.575 V     0.100 V (5.0 U_T)   +0.744 % (46.4 nA)
ss 125 C    1.90 V     -0.845 % (1 nA)     -1.35 % at 1.88 V   1.733 V     0.167 V (4.9 U_T)   +0.460 % (100 nA)
ff -40 C    1.78 V     -0.640 % (100 nA)   -1.04 % at 1.76 V   1.672 V     0.108 V (5.4 U_T)   +0.799 % (100 nA)
ff 125 C    1.99 V     -0.841 % (1 nA)     -1.09 % at 1.98 V   1.828 V     0.162 V (4.7 U_T)   +0.496 % (215 nA)
==========  =========  ==================  ==================  ==========  ==================  ==================

M2 draws its current from SRC, and M1 sets SRC so that it carries the
input current at the fixed VG1. SRC therefore rises as the input falls.
Over the corners it lies between 0.67 V and 0.93 V at 10 uA and between
1.58 V and 1.83 V at 1 nA. At 1 nA M2 is in weak inversion, where its
current falls short of the saturated value by the share exp(-V_DS/U_T).
That share is 1 % at V_DS = 4.6 U_T, which is 0.12 V at 27 C and 0.16 V
at 125 C. The lower end thus lies 4.6 U_T to 5.4 U_T above V(SRC) at
1 nA at every corner. It is highest at ff 125 C, where the threshold of
M1 is lowest and SRC sits at 1.83 V. The rest of the error at the lower
end is that of the output conductance, which is largest near 100 nA, so
at -40 C the worst point at the lower end lies at 100 nA.

Between the ends the error changes steadily with V(OUT) - VCLAMP,
because M2 then sees another drain voltage than M1, and its output
conductance passes the difference into Iout. The change is largest near
100 nA and smallest at 10 uA. At 3.3 V, 1.1 V above VCLAMP, the largest
error is +0.80 % at ff -40 C and 100 nA.

At 125 C the drain leakage of IN and OUT adds to this at the lowest
currents. With OUT at VCLAMP the error at 1 nA is -0.32 % (ss) and
-0.28 % (ff), because the extraction puts more junction on IN than on
OUT (Section 5.5). The leakage of OUT rises with its voltage and moves
the error upwards, to +0.38 % (ss) and +0.26 % (ff) at 1 nA and 3.3 V,
so it narrows neither end within the sweep. The sweep stops at VDD, and
the upper end is therefore given as at least 3.3 V. A load that holds
OUT at VCLAMP stays 0.21 V above the lower end at ff 125 C.

6.2 Gain mismatch over the input range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gain_mismatch row binds at 1 uA only. The gain error of M1 and M2 is
estimated from the kit's mismatch parameters of sg13_hv_nmos, which give
each unit a threshold shift of 7 mV um and a mobility shift of 0.5 % um
over the root of its area, and a width and a length shift of 3 nm each,
all at one sigma. M1 and M2 are each nine units of 2.5/10 (three strings
of three in series), so the threshold term of one unit is gm/Id times
1.4 mV, and the other terms are 0.1 %, 0.12 % and 0.03 %. The nine units
of a device divide the root sum of these squares by three, and the pair
multiplies it by the root of two. The estimate takes the units of a
device to share its current equally, so it is a lower bound in strong
inversion, where the units nearest the source weigh more. gm/Id is that
of M2 as a whole, read as the change of ln(Iout) with VG2 stepped 1 mV
either side of VG1 in the circuit of the dc testbench on the schematic
at tt. M1 carries the same current at the same voltages. The script
blocks/clamped_mirror/pelgrom.tcl makes these runs, reads the parameters
from the kit's mismatch library and the units from the schematic, and
prints the estimate.

The following table gives the signed gain error over 40 mismatch samples
of fixed seeds at tt 27 C, from `signoff sim signoff/clamped_mirror.toml
dc --corner tt --samples 40 --at iin=1n,10n,100n,1u,10u` on the
extracted layout of commit e7c6cd9. The mean and sigma are computed from
the figure gain_pct of the 40 samples, the sigma with n - 1 as in the
3sigma statistic of the sign-off. Beside them are gm/Id and the Pelgrom
estimate of `tclsh blocks/clamped_mirror/pelgrom.tcl` on the same
sources.

======  ===========  ========  =======  ==============  ==============  =============  ===============
Iin     gm/Id (1/V)  Mean      Sigma    Mean - 3 sigma  Mean + 3 sigma  Pelgrom sigma  Pelgrom 3 sigma
======  ===========  ========  =======  ==============  ==============  =============  ===============
1 nA    31.26        +0.318 %  1.87 %   -5.29 %         +5.92 %         2.07 %         6.19 %
10 nA   26.53        +0.243 %  1.64 %   -4.68 %         +5.17 %         1.75 %         5.26 %
100 nA  15.15        +0.108 %  1.03 %   -2.97 %         +3.19 %         1.00 %         3.01 %
1 uA    6.35         +0.036 %  0.466 %  -1.36 %         +1.43 %         0.426 %        1.28 %
10 uA   2.31         +0.008 %  0.195 %  -0.58 %         +0.59 %         0.170 %        0.51 %
======  ===========  ========  =======  ==============  ==============  =============  ===============

At 1 nA gm/Id is 31.3 /V, the weak-inversion value 1/(n U_T) with n near
1.24. It is still 26.5 /V at 10 nA and falls to 15.2 /V at 100 nA, where
M1 and M2 are in moderate inversion. At 1 uA (6.35 /V) and 10 uA
(2.31 /V) they are in strong inversion. The threshold term follows
gm/Id, so the gain mismatch grows towards low currents. At 100 nA and
below its three-sigma spread exceeds the 2 % of the gain_mismatch row,
up to -5.29 % to +5.92 % at 1 nA. The row is met at its own point of
1 uA. The mean stays within 0.32 % of zero at every current.

The estimate lies between 13 % below and 10 % above the sigma of the
samples. A sigma from 40 samples has a relative standard error of about
11 %, and the five currents share their 40 seeds, so their deviations
from the estimate move together. The same command on the layout of
commit 6605d15, whose extracted netlist orders its devices otherwise and
so draws other samples, gave a sigma of 2.25 % at 1 nA and 0.483 % at
1 uA, 8 % to 12 % above the estimate.

6.3 Supply current under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply_current row is judged without mismatch. The supply rises with
the input current, because the adaptive bias takes a share of MS's
current (Section 4), so it is highest at 10 uA at every corner. With
boost_x drawn at MS's length as 1.74/1, 40 mismatch samples of fixed
seeds at 10 uA on the extracted layout of commit 6605d15 (`signoff sim
signoff/clamped_mirror.toml dc --corner tt,ff_cold --samples 40 --at
iin=10u`) gave a mean plus three sigma of 19.29 uA at tt and 20.62 uA at
ff -40 C, where 2 of the 40 samples drew more than 20 uA (20.01 uA and
20.06 uA). The spread came from boost_x, whose 1.74 um2 gave its current
a sigma of 10.7 % of its mean at ff -40 C (the review's decks of the
kit's models, *Design review table*, Section 8), and the boost reference
and the two fold boosts draw five times that current from VDD.

boost_x is therefore drawn at 3.48/2, four times the area at the same
W/L, and tail_x is kept at 3.5/1 (*Changes to the plan*, Section 3.2).
The longer device also follows MS more closely over temperature, so the
nominal supply at 10 uA now lies between 17.69 uA and 17.89 uA at every
corner, and at 10 pA between 13.59 uA and 13.71 uA (`signoff sim
signoff/clamped_mirror.toml dc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0 --at iin=10p,...,10u` on commit e7c6cd9). The following
table gives the supply figure at 10 uA over 40 samples on the extracted
layout of commit e7c6cd9, at tt, at ff -40 C (the corner of least margin
before the change) and at ss 125 C (the highest nominal figure now), by
the same command with --samples 40. The mean and sigma are computed from
the figure supply_ua of the 40 samples, the sigma with n - 1.

=========  ========  ========  ========  ================  ==============  ===================
Corner     Nominal   Mean      Sigma     Mean + 3 sigma    Largest sample  Samples above 20 uA
=========  ========  ========  ========  ================  ==============  ===================
tt 27 C    17.82 uA  17.86 uA  0.300 uA  18.76 uA          18.54 uA        0 of 40
ss 125 C   17.89 uA  17.92 uA  0.244 uA  18.66 uA          18.47 uA        0 of 40
ff -40 C   17.69 uA  17.74 uA  0.343 uA  18.77 uA          18.51 uA        0 of 40
=========  ========  ========  ========  ================  ==============  ===================

The mean plus three sigma now lies at most at 18.77 uA, 1.23 uA under the
limit, against 20.62 uA before. A gain above unity draws more, because
OUT's current also flows through MS: at ff -40 C the supply grows by
about 0.2 uA for each microampere of MS's current (from 13.71 uA at
10 pA to 17.69 uA at 10 uA, where MS carries 20 uA more).

7 Step response
---------------

The step testbench (benches/clamped_mirror/step.sp) steps the input from
Ic to 2Ic with a 2 ns edge, as a word line switches the column's cells,
with 1 pF from IN to VSS and OUT held at VCLAMP. Its operating point is
that of a dc sweep of the input current from 1 uA on a log scale, held
on IN, SRC and X for the transient's operating point and let go 0.1 ns
later. The run lasts 2 us after the step plus ten time constants of the
tail, 2 C_A / g_src at 2Ic, with g_src the source conductance of M1 from
weak to strong inversion at the U_T of 125 C, which lies above the tail
at every corner. A first run resolves the loop for 6 us after the step in
steps of at most 2 ns, and a second runs the whole tail in Gear's method
in steps of at most a fiftieth of the time constant. The final value is
the last point of the second run, when under 1e-4 of the step remains.
The overshoot, the settling and the excursion of IN take the larger of
the two runs. tests/step.test checks the figures on an ideal mirror whose
response follows in closed form from its parameters.

The following table gives, from the sign-off run of Section 6 on the
extracted layout, the largest overshoot over the 19 values of Ic, the 1 %
settling at 10 nA, the largest final error from 1 nA to 10 uA and the
largest excursion of IN from VCLAMP over all 19 steps, the last read from
the runs' printed figures.

========  ================  ================  ================  ==============
Corner    Overshoot         Settling          Final error       IN excursion
          (at most 10 %)    (at most 50 us)   (at most 1 %)
========  ================  ================  ================  ==============
tt        0.00008 %         26.9 us           0.0014 %          56.1 mV
ss -40 C  0.0001 %          25.3 us           0.0003 %          47.4 mV
ss 125 C  0.00004 %         37.4 us           0.160 %           68.8 mV
ff -40 C  1.38 %            20.2 us           0.0003 %          48.9 mV
ff 125 C  0.0002 %          30.2 us           0.142 %           71.1 mV
========  ================  ================  ================  ==============

Only the top step (10 uA to 20 uA) at ff -40 C overshoots, by 1.38 %.
At every other current the output follows a real pole near g_ms1 / C_A,
well below the loop's crossover, so the ringing of the loop stays at IN
and SRC and does not reach the output. The excursion of IN is largest at
the top step, where IN rises by 47 mV to 71 mV for about 0.1 us while
the first stage slews. The settling at 10 nA is set by the
same real pole, and ss 125 C, where it is slowest, keeps 1.34 times
margin. The final errors at 1 nA at 125 C come from the leakage of the
Metal1 that the extraction puts on IN (Section 5.5). At 10 pA, which no
final-error row holds, the same leakage gives final errors of 16.0 %
(ss 125 C) and 14.2 % (ff 125 C), against 0.0027 % and 0.0004 % with
the drawn junctions (Section 5.5, on the layout of commit 40bfd18).

The following figure shows IN and the output current against time after
the step at Ic of 10 pA, 10 nA and 10 uA, at tt and at ff -40 C (the
corner of the largest overshoot), drawn by doc/plots/clamped_mirror_step.py
from the wave files of the sign-off run (the whole tail at 10 pA and
10 nA, the first run's 6 us at 10 uA).

.. image:: plots/clamped_mirror_step.png

At 10 pA at tt the output current swings down by about one Ic for a
moment near the edge, before it rises towards its final value. The swing
lies 0.97 us before the edge, when the testbench lets go of the holds of
its operating point, and comes from the holds' levels written with six
digits and the wiring capacitance between SRC and OUT (Section 13.4).
It lies before the edge, so the overshoot row does not count it. The
output's real response to the edge is given in Section 13.

8 Loop gain
-----------

The loop gain is measured by Middlebrook's double injection at the
amplifier's input gates. This method keeps the operating point. The
testbench applies VDD = 3.3 V, 1 uA into IBIAS, VG1 = VG2 = 2.54 V,
VCLAMP and OUT at 2.20 V and 1 pF from IN to ground, and sweeps from
1 kHz to 1 GHz at 40 points a decade. It runs at 10 pA, 10 nA, 1 uA and
20 uA of input current. Before each analysis it sweeps the input
current from 1 uA, and it rejects any operating point with V(IN) more
than 1 mV from VCLAMP. blocks/clamped_mirror/loop_gain.tcl breaks the
schematic at the amplifier's instance (*Clamped mirror loop gain*, the
whole table, typed out by `make datasheets`). The bench "loop" of the
sign-off configuration runs the same measurement on the netlist that
signoff hands it. On the extracted netlist it moves the gates of the
transistors on IN to a new node INX. This cuts the wire between IN and
the input fingers at a single point, so the wiring capacitance of IN
stays on IN. The run fails unless the cut moves exactly the
schematic's 16 input fingers.

8.1 Extracted layout
~~~~~~~~~~~~~~~~~~~~

The following table gives the loop gain of the extracted layout from
`signoff sim signoff/clamped_mirror.toml loop --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot` on commit e7c6cd9 (C_c of 0.50 pF,
the dummies of Section 5.5, FB's trunk moved as in Section 8.3 and
boost_x at 3.48/2). In every row the loop gain crosses unity once and
the phase crosses -180 degrees once, and every operating point of the
run lies within 0.70 mV of VCLAMP.

========  =====  ===============  ==================  ================  =======================
Corner    Iin    Crossover (MHz)  Phase margin (deg)  Gain margin (dB)  Loop gain at 1 kHz (dB)
========  =====  ===============  ==================  ================  =======================
tt        10 pA  5.81             27.0                5.4               76.9
tt        10 nA  5.67             27.6                5.6               101.1
tt        1 uA   4.97             34.0                8.8               115.2
tt        20 uA  9.59             29.7                9.3               117.4
ss -40 C  10 pA  6.79             25.3                4.9               78.3
ss -40 C  10 nA  6.62             25.7                5.1               103.0
ss -40 C  1 uA   5.88             32.6                8.0               115.3
ss -40 C  20 uA  11.09            28.2                8.4               117.4
ss 125 C  10 pA  4.11             30.9                6.2               96.0
ss 125 C  10 nA  4.12             30.9                6.2               95.4
ss 125 C  1 uA   3.64             35.9                9.4               113.7
ss 125 C  20 uA  7.10             34.6                10.6              116.0
ff -40 C  10 pA  7.61             22.4                4.5               79.5
ff -40 C  10 nA  7.39             22.9                4.6               105.5
ff -40 C  1 uA   6.44             31.2                7.8               115.3
ff -40 C  20 uA  12.02            24.2                7.9               117.5
ff 125 C  10 pA  4.71             27.5                5.6               76.3
ff 125 C  10 nA  4.60             28.2                5.8               98.3
ff 125 C  1 uA   3.97             34.2                9.3               113.7
ff 125 C  20 uA  7.78             30.2                10.2              116.4
========  =====  ===============  ==================  ================  =======================

The following table sets the least margins of each corner on the
schematic (*Clamped mirror loop gain*, run of `make datasheets` on commit
e7c6cd9) beside those of the extracted layout (the run above).

========  ===================  ===================  ==================  ==================
Corner    Least phase margin   Least phase margin   Least gain margin   Least gain margin
          schematic            extracted            schematic           extracted
========  ===================  ===================  ==================  ==================
tt        32.1 deg at 10 pA    27.0 deg at 10 pA    5.8 dB at 10 pA     5.4 dB at 10 pA
ss -40 C  30.3 deg at 10 pA    25.3 deg at 10 pA    5.4 dB at 10 pA     4.9 dB at 10 pA
ss 125 C  36.0 deg at 10 nA    30.9 deg at 10 nA    6.6 dB at 10 nA     6.2 dB at 10 nA
ff -40 C  27.2 deg at 10 pA    22.4 deg at 10 pA    4.9 dB at 10 pA     4.5 dB at 10 pA
ff 125 C  33.0 deg at 10 pA    27.5 deg at 10 pA    6.2 dB at 10 pA     5.6 dB at 10 pA
========  ===================  ===================  ==================  ==================

At every point the extraction costs 4.6 to 5.6 degrees of phase margin
and 0.3 to 0.6 dB of gain margin, although it lowers the crossover by
6 to 9 %. The least margins, 22.4 degrees and 4.5 dB, lie at ff -40 C
and 10 pA, the same point as on the schematic. At 10 pA and 125 C, where
the leakage of IN (Section 10) is of the order of the input current, the
loop gain at 1 kHz lies up to 22 dB below the schematic's and moves by
as much between runs of the two netlists. It does not bear on the
margins, and its cause was not studied further. The bench on the
schematic (`signoff sim signoff/clamped_mirror.toml loop --corner
ff_cold --schematic`, on commit 6605d15) gave 27.414 degrees, 4.933 dB
and 8.3956 MHz at 10 pA, and the table of blocks/clamped_mirror/loop_gain.tcl
on the same schematic 27.414 degrees, 4.933 dB and 8.3956 MHz, within
0.001 degree.

On both netlists the crossover is lowest at 1 uA and highest at 20 uA,
where the adaptive bias has doubled the first stage's transconductance.
With C_c of 0.66 pF the schematic's least phase margin was 35.6 degrees
and its least gain margin 6.6 dB, both at ff -40 C (an earlier run of
the same script). The cut of C_c to 0.50 pF, which the extracted top
step needs (Section 5.4), raises the crossover at the lowest currents
by about a quarter and costs 7 to 8 degrees there. Trial runs on the
same sources with C_c of 0.55 pF and 0.60 pF gave a least phase margin
of 31.3 and 34.2 degrees on the schematic (ff -40 C, 10 pA) and a
top-step overshoot on the extracted layout of 3.7 % and 6.9 % at
ff 125 C, against 28.0 degrees and 0.81 % with 0.50 pF (all with the
earlier dummies). C_c of 0.50 pF is kept for the margin of the
overshoot row.

8.2 Where the margin goes
~~~~~~~~~~~~~~~~~~~~~~~~~

The least margin belongs to the amplifier's own signal path, the fold
nodes FA and FB and the load-mirror node CA of the folded cascode.
Their poles lie near the loop's crossover. MS's source-follower path
(SRC and X) and the compensation contribute much less. The following
table gives the margins at ff -40 C and 10 pA with the extracted
capacitance of some nets removed or scaled. Couplings between two
listed nets are counted once. The nets carry the schematic's names
(xamp_fa for FA in the extracted netlist). Each row is a run of
`tclsh blocks/clamped_mirror/loop_gain.tcl --study ff_cold 10p
build/extracted/clamped_mirror.spice --scale NETS FACTOR --folder DIR`
on the netlist of `signoff extract signoff/clamped_mirror.toml
clamped_mirror` of commit 6605d15, before FB's trunk was moved
(Section 8.3).

=======================================  ======  ===============  ==================  ================
Nets                                     Factor  Crossover (MHz)  Phase margin (deg)  Gain margin (dB)
=======================================  ======  ===============  ==================  ================
none (as extracted)                      1       7.61             21.5                4.2
FA                                       0       7.75             25.1                5.0
FB                                       0       7.64             24.4                5.1
CA                                       0       7.87             23.6                4.4
TAIL                                     0       7.69             22.5                4.5
SRC                                      0       7.70             22.4                4.4
X                                        0       7.93             22.3                4.3
IN                                       0       7.90             21.2                4.1
FA and FB                                0       7.73             26.4                5.4
FA and FB                                2       7.45             17.3                3.4
FA, FB and CA                            0       7.99             28.7                5.6
SRC and X                                0       7.98             23.5                4.5
FA, FB, CA, TAIL, SRC and X              0       8.38             30.4                5.7
every capacitor                          0       8.56             29.8                5.8
=======================================  ======  ===============  ==================  ================

The model of the sizing script leaves out these poles of the folded
cascode, so the loop is judged on the measured margins and on the step
testbench. loop_gain.tcl itself is checked on a toy loop of known
margin by tests/loop_gain.test, and its cut of a flat netlist on a
small fixture of the same form.

Removing the wiring of FA and FB (56 fF and 55 fF) recovers 4.9 degrees.
Doubling it costs 4.2 degrees. With CA (33 fF) removed as well, the
margin rises to 28.7 degrees, above the schematic's, so the extraction's
loss is nearly all in these three nets. Every other net moves the
margin by about 1 degree or less. The largest parts of the wiring of FA
and FB are their couplings to TAIL (15 fF each), their coupling to each
other (13 fF) and their capacitance to VSS (9 fF and 10 fF). Removing
each of these alone gains 1.1, 1.8 and 0.6 degrees. The coupling of
FA to FB gains the most for its size, as expected of two nodes that
swing in antiphase. Removing the capacitance from CA to VSS (21 fF)
gains 0.9 degree. These four runs drop the named capacitors from a copy of
the extracted netlist and run the same study on it.

A user sees the low margin at IN. With the loop closed on the layout of
commit 6605d15, the impedance
V(IN) / Iin peaks at 23.8 kOhm at 8.9 MHz. This figure comes from the
deck of the bench run at ff -40 C and 10 pA with V(IN) of the current
injection written out, because in that run Vp carries no AC and the
injected current enters IN. The peak lies 2.5 dB above the impedance
of the 1 pF on IN alone, against 18.2 kOhm at 10.0 MHz and 1.5 dB on
the schematic. The step testbench on the
extracted layout of the same commit (`signoff sim signoff/clamped_mirror.toml step
--corner ff_cold --at ic=10p,10u`) shows the ring only on the top step.
At 10 uA, IN rises by 47.7 mV while the first stage slews. It then
rings at about 13 MHz through -13.9 mV, +8.9 mV and -3.2 mV. The
output current rises to 19.34 uA, falls back to 18.33 uA (10 % of the
step) at 0.11 us, rises to 19.98 uA and dips to 19.74 uA, and is within
1 % of its final value 0.22 us after the edge. The ring shows as dips
below the final value, which the overshoot row (0.28 % in this run)
does not count. At 10 pA the step moves IN by less than the clamp
offset of 0.31 mV. The output follows the real pole near g_ms1 / C_A, so
neither IN nor the output current rings there.

8.3 Layout mend
~~~~~~~~~~~~~~~

The trunks of FA and FB ran in Metal4 on neighbouring tracks 5 and 6 of
channel 2 (the nets table of blocks/clamped_mirror/layout.tcl). FB's
trunk now runs on track 10, which was free, and the block's outline is
unchanged. This cuts the coupling from FA to FB from 13.0 fF to 4.9 fF
and gains 0.9 to 1.0 degree of phase margin at every corner (ff -40 C
and 10 pA from 21.5 to 22.5 degrees, comparing runs of the bench on
commits 6605d15 and 2baf5fe; boost_x at 3.48/2 then moved it to the
22.4 degrees of Section 8.1). The rest of the loss lies
in the couplings of FA and FB to TAIL and in the capacitance of CA to
VSS, which the trunk tracks do not set and whose place in the layout was
not traced. These were not mended, so the extracted loop keeps about
5 degrees less margin than the schematic.

9 Power-up
----------

The power-up testbench (benches/clamped_mirror/power_up.sp) starts from
every node at zero and ramps VDD to 3.3 V in 10 us, with the biases,
IBIAS and the input current ramped in with it, because they come from
the same supply. It reports the time from the end of the ramp until IN
stays within 5 mV of VCLAMP and the output within 1 % of its final
value, the errors at the end of the run, and the supply current at the
end (the current out of VDD plus the 1 uA of IBIAS, as in the dc
testbench), which shows that no bias is left at zero. No row of the
specification holds it. The following table gives the runs of `signoff
sim signoff/clamped_mirror.toml power_up --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at ic=10n,10u` on the extracted
layout of commit e7c6cd9.

=========  =====  ============  =================  ===============  ==============
Corner     Ic     Settled       IN - VCLAMP (end)  Output error     Supply (end)
=========  =====  ============  =================  ===============  ==============
tt 27 C    10 nA  523 us        0.40 mV            0.0001 %         13.70 uA
tt 27 C    10 uA  0.16 us       0.34 mV            0.0001 %         17.82 uA
ss -40 C   10 nA  570 us        0.29 mV            0.0002 %         13.69 uA
ss -40 C   10 uA  0.17 us       0.24 mV            0.0002 %         17.71 uA
ss 125 C   10 nA  549 us        0.59 mV            0.032 %          13.63 uA
ss 125 C   10 uA  0.25 us       0.52 mV            0.0001 %         17.89 uA
ff -40 C   10 nA  491 us        0.31 mV            0.0002 %         13.74 uA
ff -40 C   10 uA  0.10 us       0.26 mV            0.0002 %         17.69 uA
ff 125 C   10 nA  472 us        0.70 mV            0.028 %          13.67 uA
ff 125 C   10 uA  0.15 us       0.60 mV            0.0001 %         17.87 uA
=========  =====  ============  =================  ===============  ==============

The block reaches its operating point at every corner at both currents,
and the supply at the end equals that of the dc testbench at the same
point (17.82 uA at tt and 10 uA in both, Section 6.3), a second
simulation of that figure. At 10 nA the power-up is slow. While M1 is
off during the ramp, I_floor lifts SRC towards VDD, and SRC then falls
only at Ic / C_A, about 3 mV/us at 10 nA, until M1 takes the input
current. At 10 uA the same fall takes a fraction of a microsecond.

The adaptive bias forms a local positive loop through tail_x, boost_x
and the fold nodes, which the main loop holds (*Design review table*,
finding B7). During the power-up the main loop is saturated for a
while, so the testbench was also run with 40 mismatch samples of fixed
seeds at tt, by `signoff sim signoff/clamped_mirror.toml power_up
--corner tt --samples 40 --at ic=10n` (and ic=10u) on the same layout.
The following table gives the range or the worst of the 40 samples at
each current.

=====  ========================  ======================  ======================  ==================
Ic     Settled (40 samples)      IN - VCLAMP (end)       Output error (end)      Supply (end)
=====  ========================  ======================  ======================  ==================
10 nA  521 us to 525 us          at most 2.32 mV         at most 3.56 %          13.02 to 14.49 uA
10 uA  0.15 us to 0.17 us        at most 1.99 mV         at most 0.42 %          17.21 to 18.53 uA
=====  ========================  ======================  ======================  ==================

Every sample settles, within 4 us of the nominal time at 10 nA. The
errors at the end are those of each sample's mismatch. For each of the
40 samples at 10 nA, the output error at the end of the power-up equals
the magnitude of the gain error of the same sample in the dc testbench
(Section 6.2, same seeds and layout) within 0.0007 %, and IN ends inside
the -3.20 mV to +2.99 mV of the clamp_offset row. So every sample reaches the
operating point that the dc testbench finds, and no sample stays in
another state of the local loop.

10 Leakage
----------

1 % of 1 nA is 10 pA, so the leakage of IN and OUT at 125 C counts
against the gain row. The following table gives the leakage out of IN
and OUT at zero input from the leak testbench (benches/clamped_mirror/leak.sp,
IN and OUT held at 2.20 V with VCLAMP 50 mV above, so that M1 and M2 are
cut off), by `signoff sim signoff/clamped_mirror.toml leak --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot` on the extracted layout of commit
e7c6cd9, and with the dummies' drawn junctions by `python3
doc/drawn_junctions.py rerun` of each run's folder (Section 5.5). A
direct operating point at 27 C and below does not converge on this
circuit, so the testbench finds it at 130 C and carries it down to the
corner's temperature in 33 steps, and ends in an error where the last
step jumps (tests/leak.test). The reruns with the drawn junctions at
-40 C ended in an error, that guard at ff -40 C and a failed operating
point at ss -40 C, so they give no figure.

=========  ==================  ==================  ==================  ==================
Corner     IN, extracted       OUT, extracted      IN, drawn           OUT, drawn
=========  ==================  ==================  ==================  ==================
tt 27 C    0.092 pA            0.061 pA            0.022 pA            0.021 pA
ss -40 C   0.050 pA            0.011 pA            no figure           no figure
ss 125 C   7.00 pA             3.79 pA             0.945 pA            0.945 pA
ff -40 C   0.045 pA            0.008 pA            no figure           no figure
ff 125 C   6.04 pA             3.20 pA             0.886 pA            0.886 pA
=========  ==================  ==================  ==================  ==================

At 125 C the extracted IN leaks about twice as much as OUT, because the
extraction puts the Metal1 of each net on its dummies as junction
(Section 5.5). That difference is what the gain error at 1 nA and
125 C shows (Section 6). With the drawn junctions IN and OUT leak alike,
under 0.1 % of 1 nA, and cancel at unity gain. At 27 C and below the
leakage is under 0.1 pA. At -40 C IN leaks 37 fA to 39 fA more than
OUT, which was not traced, and the figures there lie near the solver's
floor (gmin of 1e-15 S to every node, about 2 fA at 2.2 V a node).
The schematic gives no junction areas; the same testbench on it
(`--schematic`, on commit 9be6a0c, before boost_x was redrawn) gives
2.00 pA (ss 125 C) and 1.81 pA (ff 125 C) at both nodes, and at 27 C and
below ends in an error, the guard at tt and a failed operating point at
-40 C.

11 Gain range
-------------

The tune testbench (benches/clamped_mirror/tune.sp) sweeps VG2 from
VG1 = 2.54 V up to VDD (+0.76 V) and down to 1.84 V (-0.70 V) in 5 mV
steps at Iin of 1 nA and of 10 nA. The gain range is the widest run of
steps around unity gain whose two gains agree within 1 %. The following
table gives the gains 5 mV and 100 mV either side of unity from `signoff
sim signoff/clamped_mirror.toml tune --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot` on the extracted layout of commit
e7c6cd9. tests/tune.test checks these figures and the range on an ideal
mirror of exponential law.

=========  ===============  ===============  ================  ================  ================  ================
Corner     +5 mV, 1 nA      +5 mV, 10 nA     +100 mV, 1 nA     +100 mV, 10 nA    -100 mV, 1 nA     -100 mV, 10 nA
=========  ===============  ===============  ================  ================  ================  ================
tt 27 C    1.169            1.140            17.4              8.27              0.0418            0.0506
ss -40 C   1.218            1.168            28.0              10.2              0.0172            0.0231
ss 125 C   1.120            1.107            9.37              5.81              0.0971            0.108
ff -40 C   1.222            1.174            29.9              10.8              0.0161            0.0213
ff 125 C   1.123            1.110            9.77              6.10              0.0932            0.103
=========  ===============  ===============  ================  ================  ================  ================

At every corner the two gains disagree by more than 1 % already 5 mV
away from unity gain, so both stretch rows read 1 (0.997 at 125 C, where
the leakage of Section 10 takes its share at 1 nA) and are missed. M1
and M2 (W/L of 0.25 in 2.5/10 units) leave weak inversion near 10 nA, so
their gain at 10 nA follows the exponential law less steeply than at
1 nA. As a check, the gain at +5 mV and 1 nA at tt, 1.1688, equals
exp(5 mV x 31.26 /V) = 1.169, with the gm/Id of M2 at 1 nA from
blocks/clamped_mirror/pelgrom.tcl (Section 6.2), a separate run of the
schematic. A gain range of 1000 at both currents needs M1 and M2 in weak
inversion up to 10 uA, which the gain mismatch row does not allow at
this area.

12 Faults
---------

Six faults of the block are planted in copies of the project by
`signoff run signoff/clamped_mirror.toml`, each by a patch under
tests/faults/ whose first lines say that it is a deliberate test bug.
The faults that a spec row must catch change the schematic and the
layout alike, because the rows are judged on the extracted layout. The
following table gives each fault, its catch and the figure of the fault
run in the sign-off run of Section 6 (commit e7c6cd9), which ended
SIGNOFF PASS for the block with all six faults caught.

========================  ==========================================  ====================  ==========================================
Fault                     Planted as                                  Caught by             Figure of the fault run
========================  ==========================================  ====================  ==========================================
output_missized           one string of M2 cut off OUT, its drain     spec:gain_error       33.3 % to 33.6 %, 65 of 65 values out
                          and its row's dummy on a net of their own
                          in the schematic and its row's Via2 to
                          the OUT trunk erased
ota_bias_starved          fixed tail fingers 0.3/4 instead of 2/4     spec:top_step_        41.7 % to 55.5 % (ff 125 C), 5 of 5
                          and tail_x 0.44/1 instead of 3.5/1, in      overshoot             values out
                          both views
output_missized_layout    the layout's mirror_pair call draws units   lvs                   units of M1 and M2 W=2 against 2.5
                          of 2.0 um instead of 2.5 um
guard_ring_removed        the M1/M2 pair drawn without its ring       own ring check        3 of 3 arrays of the pair: no ring
kit_ring_removed          tail_x drawn without its own ring, and      own ring check        tail_x in its own cell: no ring
                          the tap onto that ring removed
dummies_removed           the M1/M2 pair drawn without dummies        own dummy check       3 of 3 rows of the pair end in no dummy
========================  ==========================================  ====================  ==========================================

The starved-bias fault is judged by the own row top_step_overshoot, the
overshoot row's top step (10 uA to 20 uA) at the five corners with the
same 10 % limit, because a starved first stage slews longest on the
largest step. Its next step down, 4.64 uA, overshoots by 21.6 % to
40.2 % with the fault, and every step at 464 nA and below stays under
1.2 % (a run of the whole overshoot row on a faulty copy of commit
adb2d48, before the dummies of Section 5.5). The narrow
row takes 5 step runs where the overshoot row takes 95. Run alone on two
cores, the fault took 1082 s with the overshoot row and 85 s with the
narrow row, and the faults of the block took 1205 s in the earlier CI
run on two cores against 154 s after the change (210 s in the sign-off
run of Section 6, on eight cores shared with other runs). The clean block meets the row in the
same runs as the overshoot row, so it costs no run of its own.

The ring check judges every matched array of the block in its own cell,
and the three single kit devices (tail_x, boost_x and the stack's bottom
device) each in the cell that holds the device and its ring, so the pair
or a single device without its ring fails it although the block's
substrate ring still ties the bulk. Each single device must lie inside a
closed ring of its own, a p+ substrate ring for the two NMOS devices and
an n+ ring in the device's NWell for the PMOS device. Only tail_x has a
fault of its own. In this floorplan the latch-up check fails on the
pair's fault as well (`make check-latchup` on a patched copy), because
the middle of the pair's rows lies 25.5 um from the nearest tie, while
it passes on the tail_x fault (11.1 um of 20 um).

13 Output at the input edge
---------------------------

When the input current steps, the output current of the clamped mirror
first moves against the step for some tens of nanoseconds and then
follows it. The figures of this section come from the study deck
benches/studies/step_edge.sp, which holds the circuit of the step
testbench (1 pF on IN, OUT held at 2.20 V, a 2 ns edge 1 us after the
start) and keeps 3 us after the edge (6 us for the column's steps) in
steps of at most 0.5 ns. benches/studies/step_edge.tcl runs it at each
point, two runs at a time, and prints the figures. Unless stated
otherwise they were measured on the schematic, so that they do not
depend on the layout, by `make studies` on the sources of commit 40bfd18
(which holds the dummies of Section 5.5) with the study added. The holds
of the operating point are set at full precision (Section 13.4).

13.1 Cause
~~~~~~~~~~

The 2 ns edge brings the extra current into IN faster than the loop can
answer. At 10 nA and tt, IN takes it on about 1.61 pF, so IN rises at
Delta I / 1.61 pF. C_A carries SRC along. During the edge SRC moves by
0.92 of IN's rise, because at this speed SRC has only about 0.25 pF to
ground besides C_A. Of the 1.61 pF, Cp gives 1 pF and C_A in series with
those 0.25 pF about 0.23 pF. The rest, about 0.38 pF, belongs to the
amplifier's input gate, M1's drain and its dummies and the capacitor's
own plates, which the study does not separate. X follows SRC through C_c
by 0.79 of its rise, and SRC keeps rising until MS, whose gate the
amplifier then raises further, draws the charge away. SRC peaks 55.0 uV
high 23 ns after the edge and IN 104 uV high at 38 ns. The ratios and
capacitances are read from the first 2 ns of the edge.txt of the 10 nA
run of Section 13.2, and the peaks from the same file.

The rise of SRC lowers the gate-source voltage of the source units of M1
and M2, so their current falls. M2 passes this fall to OUT late and
reduced, because each of its strings holds three units of 2.5/10 in
series, whose inner nodes must move before the drain unit's current
changes. The output's dip is the drain units' conduction current plus
the current that their channel charge gives to OUT as the nodes below
them move. At 10 nA and tt the source units of M2 lose 54.6 pA at the
peak of SRC, the drain units' conduction falls by 6.40 pA, and the
output falls by 10.6 pA, 129 ns after the edge. The loop then pulls SRC
below its starting level, and the output rises towards 2Ic.

M2's gate is held at VG2 and its drain at OUT, so the gate-source and
gate-drain capacitances of M2 carry no charge into OUT. The charge of
the gate-source capacitance goes to VG2. On the schematic M2's channel
is the only path from SRC to OUT. The extracted layout adds a wiring
capacitance between SRC and OUT, which makes a second, faster dip
(Section 13.4).

13.2 Size against Ic
~~~~~~~~~~~~~~~~~~~~

The following table gives, for the step from Ic to 2Ic at tt, the
largest fall of the output below Ic after the edge, the time of that
minimum after the start of the edge, the width of the dip at half its
depth, the time at which the output last stands below Ic, and the rise
of SRC. It comes from `tclsh benches/studies/step_edge.tcl --set
overshoot --corners tt`, part of `make studies`, on the schematic. The
time, width and end are left out where the dip is under 1e-4 of Ic,
because solver noise sets them there.

=======  =========  ============  ==========  ==========  ==========  =========
Ic       Dip        Dip / Ic (%)  Minimum at  Width (ns)  Back at Ic  SRC rise
                                  (ns)                    (ns)        (uV)
=======  =========  ============  ==========  ==========  ==========  =========
10 pA    0          0             -           -           -           0.0563
21.5 pA  0.43 aA    0.0000020     -           -           -           0.123
46.4 pA  0          0             -           -           -           0.265
100 pA   18.5 aA    0.0000185     -           -           -           0.571
215 pA   222 aA     0.000103      -           -           -           1.23
464 pA   3.31 fA    0.000714      -           -           -           2.64
1 nA     38.2 fA    0.00382       -           -           -           5.68
2.15 nA  326 fA     0.0151        144.7       62.0        191.8       12.2
4.64 nA  2.10 pA    0.0452        137.8       58.0        180.8       26.0
10 nA    10.6 pA    0.106         129.3       54.5        168.8       55.0
21.5 nA  44.9 pA    0.209         118.8       50.5        154.3       115
46.4 nA  168 pA     0.363         105.8       46.0        136.8       240
100 nA   585 pA     0.585         90.8        42.5        118.8       492
215 nA   1.95 nA    0.907         75.8        39.0        100.8       985
464 nA   6.38 nA    1.38          62.3        35.5        84.8        1912
1 uA     20.0 nA    2.00          49.8        32.0        69.8        3520
2.15 uA  57.5 nA    2.67          38.8        27.0        56.3        6052
4.64 uA  151 nA     3.26          29.2        22.5        43.8        9724
10 uA    362 nA     3.62          21.8        17.0        32.8        14720
=======  =========  ============  ==========  ==========  ==========  =========

Below about 100 nA the dip grows faster than Ic, from none at 10 pA
(under 2e-7 of Ic at 21.5 pA) to 0.1 % at 10 nA, and above it more
slowly, to 2.0 % at 1 uA and 3.6 % at 10 uA. The fall at the source end
is proportional to Ic times the rise of SRC, which is itself
proportional to Ic, and the share that the strings pass on grows with
the current. The output is back at Ic within 192 ns at every current
(215 ns at ss 125 C) and within 33 ns at 10 uA. On the schematic no dip
near one Ic occurs at 10 pA.

The corners move the dip little. The following table gives the dip as a
share of Ic and the time of its minimum at ss 125 C and ff -40 C, from
the same run with --corners ss_hot,ff_cold, beside tt.

=======  ====================  ====================  ====================
Ic       tt                    ss 125 C              ff -40 C
=======  ====================  ====================  ====================
10 pA    0                     0                     0
1 nA     0.00382 %             0.00245 %             0.00639 %
10 nA    0.106 % at 129 ns     0.088 % at 149 ns     0.143 % at 119 ns
100 nA   0.585 % at 91 ns      0.603 % at 108 ns     0.634 % at 82 ns
1 uA     2.00 % at 50 ns       2.26 % at 62 ns       1.79 % at 43 ns
10 uA    3.62 % at 22 ns       3.69 % at 27 ns       3.58 % at 18 ns
=======  ====================  ====================  ====================

13.3 Hand calculation
~~~~~~~~~~~~~~~~~~~~~

In weak inversion a string of three equal units carries a third of the
forward current of its source unit. While the node above it holds, the
source unit alone therefore changes its current by
3 I (1 - exp(-Delta V_SRC / U_T)) when SRC rises by Delta V_SRC, with
U_T = 25.86 mV at 27 C. The study prints this figure beside the
simulated fall of M2's three source units. The following table compares
the two at tt, together with the quasi-static estimate that takes M2 as
one device, I (1 - exp(-Delta V_SRC / U_T)), and the simulated dip of
the output.

======  ============  ===============  ============  ===============  ===========
Ic      Delta V_SRC   Source units,    Source units  Output, one      Output dip
                      hand             simulated     device, hand     simulated
======  ============  ===============  ============  ===============  ===========
1 nA    5.68 uV       659 fA           674 fA        220 fA           38.2 fA
10 nA   55.0 uV       63.8 pA          54.6 pA       21.3 pA          10.6 pA
100 nA  492 uV        5.66 nA          2.39 nA       1.89 nA          0.585 nA
======  ============  ===============  ============  ===============  ===========

The source units follow the hand calculation within 2.2 % at 1 nA and
17 % at 10 nA, where the node above them has begun to move by the time
SRC peaks. The one-device estimate of the output is 2.0 times the simulated
dip at 10 nA and 5.8 times at 1 nA, so the strings' delay, not the size
of Delta V_SRC alone, sets the dip at low currents. At 100 nA M2 is out
of weak inversion and neither estimate applies.

13.4 The dip at 10 pA in the step figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The swing of about one Ic at 10 pA and tt in the figure of Section 7
(extracted layout) does not lie at the edge. It lies about 30 ns after
the start of the transient, 0.97 us before the edge, which the time axis
of that column, in milliseconds, does not tell apart from the edge. The
step testbench holds IN, SRC and X for the transient's operating point
and lets them go 0.1 ns after it. It sets each hold by an alter command
with the level of the dc sweep, which ngspice writes into the command
with six digits. At tt and 10 pA the holds of the extracted netlist thus
lie 4.21 uV below IN's level, 2.87 uV below SRC's and 0.50 uV above X's.
When the holds let go, the loop takes these microvolts back, and SRC
rises by 9.9 uV over the next 75 ns and rings. The extracted netlist
holds 40.6 fF of wiring capacitance between OUT and SRC and 0.86 fF
between OUT and IN (Section 5.4). Their current, C dV/dt, flows into the
source that holds OUT, which the testbench reads as the output current.

The following table compares the release on the extracted netlist with
the current of these two capacitors. The run is `tclsh
benches/studies/step_edge.tcl --set overshoot --netlist
build/signoff/clamped_mirror.sim.step/netlists/clamped_mirror.spice --holds
bench` on the netlist that `signoff sim
signoff/clamped_mirror.toml step --corner tt --at ic=10p` extracted from
the layout of commit 40bfd18, read from the edge.txt of its 10 pA run.
The same testbench run itself shows the swing, down to 0.61 pA at 33 ns.

=================================================  =========  ===================
Figure                                             Simulated  From 40.6 fF and
                                                              0.86 fF
=================================================  =========  ===================
Output at its minimum, 32.4 ns after the start     0.619 pA   0.625 pA
Charge missing from the output until it is back    0.4095 aC  0.4095 aC
at 9.97 pA (75.4 ns)
=================================================  =========  ===================

The swing is therefore the charge of 40.6 fF times the 9.9 uV by which
SRC settles, pushed through the wiring capacitance into OUT, and it does
not depend on Ic. The same run gives 6.7 pA to 10.8 pA at every Ic from
10 pA to 464 nA (94 % of Ic at 10 pA, 1.1 % at 1 nA, 0.10 % at 10 nA)
and at most 0.24 nA above, under 0.007 % of Ic. The six digits leave
another error at each corner and current, so the size of the swing
differs between them. The schematic has no such capacitor. In the step
testbench on the schematic (`signoff sim signoff/clamped_mirror.toml
step --schematic --corner tt --at ic=10p`) the output stays within
1.4e-6 of 10 pA through the release. The study deck gives each hold a
second source that carries the rest of the level, and with those holds
(the same run with --holds exact) the release moves the extracted output
by 0.12 % of 10 pA. The release ends before the edge, and the overshoot
row reads the output after the edge only, so no row counts it.

At the edge itself the same capacitor gives the extracted output a dip
of its own. While IN rises at Delta I / C_IN and SRC follows by k, SRC
pushes 40.6 fF x k Delta I / C_IN into OUT. With C_IN = 1.79 pF (the
wiring of IN included) and k = 0.897, both read from the first 2 ns of
the 10 pA run with --holds exact, this is 2.04 % of the step, against
2.27 % simulated at the end of the edge. From 10 pA to 4.64 nA the runs
with --holds exact give 2.06 % to 2.27 % of the step, 2 ns after the
start of the edge and about 10 ns wide at half depth, falling to 1.7 %
at 1 uA. From 2.15 uA up the dip of Section 13.1 is the larger, 3.1 % of
Ic at 10 uA, 21 ns after the edge. The schematic lacks this part.

13.5 Read steps of the weight column
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cells of the weight column switch with 2 ns edges at read currents
of a few hundred nanoamperes. The following table gives, at every
corner, the largest move of the output against the step for a step from
300 nA to 600 nA, for the step back (where the output first rises), and
for a step from 1 nA to 500 nA, with its time, width and end as in
Section 13.2. It comes from `tclsh benches/studies/step_edge.tcl --set
column --corners tt,ss_cold,ss_hot,ff_cold,ff_hot`, part of `make
studies`, on the schematic.

========  ===============  =======  ===============  =========  ==========  ========
Corner    Step             Dip      Dip / step (%)   At (ns)    Width (ns)  Back (ns)
========  ===============  =======  ===============  =========  ==========  ========
tt        300 to 600 nA    3.27 nA  1.09             69.8       37.5        93.7
tt        600 to 300 nA    4.85 nA  1.62             58.3       35.5        81.8
tt        1 to 500 nA      23.2 pA  0.00466          -          -           -
ss -40 C  300 to 600 nA    3.12 nA  1.04             64.3       33.5        85.7
ss -40 C  600 to 300 nA    4.57 nA  1.52             53.3       31.5        73.8
ss -40 C  1 to 500 nA      34.4 pA  0.00689          -          -           -
ss 125 C  300 to 600 nA    3.66 nA  1.22             84.8       50.0        117.3
ss 125 C  600 to 300 nA    5.59 nA  1.86             71.7       48.0        103.8
ss 125 C  1 to 500 nA      13.6 pA  0.00272          -          -           -
ff -40 C  300 to 600 nA    3.11 nA  1.04             61.8       30.0        80.8
ff -40 C  600 to 300 nA    4.33 nA  1.44             50.8       28.0        68.7
ff -40 C  1 to 500 nA      39.5 pA  0.00791          -          -           -
ff 125 C  300 to 600 nA    3.48 nA  1.16             80.8       44.5        109.3
ff 125 C  600 to 300 nA    5.20 nA  1.73             68.2       42.5        95.8
ff 125 C  1 to 500 nA      15.1 pA  0.00303          -          -           -
========  ===============  =======  ===============  =========  ==========  ========

Between 300 nA and 600 nA the output moves against the step by 3.1 nA to
5.6 nA, 1.0 % to 1.9 % of the step, with its extreme 51 ns to 85 ns
after the edge, and it is back past its starting value within 69 ns to
118 ns. The dip scales with the current before the edge, so from 1 nA it
is only 14 pA to 40 pA, under 1e-4 of the step. There the output is slow
instead, because SRC must first fall by the charge of C_A. At tt it
reaches half of the step 1.56 us after the edge and comes within 1 % of
its final value 3.7 us after it (read from the edge.txt of that run).
With the standing current I_S of the column's plan (*Arnix
architecture*, Section 5.2), a read from a sum of zero starts at I_S
rather than near zero, and its dip grows with I_S as in the steps from
300 nA.

On the extracted netlist of Section 13.4 at tt (the same set with
--netlist as there and --holds exact), the wiring capacitance between
SRC and OUT adds a dip at the edge. It is 5.12 nA (1.71 % of the step)
2 ns after the start of the edge and 9.5 ns wide for the step from
300 nA to 600 nA, 5.09 nA (1.70 %) for the step back, and 10.6 nA
(2.13 %) for the step from 1 nA to 500 nA, so that the output current
reverses by 9.6 nA for about 10 ns. Between 300 nA and 600 nA both dips are over within
0.12 us of the word-line edge at every corner. The MAC bench of the plan
reads each sum after it has settled to well within 0.5 LSB (*Arnix
architecture*, Section 5.4), so it does not see them, but a read that
samples or integrates the output within the first 0.12 us does.

14 Open items
-------------

The stretch rows gain_max and gain_min (Section 11) and area (Section
5.2) are missed. They gate nothing, are printed in every sign-off run and
stand in signoff/pending under arnix:stretch with their figures. The
least phase margin of the loop is 22.4 degrees on the extracted layout
and 27.2 degrees on the schematic, both at ff -40 C and 10 pA (Section
8). The extraction takes about 5 degrees at every corner, most of it in
the wiring of FA, FB and CA, of which only the coupling of FA to FB was
mended. On the layout of commit 6605d15 the top step at ff -40 C rang
at IN at about 13 MHz, and the output current dipped below its final
value, which the overshoot row does not count (Section 8.2).

The extraction gives every dummy the Metal1 of its net as junction, so
the extracted IN and OUT carry 35.3 um2 and 12.8 um2 against 5.4 um2
drawn, and the gain error at 1 nA at 125 C (0.32 %) is that of the
extraction (Section 5.5, arnix:miss:junction-shorted-device in
signoff/pending). The step testbench sets the holds of its operating
point with six digits, which makes the swing of Section 13.4 before the
edge on the extracted layout; no row reads it, and the testbench is not
changed. The leak testbench finds no figure with the drawn junctions at
-40 C, nor on the schematic at 27 C and below (Section 10).

The review of the adaptive amplifier (*Design review table*, Section 6)
left one finding open. The power-up at 10 nA takes about 0.5 ms,
because only the input current discharges C_A after the ramp (B1, stated
in Section 9). The gain mismatch at 100 nA and below exceeds the 2 % of
the gain_mismatch row, which binds at 1 uA only (Section 6.2). The
review of the adaptive bias change left finding D6 open (the plan's slew
ratio of the top step). The ring of the three single kit devices is
judged in each device's own cell (C3, Section 12), and only tail_x has a
fault of its own.
