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

The amplifier is a folded cascode with an NMOS input pair (the diff_pair
primitive with sixteen fingers of 10/2 a side). PMOS cascodes fold the
two drain currents down into a simple NMOS mirror, whose output is X. IN
drives the pair side that feeds the diode side of the mirror, so X rises
when IN rises above VCLAMP. The gate of the PMOS cascodes comes from a
stack after *A High-Swing MOS Cascode Bias Circuit* (Section IV). The
first stage's bias grows with the current of MS: tail_x and boost_x, two
NMOS of MS's length with their gate at X, add a fixed share of MS's
current to the 2 uA tail and, through a PMOS mirror, to both 2 uA fold
sources. The stage thus runs near 2.3 uA at the lowest currents, where a
low transconductance keeps the loop's crossover low, and near 5 uA at the
top of the step row, where the top step needs both a higher crossover
and the slew current. In dc the fold sources carry more than the tail,
so that X can slew at the whole tail. Every other bias current is mirrored from the 1 uA
fed into IBIAS, and no bias loop feeds itself, so the block has no
zero-current state and no start-up path.

The loop is compensated by C_A (3.0 pF) from SRC to IN, which cancels the
integrator at IN above g_m1 / C_A, and by C_c (0.66 pF) from X to SRC
around MS. Both are MIM capacitors. The sizes follow *Sizing of the
clamped mirror*, with the changes given in *Changes to the plan*
(Section 3.2), which also records the attempts that led to this loop.

The schematic is blocks/clamped_mirror/clamped_mirror.spice, typed out
by blocks/clamped_mirror/netlist.tcl. It holds the kit's sg13_hv_nmos,
sg13_hv_pmos and cap_cmim and the project's mirror_pair and diff_pair,
and no ideal element. The layout is not drawn yet, so every figure below
comes from the schematic.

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

3 Devices
---------

The following table gives the devices. A unit is two fingers of the size
given, of the device type given.

========================  ===========  ================================================  ==================
Device                    Type         Size                                              Current
========================  ===========  ================================================  ==================
M1, M2 (mirror_pair)      nmos         3 strings of 3 units of 2.5/10 each               Iin each
MS                        nmos         60/1 in 6 fingers                                 2 Iin + 5 uA
Input pair (diff_pair)    nmos         16 fingers of 10/2 a side                         1.2 to 2.5 uA a side
Tail                      nmos         2 units of 2/4                                    2 uA
tail_x                    nmos         3.5/1, gate at X                                  0.06 of MS's current
IBIAS reference           nmos         1 unit of 2/4, diode                              1 uA
Fold sources              pmos         2 units of 1/10 a side                            2 uA a side
boost_x                   nmos         1.74/1, gate at X, into the boost reference       0.03 of MS's current
Boost reference           pmos         1 unit of 1/10, diode                             0.03 of MS's current
Fold boost                pmos         2 units of 1/10 a side                            0.06 of MS's current
PMOS cascodes             pmos         2 units of 2/1 a side                             1 to 2.5 uA a side
Load mirror               nmos         1 unit of 1/4 a side                              1 to 2.5 uA a side
PMOS reference            pmos         1 unit of 1/10, diode, pulled by 1 nmos unit      1 uA
PMOS cascode stack        pmos         2/4 diode over 0.5/10, pulled by 1 nmos unit      1 uA
I_floor                   pmos         5 units of 1/10                                   5 uA
C_A                       cap_cmim     4 units of 22.3 x 22.3 um, 3.00 pF
C_c                       cap_cmim     1 unit of 20.9 x 20.9 um, 0.66 pF
========================  ===========  ================================================  ==================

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
* The fold sources keep 0.32 V (ff -40 C, 20 uA), the fold boost
  0.19 V (ss -40 C, 20 uA) and the PMOS cascode 1.4 V or more.

The branch currents at 1 uA are given in the same document (Section 2).
At tt the current from VDD is 12.91 uA: 1.04 uA of PMOS reference, 2 x
2.07 uA of fold sources, 0.31 uA of boost reference, 2 x 0.61 uA of fold
boost, 1.02 uA through the PMOS cascode stack and 5.18 uA of I_floor.
The branch sum and the current of the supply source agree within 0.002 %
at every corner. With the 1 uA fed into IBIAS this is 13.91 uA at 1 uA.
The supply grows with the input current through the fold boost, to 17.7
uA at tt and 18.6 uA at ff -40 C at 10 uA (Section 5), by about 0.22 uA
a microampere of MS's current. A gain above unity therefore draws more:
at 10 uA in and a gain of 1.65 the supply reaches 20 uA at ff -40 C
(reviewer's run, *Design review table*, Section 6, finding B5), and the
mismatch of boost_x spreads it by 0.68 uA at one sigma there. The mirror
current itself (up to 2 x 20 uA at the top of the step row) flows from
IN and OUT through MS and is not drawn from VDD.

5 Results
---------

The following table gives the worst figure of every row of the
specification at every corner, on the schematic, from the run of
`signoff run signoff/clamped_mirror.toml` on the committed sources of
2026-12-25, which ended SIGNOFF OPEN. The table is typed out from that
run's values by doc/results_table.py. A mismatch row runs its 40 samples
at tt only, and gives the mean minus and plus three sigma. The area row
has no layout, so it is not in the table.

==============  =============  ==============  =========  =========  =========  =========
Row             Limit          tt              ss_cold    ss_hot     ff_cold    ff_hot
==============  =============  ==============  =========  =========  =========  =========
gain_error      at most 1 %    0.0002856       0.000257   0.0002959  0.0003248  0.0004055
clamp_error     at most 5 mV   0.3654          0.2824     0.5039     0.3165     0.6039
gain_mismatch   -2 to 2 %      -1.17 to 1.169  not run    not run    not run    not run
overshoot       at most 10 %   4.105e-05       2.214e-05  6.251e-06  2.624e-05  1.214e-05
settling        at most 50 us  26.41           24.79      36.89      19.68      29.63
final_error     at most 1 %    0.0002842       0.0002569  0.0002968  0.0003249  0.0004062
supply_current  at most 20 uA  17.71           18.4       17.01      18.59      17.13
gain_max        at least 1000  1               1          1          1          1
gain_min        at most 0.001  1               1          1          1          1
clamp_offset    -5 to 5 mV     -4.38 to 3.153  not run    not run    not run    not run
==============  =============  ==============  =========  =========  =========  =========

Every binding row, the step rows and the own row clamp_offset are met on
the schematic at every corner. Without mismatch M1 and M2 see the same
voltages, so the gain error of the nominal schematic lies at the
resolution of the solver. The clamp error is the amplifier's systematic
offset, which comes from the different drain voltages of the two sides
of the load mirror (the diode near 0.9 V, X near 0.6 V). The real error
of the gain is its mismatch, 1.17 % at three sigma against the 2 % of the
gain_mismatch row, and the real error of the clamp is the amplifier's
offset, -4.38 mV to +3.15 mV about a mean of -0.61 mV at 1 nA against
the 5 mV of clamp_offset. A 300-sample run of the same row at 1 nA
(`signoff sim signoff/clamped_mirror.toml dc --corner tt --schematic
--samples 300 --at iin=1n` on a trial schematic with C_c of 0.70 pF,
whose amplifier and bias are those drawn) gave -3.67 mV to +3.10 mV, a
sigma of 1.13 mV. The following figure plots the gain error and the clamp
error of the same run against the input current, one curve a corner. It
is drawn by doc/plots/clamped_mirror_dc.py from the run's values.

.. image:: plots/clamped_mirror_dc.png

The sizing script's budget gives the input pair 1.66 mV and the fold
sources, their boost and the load mirror at most 3.26 mV at three sigma
(*Sizing of the clamped mirror*, Section 7), 3.66 mV in quadrature,
against 3.77 mV at three sigma of the 40-sample run at 1 nA.

6 Step response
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

The following table gives, from the same run of Section 5, the largest
overshoot over the 19 values of Ic, the 1 % settling at 10 nA, the
largest final error from 1 nA to 10 uA and the largest excursion of IN
from VCLAMP over all 19 steps.

========  ==============  ==============  ===============  ==============
Corner    Overshoot       Settling        Final error      IN excursion
          (at most 10 %)  (at most 50 us) (at most 1 %)
========  ==============  ==============  ===============  ==============
tt        0.00004 %       26.4 us         0.0003 %         58.9 mV
ss -40 C  0.00002 %       24.8 us         0.0003 %         48.4 mV
ss 125 C  0.00001 %       36.9 us         0.0003 %         74.2 mV
ff -40 C  0.00003 %       19.7 us         0.0003 %         49.7 mV
ff 125 C  0.00001 %       29.6 us         0.0004 %         76.4 mV
========  ==============  ==============  ===============  ==============

No step overshoots. At every current the output follows a real pole near
g_ms1 / C_A, well below the loop's crossover, so the ringing of the loop
stays at IN and SRC and does not reach the output. The excursion of IN
is largest at the top step (10 uA to 20 uA), where IN rises by 48 mV to
76 mV for about 0.1 us while the first stage slews. The settling at
10 nA is set by the same real pole, and ss 125 C, where it is slowest,
keeps 1.36 times margin. The final errors at 10 pA (not a row) reach
0.003 % at ss -40 C.

The following figure shows IN and the output current against time after
the step at Ic of 10 pA, 10 nA and 10 uA, at tt and at ff -40 C (the
corner of least phase margin), drawn by doc/plots/clamped_mirror_step.py
from the wave files of the same run (the whole tail at 10 pA and 10 nA,
the first run's 6 us at 10 uA).

.. image:: plots/clamped_mirror_step.png

7 Loop gain
-----------

The loop gain is measured by blocks/clamped_mirror/loop_gain.tcl, which
breaks the loop at the amplifier's input gate by Middlebrook's double
injection and keeps the operating point, at every corner at 10 pA,
10 nA, 1 uA and 20 uA with 1 pF on IN (*Clamped mirror loop gain*, the
whole table). The following table gives the least phase margin and gain
margin of each corner and the range of the crossover.

========  ==================  ====================  ===================
Corner    Crossover (MHz)     Least phase margin    Least gain margin
========  ==================  ====================  ===================
tt        4.4 to 8.5          39.6 deg at 20 uA     7.3 dB at 10 pA
ss -40 C  5.2 to 10.0         39.8 deg at 20 uA     6.9 dB at 10 pA
ss 125 C  3.2 to 6.2          42.9 deg at 20 uA     7.8 dB at 10 pA
ff -40 C  5.8 to 11.0         35.6 deg at 20 uA     6.6 dB at 10 pA
ff 125 C  3.5 to 6.9          38.5 deg at 20 uA     7.5 dB at 10 pA
========  ==================  ====================  ===================

The crossover is lowest at 1 uA and highest at 20 uA, where the adaptive
bias has doubled the first stage's transconductance. The sizing script
(*Sizing of the clamped mirror*, Section 7) gives at tt with the
measured amplifier w_a = g_m,in / C_c = 5.26e7 /s at I_floor, so a
crossover w_t = w_a C_A / (C_A + C_p) of 3.95e7 /s (6.28 MHz) at the
lowest currents, against 5.14 MHz measured at 10 pA: the measurement
lies 18 % below the model, which leaves out the input pair's gate and
M1's drain on IN. The model's lowest-current damping, 0.96 from the MS
pole alone, does not hold: the measured phase margin of 41.4 degrees
corresponds to a damping of about 0.38 of a two-pole loop. The model
leaves out the poles of the folded cascode itself (the fold nodes and the
load mirror), which take most of the phase at the crossover, so the
loop is judged on the measured margins and on the step testbench, not on
the model's damping. loop_gain.tcl itself is checked on a toy loop of
known margin by tests/loop_gain.test.

8 Power-up
----------

The power-up testbench (benches/clamped_mirror/power_up.sp) starts from
every node at zero and ramps VDD to 3.3 V in 10 us at tt, with the
biases, IBIAS and the input current ramped in with it, because they come
from the same supply. It reports the time from the end of the ramp until
IN stays within 5 mV of VCLAMP and the output within 1 % of its final
value, the errors at the end of the run and the tail current of the first
stage. No row of the specification holds it, so it runs by `signoff sim
signoff/clamped_mirror.toml power_up --corner tt --schematic --at ic=10n`
(and ic=10u). The following table gives those runs.

=====  ============  =================  ===============  =============
Ic     Settled       IN - VCLAMP (end)  Output error     Tail (end)
=====  ============  =================  ===============  =============
10 nA  499 us        0.36 mV            0.0002 %         2.35 uA
10 uA  0.15 us       0.33 mV            0.0001 %         3.72 uA
=====  ============  =================  ===============  =============

The block reaches its operating point at both currents, and the tail
carries its 2 uA and the share of MS's current at the end, so no bias is
left at zero. At 10 nA the power-up is slow. While M1 is off during the
ramp, I_floor lifts SRC towards VDD, and SRC then falls only at
Ic / C_A, about 3 mV/us at 10 nA, until M1 takes the input current. At
10 uA the same fall takes a fraction of a microsecond.

9 Leakage
---------

1 % of 1 nA is 10 pA, so the leakage of IN and OUT at 125 C counts
against the gain row. The following table gives the leakage at 1 nA from
*Clamped mirror operating point* (Section 3). It is the drain junction
current of the three drain units of M1 (IN) or M2 (OUT), plus the gate
currents of the input pair at IN. The HV models give no gate current and
no gate-induced drain leakage at these corners.

========  ========  ========  ============
Corner    IN        OUT       Share of Iin
========  ========  ========  ============
ss 125 C  0.414 pA  0.414 pA  0.041 %
ff 125 C  0.370 pA  0.370 pA  0.037 %
========  ========  ========  ============

IN and OUT sit at the same voltage, so their leakages are equal and
cancel in Iout / Iin at unity gain. At 10 pA each is about 4 % of the
input.

10 Gain range
-------------

The tune testbench sweeps VG2 from VG1 = 2.54 V up to VDD (+0.76 V) and
down to 1.84 V (-0.70 V) in 5 mV steps at Iin of 1 nA and of 10 nA. The
upper end is set by VDD. At the lower end M2 carries about 16 fA at tt at
both input currents, a floor of leakage that VG2 no longer moves, and at
125 C the drain leakage of M2 (Section 9) lies higher still. The gain
range is the widest run of steps around unity gain whose two gains agree
within 1 %.

At every corner the two gains disagree by more than 1 % already 5 mV
away from unity gain, so both stretch rows read 1 and are missed. M1 and
M2 (W/L of 0.25 in 2.5/10 units) leave weak inversion near 10 nA, so
their gain at 10 nA follows the exponential law less steeply than at
1 nA. At tt, +5 mV gives a gain of 1.169 at 1 nA and 1.140 at 10 nA, and
+100 mV gives 17.4 and 8.27. A
gain range of 1000 at both currents needs M1 and M2 in weak inversion up
to 10 uA, which the gain mismatch row does not allow at this area.

11 Faults
---------

The fault output_missized removes one string of three from M2 in a copy
of the schematic (tests/faults/output_missized.patch). The gain falls to
two thirds, and spec:gain_error fails on it in every run of `signoff run
signoff/clamped_mirror.toml`. The layout half of the fault comes with the
layout.

The fault ota_bias_starved cuts the first stage's tail, its four fixed
fingers and tail_x, to an eighth of its W/L in a copy of the schematic
(tests/faults/ota_bias_starved.patch). spec:overshoot fails on it in
every run, at the top step (10 uA to 20 uA) and below it. The starved
stage slews X at an eighth of its current, so IN rises by 224 mV to
405 mV before MS takes the new current, and X then overshoots its final
level, which carries the output 74 % to 89 % past its final value at the
top step (the fault run of the same sign-off run; at tt the step from
4.64 uA overshoots by 67 % and the step from 1 uA by 24 %). The steps at
10 nA and below do not move, because there the loop needs little slew.

12 Open items
-------------

The layout with its DRC, LVS, extraction and LEF, and every row after
extraction, are not built yet. They stay on the pending list, as do the
stretch rows gain_max and gain_min (Section 10) and the area row.

The review of the adaptive amplifier (*Design review table*, Section 6)
left three findings open. The power-up at 10 nA takes about 0.5 ms,
because only the input current discharges C_A after the ramp (B1, stated
in Section 8). The supply, met at every corner, spreads with the
mismatch of boost_x and rises with the gain, so that some samples at
ff -40 C and 10 uA exceed 20 uA (B5). The adaptive bias forms a local
positive loop that the main loop holds in every sample run, but
power-up with mismatch samples is not run (B7).
