Sizing of the clamped mirror
============================

1 Method
--------

The sizing script (`sizing/`, run by `make sizing`) holds the equations of
*Very Wide Range Tunable CMOS/Bipolar Current Mirrors with Voltage Clamped
Input* (Sections III-A, IV-A and VI) and sizes the clamped mirror from
ngspice operating points of the kit's HV devices at each binding corner.
Each ngspice run has its own folder under build/sizing/ and runs on one
thread. Every figure below comes from the run of `make sizing` on the
committed sources. Both its modelled sizing table and its table with the
measured amplifier (Section 7) meet every target, and it ends with
"sizing: every target met".

The small-signal values are measured on the drawn schematics, not taken
from model parameters. The source conductance and the capacitance at SRC
of M1 and M2 together (the mirror_pair schematic, both devices at the same
current) are read from the AC admittance at 1 kHz at SRC with IN and OUT at
VCLAMP, at every current of the step row. The transconductance and drain
capacitance of MS are read the same way at twice the mirror current plus
I_floor, with its drain at the SRC level of that current. The first-stage
transconductance is that of one half of the block's input pair at half the
fixed tail current. Section 7 measures the drawn folded cascode alone and sizes
the loop again with its figures.

The loop is modelled as the amplifier driving SRC with w_a / (s (1 + s /
p_2)), where w_a = g_m,in / C_c and p_2 = g_mS / C_SRC, and IN loaded by
C_p and C_A. Its characteristic equation is

    (C_p + C_A) s^2 (1 + s / p_2) + (g_ms1 + C_A s) w_a = 0,

which gives the top-step damping of the plan when p_2 is far away and the
lowest-current damping when g_ms1 vanishes. The transfer from Iin to Iout
is w_t z / (s^3 / p_2 + s^2 + w_t s + w_t z), with w_t = w_a C_A / (C_A +
C_p) and z = g_ms1 / C_A, and has no zero. At every step of the overshoot
row the script prints the least damping of its complex poles and the
overshoot of its step response, computed from the residues of the three
poles on a grid of 4000 times, and both limits of the plan beside them.
The model is linear, so the slew of the first stage is judged apart: the
first stage moves SRC at I_tail / C_c, and the top step demands 10 uA /
C_A, so their ratio I_tail C_A / (C_c 10 uA) must be at least 2 (the
plan's first loop simulation was monotonic at 1.96 and overshot by 5 % at
1.47).

2 Comparison with ngspice
-------------------------

Each equation of the paper was compared with ngspice on the paper's own
circuit, with real sg13_hv_nmos devices (2.5/10) for M1 and M2 at unity
gain and the amplifier modelled as in the paper's Fig. 2(c). The following
table gives the comparisons of the run of `make sizing` at tt 27 C. Each
tolerance rejects a factor of 2 and a swapped sign, and each comparison
has tests with cases just inside and just past its tolerance and with
missing or garbled simulator output.

==================================  ===========  ===========  =======  =========
Figure                              Predicted    Simulated    Error    Tolerance
==================================  ===========  ===========  =======  =========
(2) least C_pa                      20.000 pF    19.989 pF    +0.06 %  1 %
(6) least C_p                       9.873 pF     10.286 pF    -4.01 %  10 %
(8) least C_A                       0.7413 pF    0.7453 pF    -0.53 %  10 %
(6) least C_p, g_oa 40 uS           33.664 pF    34.200 pF    -1.57 %  10 %
(8) least C_A, g_oa 40 uS           1.4502 pF    1.4258 pF    +1.72 %  10 %
(10) late time constant, 100 pA     25.515 us    25.266 us    +0.99 %  2 %
(10) late time constant, 10 pA      142.19 us    142.02 us    +0.12 %  2 %
(11) tau1, 100 pA from 1 pA         12.995 us    12.940 us    +0.42 %  2 %
(12) delay, 100 pA                  48.703 us    48.452 us    +0.52 %  2 %
(12) delay, 10 pA                   305.06 us    304.80 us    +0.09 %  2 %
(14) natural frequency, 10 nA       5.028e5 /s   5.020e5 /s   +0.16 %  5 %
(14) damping, 10 nA                 0.3298       0.3233       +2.00 %  5 %
(14) natural frequency, 10 uA       4.632e6 /s   4.629e6 /s   +0.05 %  5 %
(14) damping, 10 uA                 2.327        2.316        +0.49 %  5 %
==================================  ===========  ===========  =======  =========

The boundaries of (2), (6) and (8) were found by bisection on the
capacitor over a hundredfold range, 12 halvings each, by whether a small
kick grows or decays. (6) and (8) are compared on two benches at 20 uA.
In the first (g_ma 1 mS, g_oa 1 uS, w_a 5e7 /s, C_p 1 pF for (8)), M2's
source conductance adds about g_m1 to g_oa at unity gain, so the bench
cannot tell g_m1 from g_oa, and each C_p term of (8) is only about 5.6 %
of its result. The second bench (g_ma 2 mS, g_oa 40 uS, w_a 2e7 /s, C_pa
150 pF, C_p 10 pF for (8)) makes the effective g_oa about twice g_m1, and
its two C_p terms of (8), C_p g_m1 / g_ma and C_p g_oa / g_ma, are 14 %
and 28 % of the result. Three wrong forms were planted in copies of the
equations by the tests, and each disagrees on the second bench in the
run of the unit tests: (6) with g_m1 and g_oa swapped by +94 %, (8)
without C_p g_oa / g_ma by +30 %, and (8) with g_m1 and g_oa swapped by
+142 %.

The -0.53 % of (8) on the first bench is two errors of about 4.5 % that
cancel. (8) leaves out the term C_A g_oa of (7), so it lies above the
root of the full coefficient by about g_oa / g_ma. M2 makes g_oa about
42 uS, and the full root is 0.7106 pF, 4.3 % below (8). The kit's model
gives M1 a drain-source transcapacitance of about -35 fF at 20 uA, which
acts as a negative C_A and moves the simulated boundary 34.7 fF (4.7 %)
above the full root. The same transcapacitance causes most of the -4 % on
(6). On the second bench g_oa / g_ma is 4.1 % and the transcapacitance
2.4 % of the result, so (8) lies +1.7 % and the full root -2.4 % from the
simulation.

The late time constant is the decay of Ic - I late in the step, which by
(10) with epsilon' of (28) for M2 at unity gain is tau_1 (1 + epsilon'),
about twice tau_1 at 100 pA. It is fitted to the tail of M1's current on
steps from Ic/2. tau_1 of (11) itself is read on a step from Ic/100,
where by (10) the quantity ln I - (1 + epsilon') ln(Ic - I) grows as
t / tau_1. Its slope is fitted while I lies between 2 % and 5 % of Ic,
where the second term carries under a tenth of it, so the reading hangs
little on epsilon'. The poles of (14) were read from an AC sweep to M2's
current, at the frequency of -90 degrees of phase. The tests build
currents that obey (10) from hand values of tau_1 (12.996 us) and
epsilon' (0.963) at 100 pA, and a copy of the equations with both doubled
disagrees on all three timing figures.

The paper's (9) leaves out the capacitance that M1 and M2 put on SRC
(about 3.7 fF), which shortens the low-current tail. The timing
comparisons therefore run at an amplifier gain of 20 and at 10 pA and
100 pA, where their error stays under 1 %.

A missed target of either sizing table, the modelled one in Section 5 or
the one with the measured amplifier in Section 7, fails `make sizing`. The
script names each corner and target missed and exits with code 1.

3 Operating point
-----------------

VG1 is set so that SRC keeps 0.3 V for MS at the top of the step row, with
M1 and M2 both carrying 20 uA. VCLAMP is set 0.2 V (about 6 U_T at 125 C)
above the highest SRC level at 10 pA, so that M1 stays saturated at the
lowest current. The drains of the operating points sit at VCLAMP, found in
a second pass. The following table gives the result.

=========  ==============  ========================================
Bias       Value           Binding case
=========  ==============  ========================================
VG1        2.54 V          ss 125 C, 20 uA (2.537 V needed)
VCLAMP     2.20 V          ff 125 C, 10 pA (SRC at 1.990 V)
=========  ==============  ========================================

The column cells keep VDD - VCLAMP = 1.10 V of headroom.

4 Sizes
-------

The script sizes the loop with the values in the following table. Every
drawn unit lies inside the model's valid range.

===============  ==========================================  ==============================
Element          Size                                        Reason
===============  ==========================================  ==============================
M1, M2           3 strings of 3 units of 2.5/10 each         gain mismatch
MS               6 fingers of 10/1                           saturated at 0.3 V with
                                                             2 x 20 uA + I_floor
Input pair       diff_pair, 16 fingers of 10/2 a side        pair offset, speed
First stage      folded cascode, 2 uA tail and 2 uA folds,   crossover at low currents,
                 both grown by 0.058 of MS's current         slew at the top step
C_A              3.0 pF (MIM)                                slew ratio of the top step
C_c              0.50 pF (MIM, 18.2 x 18.2 um)               overshoot of the extracted layout
I_floor          5 uA                                        supply with the adaptive bias
===============  ==========================================  ==============================

The first stage's bias grows with MS's current (*Changes to the plan*,
Section 3.2). The model takes g_m,in of one half of the input pair at
half the fixed 2 uA tail for the whole step row, and the slew current as
the tail at the top step, 2 uA plus 0.0583 of 2 x 20 uA + I_floor,
4.62 uA. The slew ratio C_A I / (C_c 10 uA) must be 2 or more with that
current, which C_c of up to 0.69 pF would keep. C_c was first the 0.66 pF
nearest that bound; it is 0.50 pF now (slew ratio 2.77), because the top
step of the extracted layout overshot with 0.66 pF (*Changes to the
plan*, Section 3.4). The measured amplifier of Section 7 takes g_m,in at
both ends of the row instead. The low-current damping then comes from the
lower g_m,in, the top damping from the higher. In the middle of the row
(Ic of 100 nA to 215 nA) the complex poles of the model have a damping of
only 0.67 to 0.74, but a real pole near z lies much closer to the origin
and governs the step, so the modelled step does not overshoot there.

5 Sizing table
--------------

The following table gives the figures of every binding corner, from the
run of `make sizing`. Zeta top and zeta low are the two limits of the
plan, zeta row is the least damping of complex poles over the 19 steps of
the overshoot row, and the overshoot is the largest of the modelled step
responses over the same steps. The settling time is the 1 % settling of a
step from 10 nA to 20 nA. The mismatch is three sigma of the gain error at
1 uA from the kit's mismatch parameters (delvto of 7 mV um and factuo of
0.5 % um a unit, nine units a device) and M1's g_m / I_D, scaled by 1.2,
the ratio of the 40-sample Monte Carlo of the extracted mirror_pair in the
run of `signoff run signoff/primitives.toml` (sigma 0.504 %) to the
unscaled estimate at tt (0.42 %). The supply is the plan's branch
currents at Iin of 10 uA. The slew ratio takes the tail at the top step.

========  ========  =======  =======  ======  ========  ========  ========  =========  =====  ========  ========  ========  ====
Corner    SRC 20u   SRC 1n   SRC 10p  M1 VDS  Zeta top  Zeta low  Zeta row  Overshoot  Slew   Settle    3 sigma   Supply    Met
========  ========  =======  =======  ======  ========  ========  ========  =========  =====  ========  ========  ========  ====
tt        0.538 V   1.681 V  1.801 V  1.66 V  0.91      1.00      0.71      0.02 %     2.77   28.0 us   1.52 %    15.8 uA   yes
ss_cold   0.558 V   1.575 V  1.669 V  1.64 V  0.96      0.97      0.70      0.00 %     2.77   26.6 us   1.64 %    15.8 uA   yes
ss_hot    0.303 V   1.733 V  1.896 V  1.90 V  0.91      1.00      0.74      0.03 %     2.77   38.6 us   1.24 %    15.8 uA   yes
ff_cold   0.700 V   1.672 V  1.765 V  1.50 V  0.91      0.98      0.67      0.01 %     2.77   21.3 us   1.73 %    15.8 uA   yes
ff_hot    0.463 V   1.828 V  1.990 V  1.74 V  0.87      1.01      0.71      0.24 %     2.77   31.1 us   1.32 %    15.8 uA   yes
========  ========  =======  =======  ======  ========  ========  ========  =========  =====  ========  ========  ========  ====

Every target of the sizing is met in this model: zeta of at least 0.75 at
both limits, a modelled overshoot within 2.8 % (that of a second-order
loop at zeta 0.75), a slew ratio of at least 2, settling within 50 us,
three sigma within 2 % and supply within 20 uA. The least top damping,
0.87 at ff 125 C, comes from the low g_m,in of the fixed tail that the
model keeps at the top step. The modelled overshoot is that of the top
step. Section 8 sets these figures beside the step testbench.

The gain mismatch row holds the mean plus and minus three sigma within
2 %, so with three sigma of 1.52 % at tt the mean gain error at 1 uA must
stay within 0.45 %, which the dc testbench of the block shows (0.0003 %
at tt in the sign-off run).

The script also sets the clamp offset budget of the own clamp_offset row.
The mean takes 1 mV and the random part 4 mV at three sigma. The input
pair spends at most 1.66 mV of it at any corner (320 um2 a device, from
the kit's mismatch parameters), which leaves 3.64 mV for the fold
sources, their boost and the load mirror, referred to the input.

6 Capacitance at SRC
--------------------

M1 and M2 together put 0.93 pF to 1.01 pF on SRC at 20 uA each, and
about 0.03 pF at 10 pA, from the runs above. The plan's 1.4 pF is the
saturated Cgs of all 18 units, but in a string only the units nearest the
source load SRC directly. With MS, C_c and 0.1 pF of wiring, C_SRC is
about 1.5 pF at the top step.

7 Measured amplifier
--------------------

The script then measures the drawn folded_cascode of the clamped mirror
alone at each corner, with 1 uA fed into IBIAS, VDD at 3.3 V, both inputs
at VCLAMP (2.20 V) and X held by a voltage source. g_m,in is the output
current at X per volt of differential input at 1 kHz. It is read with X at
the gate level that MS needs to sink I_floor with its drain at the SRC
level of 10 pA, and at the level it needs at the top step. At each level
the saturation margins (vds - vdss) of the load mirror and the PMOS
cascode on X are read, and the table gives the lesser over both levels;
each must keep at least 0.05 V. The tail (with tail_x), the fold sources
(with their boost) and the slew currents are read at the top step's gate,
the slew currents as the largest currents X sources and sinks with the
inputs 0.3 V apart. The current drawn is read at the gate MS needs at
Iin of 10 uA, the top of the supply row. The offset is three sigma of the
fold sources, their boost and the load mirror referred to the input, from
the operating-point g_m and current of each group, its area and the kit's
mismatch parameters (delvto of 7 mV um and 4.5 mV um, factuo of 0.5 % um
and 0.4 % um, for the HV nmos and pmos). The following table gives the
figures of the run of `make sizing` on the committed sources.

========  ========  ========  ======  =======  ========  ========  ========  ========  ========  ========  =======  =======
Corner    g_m,in    g_m,in    MS low  MS high  Load      Cascode   Tail      Folds     Source    Sink      Drawn    Offset
          floor     top                        margin    margin
========  ========  ========  ======  =======  ========  ========  ========  ========  ========  ========  =======  =======
tt        34.71 uS  71.56 uS  0.59 V  0.72 V   0.36 V    1.64 V    5.12 uA   11.66 uA  5.11 uA   5.05 uA   11.5 uA  3.01 mV
ss_cold   43.46 uS  88.92 uS  0.69 V  0.81 V   0.49 V    1.68 V    5.20 uA   12.62 uA  5.29 uA   5.23 uA   12.2 uA  2.70 mV
ss_hot    25.96 uS  53.95 uS  0.53 V  0.70 V   0.26 V    1.45 V    5.08 uA   10.89 uA  5.11 uA   5.05 uA   10.8 uA  3.17 mV
ff_cold   44.60 uS  91.16 uS  0.60 V  0.71 V   0.40 V    1.79 V    5.21 uA   12.72 uA  5.29 uA   5.23 uA   12.3 uA  2.79 mV
ff_hot    26.53 uS  54.73 uS  0.44 V  0.60 V   0.17 V    1.57 V    5.04 uA   10.88 uA  5.07 uA   4.99 uA   10.9 uA  3.26 mV
========  ========  ========  ======  =======  ========  ========  ========  ========  ========  ========  =======  =======

The sizing table is then evaluated again with w_a = g_m,in / C_c from
the measured g_m,in, a slew ratio from the smaller of the two slew
currents, and a supply of the current drawn plus I_floor and IBIAS. The
low-current damping takes g_m,in at I_floor's gate, the top damping at
the top step's gate, and the damping and overshoot over the row are the
worse of the two. The following table sets the modelled figures (left)
beside the measured ones (right). The SRC levels, the settling time and
the mismatch do not depend on the amplifier and stay as in Section 5.

========  ===========  ============  ===========  ===========  ===========  ===========  ===========  ===========  ========
Corner    w_a (/s)     Slew current  Slew ratio   Zeta top     Zeta low     Zeta row     Overshoot    Supply       Met
========  ===========  ============  ===========  ===========  ===========  ===========  ===========  ===========  ========
tt        6.08e7 /     4.62 /        2.77 / 3.03  0.91 / 1.39  1.00 / 0.93  0.71 / 0.46  0.02 /       15.8 /       yes / yes
          6.94e7       5.05 uA                                                           0.00 %       17.5 uA
ss_cold   6.96e7 /     4.62 /        2.77 / 3.14  0.96 / 1.46  0.97 / 0.91  0.70 / 0.46  0.00 /       15.8 /       yes / yes
          7.90e7       5.23 uA                                                           0.00 %       18.2 uA
ss_hot    4.15e7 /     4.62 /        2.77 / 3.03  0.91 / 1.40  1.00 / 0.94  0.74 / 0.48  0.03 /       15.8 /       yes / yes
          4.72e7       5.05 uA                                                           0.00 %       16.8 uA
ff_cold   8.67e7 /     4.62 /        2.77 / 3.14  0.91 / 1.39  0.98 / 0.92  0.67 / 0.44  0.01 /       15.8 /       yes / yes
          9.91e7       5.23 uA                                                           0.00 %       18.3 uA
ff_hot    5.16e7 /     4.62 /        2.77 / 2.99  0.87 / 1.33  1.01 / 0.94  0.71 / 0.46  0.24 /       15.8 /       yes / yes
          5.90e7       4.99 uA                                                           0.00 %       16.9 uA
========  ===========  ============  ===========  ===========  ===========  ===========  ===========  ===========  ========

The measured g_m,in at I_floor's gate lies 14 % above the modelled one,
because tail_x already adds 0.29 uA to the 2 uA tail there, and it
doubles at the top step's gate. The tests compare the top step's g_m,in
at tt with one half of the input pair at half the measured tail, within
15 %, and check that the slew current is the tail, or both folds less
the tail where that is smaller. X sources and sinks 4.99 uA to 5.29 uA at
the top step, so the slew ratio is 2.99 to 3.14 and meets its target of
2 at every corner. The devices on X keep at least 0.17 V of saturation
margin (the load mirror at ff 125 C). The fold sources, their boost and
the load mirror take at most 3.26 mV of the 3.64 mV left to them in the
clamp offset budget; added in quadrature to the input pair's 1.66 mV,
they give 3.66 mV at three sigma. The supply at Iin of 10 uA rises to
18.3 uA and stays within 20 uA.

8 Model and step testbench
--------------------------

The following table sets, corner by corner, the modelled overshoot (the
largest over the step row, with the modelled and with the measured
amplifier) and the modelled settling at 10 nA beside those of the step
testbench of the block on its extracted layout (*Clamped mirror*,
Section 7, run of `signoff run signoff/clamped_mirror.toml`).

========  ==============================  ==============  =============  =============
Corner    Overshoot modelled (plan /      Overshoot       Settling       Settling
          measured amplifier)             simulated       modelled       simulated
========  ==============================  ==============  =============  =============
tt        0.02 % / 0.00 %                 0.0005 %        28.0 us        26.9 us
ss_cold   0.00 % / 0.00 %                 0.0002 %        26.6 us        25.3 us
ss_hot    0.03 % / 0.00 %                 0.0002 %        38.6 us        37.4 us
ff_cold   0.01 % / 0.00 %                 1.06 %          21.3 us        20.2 us
ff_hot    0.24 % / 0.00 %                 0.81 %          31.1 us        30.2 us
========  ==============================  ==============  =============  =============

The settling is modelled within 6 % at every corner, always a little
long: it is set by the real pole near g_ms1 / C_A, which the model holds
well. The overshoot is where the model fails. It leaves out the folded
cascode's own poles, which bring the loop's phase margin down to 28 to
41 degrees (*Clamped mirror loop gain*) where the model's dampings near
1 would suggest far more, and it leaves out the wiring and junctions of
the layout, which make the top step at the ff corners overshoot by about
1 %. The ringing of the loop stays mostly at IN and SRC (IN moves by up
to 74 mV on the top step). The model also takes one g_m,in for the whole
row and cannot show the first stage's slewing on the top step. The model
therefore sizes the settling and the slew ratio, and the loop is judged
on its measured loop gain and on the step testbench.
