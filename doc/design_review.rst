Design review table
===================

1 Findings of the plan review
-----------------------------

The plan review (*Design review of the architecture*) gave nine findings,
R1 to R9. The following table gives for each the failing case, its
severity, the fix and the test or run that covers it in this repository.
A row whose test is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R1
     - Step from 10 uA to 20 uA at ss 125 C with VG1 = 2.0 V: SRC would
       have to sit at or below 0 V, MS enters triode and M1 stalls near
       15 uA to 17 uA.
     - serious
     - Headroom set at 2Ic = 20 uA with MS sinking 2 x 20 uA + I_floor
       and the body effect (VG1 about 2.55 V, VCLAMP about 2.35 V).
     - The headroom table of `make sizing` (*Sizing of the clamped
       mirror*, Section 3): VG1 = 2.54 V keeps SRC at 0.303 V or more at
       20 uA at every corner, binding at ss 125 C. The step bench at
       Ic = 10 uA is not built yet (clamped_mirror:spec rows).
   * - R2
     - A mirror that stalls below its target shows 0 % overshoot and a
       short settling time against its own final value.
     - serious
     - Binding row final_error against the ideal 2Ic, and the step bench
       prints the largest excursion of IN.
     - spec:final_error of clamped_mirror and the fault ota_bias_starved.
       Not built yet (clamped_mirror:spec:final_error,
       arnix:fault:ota_bias_starved).
   * - R3
     - M1 and M2 as four parallel 3/12 units (W/L = 1, 144 um2) give
       about 2.8 % at three sigma.
     - serious
     - Each device is three strings of three 2.5/10 units (W/L = 0.25,
       225 um2).
     - primitives spec:pair_mismatch on the extracted default mirror_pair
       passes, -1.542 % to 1.480 % at mean minus and plus three sigma
       (sigma 0.504 %), run of `signoff run signoff/primitives.toml`.
       spec:gain_mismatch of the block is not built yet.
   * - R4
     - A gate longer than 10 um lies outside the model's valid range.
     - serious
     - Every drawn unit stays in range, and a longer device is built of
       units in series.
     - tests/generators.test refuses W of 0.295 um and 10.005 um and L of
       0.445 um and 10.005 um, and accepts the range edges. Every unit of
       the sizing (2.5/10, 10/1 and 10/5) lies in range. Built.
   * - R5
     - Damping budgeted at 10 uA and tt. At 2Ic and ss 125 C with wcs,
       or ff -40 C with bcs, zeta is about 0.6 (10 % to 14 % overshoot).
     - serious
     - Damping evaluated at 2Ic and at every corner for both cases, target
       zeta of 0.75, C_A of 2.5 pF to 3 pF, first-stage bias rising with
       temperature.
     - The zeta table of `make sizing` evaluates both limits at every
       corner (at least 1.00 at the top step and 0.86 at the lowest
       currents with C_A = 3.0 pF) and the modelled step at all 19 steps
       (no overshoot). The step bench (spec:overshoot) is not built
       yet.
   * - R6
     - At 125 C with I_floor = 4.5 uA, the MS pole reaches only about 1.6
       times the crossover.
     - minor
     - I_floor of about 6 uA, p_2 of at least 4 w_t at 125 C.
     - The zeta table of `make sizing`: lowest-current damping of 0.86 at
       125 C with I_floor of 6 uA, and a supply budget of 15.5 uA at
       125 C. spec:overshoot and spec:supply_current are not built
       yet.
   * - R7
     - The guard ring of the M1/M2 pair removed inside the block: the
       block's outer ring keeps LVS and LU.b clean.
     - serious
     - The primitive fault is planted on the default mirror_pair, whose
       ring is its only tie, and the block gets an own ring check.
     - Fault guard_ring_removed of primitives.toml is caught by
       lvs:mirror_pair (the port B is left with no drawn shape). The own
       ring check checks/rings.py and its tests exist. The block's fault
       is not built yet (arnix:fault:guard_ring_removed).
   * - R8
     - A dummy check that compares the layout with the generator's own
       dummy count passes when that count is set to zero.
     - serious
     - The dummy check applies a fixed rule: every diffusion row ends in a
       device whose gate and both sides are on one net.
     - checks/dummies.py with tests/dummies.test, tests/layouts.test
       (every matched default instance passes, and each drawn with no
       dummies fails), and the fault dummies_removed of primitives.toml
       (caught, the check prints dummies: FAIL). Built.
   * - R9
     - With the 7.43 nm oxide, Cgs of M1 and M2 is about 1.4 pF, so C_SRC
       is about 1.8 pF, not 1.7 pF.
     - minor
     - The budget uses 1.8 pF and the sizing script reads capacitances
       from operating points.
     - `make sizing` reads the capacitance at SRC from AC admittances:
       M1 and M2 give 0.93 pF to 1.01 pF at 20 uA each (less than the
       1.4 pF of all 18 units, because only the units nearest the source
       load SRC), about 1.7 pF with MS, C_c and wiring. The comparison
       with the step bench is not built yet.

2 Cases of the second plan review
---------------------------------

A second reading of the plan gave three cases, C1 to C3. The following
table gives what was run for each, whether it held, and its state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Case
     - What was run
     - Result and state
   * - C1
     - The 5 mV clamp error is never checked with amplifier mismatch. An
       input pair of 20 um2 a device alone gives 3 x 1.41 x 7 mV /
       sqrt(20) = 6.6 mV at three sigma, while every gain row still
       passes.
     - Hand calculation only, because the amplifier is not built. A pair
       of 141 um2 a device gives 2.5 mV, which leaves about 4.3 mV in
       quadrature for the fold sources and the load mirror. The budget of
       the sizing script is in row P2 below.
     - Held for the plan. The own row clamp_offset (signed V(IN) - VCLAMP,
       40 samples, within 5 mV at mean plus and minus three sigma) is
       added to clamped_mirror.toml and listed as pending. The sizing
       script must set the amplifier's offset budget.
   * - C2
     - After a sum of zero, one 500 nA cell must recharge C_A by about
       0.3 V, which takes 2.7 pF x 0.3 V / 500 nA = 1.6 us against the
       1 us read. After a long idle, SRC can rise to VDD and recovery
       takes over 10 us.
     - Hand calculation only, because the column and the block are not
       built.
     - Held for the plan. The column will feed a standing current of
       about one unit into IN and subtract its copy at OUT. The own row
       idle_settle (one cell read after 100 us at a sum of zero, within
       1000 ns) is added to weight_column.toml and listed as pending.
   * - C3
     - The exponential gain law is wrong at the column's currents, because
       M1 and M2 at W/L = 0.25 leave weak inversion.
     - benches/studies/gain_law.sp (`make studies`) on the mirror_pair
       schematic at tt 27 C, VG1 = 2.55 V, VG2 - VG1 = 60 mV, IN and OUT
       at 2.35 V. The gain is 4.04 at 10 nA, 1.42 at 1 uA and 1.16 at
       8 uA, against 5.97 from the exponential law with n = 1.3. At 1 uA
       a hand calculation with g_m/I_D = 6.3 /V gives between 1.38
       (linear) and 1.46 (exponential in g_m/I_D).
     - Held. The Verilog-A model is not built yet, and its pending row
       states that its law must hold from weak to strong inversion. It
       must be compared with the transistors at 10 nA and 8 uA with VG2
       above VG1.

3 Findings of the review of the changed plan
--------------------------------------------

The changes of *Changes to the plan* were reviewed against the
specification and the plan, by reading and hand calculation only. The
following table gives each finding, its severity and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 49

   * - No.
     - Failing case
     - Severity
     - Fix and state
   * - P1
     - If the 500 nA nominal were the sum of 16 cells, a unit would be
       31.25 nA, and one standing unit would settle the first read after
       an idle in about 1.8 us at ss 125 C, against the 1000 ns of the
       idle_settle row.
     - serious
     - The unit current is stated as the current of one cell (500 nA, 16
       cells carry 8 uA), and the standing current is sized by the
       idle_settle row at ss 125 C with wcs, within the 10 uA of the
       mirror rows. Not built yet (weight_column:spec:idle_settle).
   * - P2
     - The offset budget spent all 5 mV on the random part, so 1 mV of
       systematic clamp error plus the budgeted mismatch gives 6 mV. The
       row did not say at which corners it runs.
     - minor
     - The mean gets 1 mV, added linearly, and the random part 4 mV. The
       sizing script prints the budget: the default diff_pair (400 um2 a
       device) spends 1.49 mV, which leaves 3.71 mV for the fold sources
       and load mirror. The row runs at the typical corner, like every
       mismatch row. Not built yet (clamped_mirror:spec:clamp_offset).
   * - P3
     - The model comparison named no gate step and no tolerance. At
       VG2 - VG1 = 1 mV the exponential law and the transistors differ by
       only 2.8 %, so a loose tolerance would pass the law that the change
       rules out.
     - minor
     - The comparison is fixed at 10 nA and 8 uA input current, at 0 mV
       and 60 mV, within 2 % of the transistors. Not built yet
       (arnix:view:verilog_a).
   * - P4
     - The dummies have their bulk on the ring, so they are not shorted
       on all four terminals, and LVS might report six extra devices.
       Their capacitance also lands on IN.
     - minor
     - The LVS part did not hold: the run of `signoff run
       signoff/primitives.toml` matched the 18 devices of the default
       mirror_pair with its six dummies drawn. The capacitance part holds,
       so the sizing script takes the capacitance of IN from the extracted
       netlist. Not built yet (arnix:sizing rows).
   * - P5
     - The routing section never placed the gate lines, so two engineers
       could route GA and GB differently.
     - minor
     - The channel table now places S, DA and DB below each row and GA and
       GB above it, counted from the row. This is what the generator
       draws.

The review found no fault in the proof that three strings a device cannot
share one centroid on a full grid, in the default pattern's drain rule and
its centroid offset of one third of a string pitch, in the dummy count of
0 to 2, and in the arithmetic of the offset budget.

4 Findings of the review of the sizing
--------------------------------------

The sizing changes of *Changes to the plan* (Section 5) and the sizing
report were read against the specification and the plan, by reading and
hand calculation only. The first sizing raised C_c to 0.9 pF and I_floor
to 8 uA to lift the least pole damping in the middle of the step row. The
following table gives each finding and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 49

   * - No.
     - Failing case
     - Severity
     - Fix and state
   * - S1
     - At the top step (Ic = 10 uA) at ff -40 C, SRC must fall at
       10 uA / 3.0 pF = 3.3 V/us, while a 4 uA tail into 0.9 pF moves it
       at 4.4 V/us, a ratio of 1.33. The plan's loop runs overshot by 5 %
       at 1.47 and were monotonic at 1.96, and the linear loop model
       cannot show slewing.
     - serious
     - C_c returns to 0.55 pF (ratio 2.18 with C_A = 3.0 pF), and the
       script checks the slew ratio I_tail C_A / (C_c 10 uA) against at
       least 2 at every corner. A large-signal step of the real block is
       still to come with the step bench.
   * - S2
     - The lightly damped complex poles in the middle of the row (0.62)
       do not make the step overshoot, because a slower real pole near
       g_ms1 / C_A governs it, so raising C_c and I_floor paid top-step
       damping and supply for nothing.
     - minor
     - The script computes the overshoot of the modelled step at every
       step from the residues of its poles and judges that (within
       2.8 %), with the plan's damping target at both ends of the row.
       I_floor returns to 6 uA. Tests compare the overshoot with the
       second-order values at zeta of 0.5 and 0.707.
   * - S3
     - The mismatch column used the analytic sigma of 0.42 %, while the
       40-sample Monte Carlo of the extracted pair gave 0.504 %, and no
       budget was set for the mean: a mean of 0.6 % passes the gain error
       row and fails the gain mismatch row.
     - minor
     - The table scales the estimate by the measured ratio of 1.2, and
       the mean gain error at 1 uA is budgeted at 0.45 % at tt, for the dc
       bench to show. Not built yet (clamped_mirror:spec:gain_mismatch).
   * - S4
     - The change note left the plan's settling figure (about 25 us at
       125 C) and supply margin (1.3 times) standing.
     - minor
     - Both rows are in the change table (38.6 us, 1.3 times inside the
       limit, and 15.5 uA, 1.29 times). The column estimate now uses the
       sized C_A at wcs (3.3 pF, 0.12 us).

The review found no fault in VG1, VCLAMP and the column headroom, in the
loop equation's reduction to both damping limits of the plan, in the
capacitance at SRC, in the supply sum and in the comparison table.

5 Findings of the review of the amplifier
-----------------------------------------

One reviewer read the transistor-level schematic of the clamped mirror
against the specification, the plan, *Changes to the plan* and *Sizing of
the clamped mirror*, before the testbenches were final, and checked it
by hand calculation and by ngspice runs of its own. It read the first
draft (4 uA tail, C_c of 0.55 pF) and checked A1 and A2 again on the
revision with a 3 uA tail, C_c of 0.39 pF and wider cascodes. The
following table gives its findings, what was done, and their state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - A1
     - The loop gain, measured by Middlebrook's double injection at the
       amplifier's input, crosses unity between 4.1 MHz and 7.7 MHz with
       a phase margin of -7 to +14 degrees at every corner from 1 nA to
       20 uA. Steps from 10 uA to 20 uA with C_p of 1 pF overshoot by
       31 % to 53 %, and at ff -40 C the loop oscillates near 5 MHz at
       10 nA, 1 uA and 10 uA. A kick of 1 % of Ic grows to 125 mV at IN
       (ff -40 C, 10 nA), with Gear integration and 0.5 ns steps. The
       revision still grows a kick to 168 mV at tt and 230 mV at
       ff -40 C. The cause is the folded cascode's own poles near the
       crossover (the load mirror gate near 9 MHz, the fold nodes near
       19 MHz), which the one-pole amplifier of the sizing model leaves
       out.
     - serious
     - Fixed in the step and loop work. The first stage was made fast
       (short cascodes, no NMOS cascodes, a small load mirror, an input
       pair of 10/2 fingers) and its bias grows with MS's current, so
       the crossover is low at low currents and high at the top step.
       C_c is 0.66 pF. The attempts are recorded in *Changes to the
       plan* (Section 3.2).
     - Fixed. blocks/clamped_mirror/loop_gain.tcl gives 35.6 to 46.0
       degrees of phase margin and 6.6 to 12.5 dB of gain margin at every
       corner at 10 pA, 10 nA, 1 uA and 20 uA (*Clamped mirror loop
       gain*). The step testbench at every corner and every value of Ic
       of the rows finds no overshoot (at most 0.00004 %), settling at
       10 nA within 36.9 us and IN excursions of at most 76 mV
       (*Clamped mirror*, Section 6, run of `signoff run
       signoff/clamped_mirror.toml`). Before the change, the probes of
       this review on the first schematic gave -16 to +12 degrees with
       C_c of 0.39 pF, 10 to 43 degrees with 1.0 pF and 11 to 60 degrees
       with 2.0 pF.
   * - A2
     - The first stage drives only about 2.1 uA into C_c, not the 4 uA
       of the plan's slew ratio, because the 4 uA tail exceeds a 3 uA
       fold current and the far fold source leaves saturation. The slew
       ratio falls to 1.15 with C_c of 0.55 pF.
     - serious
     - The tail is 3 uA, equal to a fold current, and C_c is 0.39 pF.
       The cascodes were widened so that the fold sources keep 0.10 V of
       saturation margin at the higher branch current.
     - Fixed. In the drawn amplifier the fold sources and their boost
       carry more than the tail at the top step, so X slews at the whole
       tail. The sizing script measures the amplifier alone and finds
       4.99 uA to 5.23 uA of slew current at the top step's gate and a
       slew ratio of 2.27 to 2.38 at every corner with C_c of 0.66 pF
       (*Sizing of the clamped mirror*, Section 7), and `make sizing`
       fails on a ratio under 2.
   * - A3
     - Power-up at a low input current takes milliseconds. With Iin of
       1 nA at ss 125 C, I_floor lifts SRC to 2.64 V while M1 is off,
       and SRC then falls only at Iin / C_A (0.30 V/ms), so the output
       reaches 1 nA at 3.5 ms. At 10 pA the same fall would take about
       0.3 s.
     - minor
     - Not changed. The power-up time is stated in the datasheet, and
       the column's standing current will shorten it.
     - Measured. The power-up testbench at tt (supply, biases and input
       ramped from zero in 10 us) settles within 499 us at 10 nA and
       0.15 us at 10 uA (*Clamped mirror*, Section 8). It is not run
       at 1 nA or at other corners.

The review found the dc rows sound at every corner (gain error at most
0.04 %, clamp error at most 0.002 mV, supply 16.50 uA to 16.75 uA), and
the two mismatch rows over 40 samples (gain mismatch within 1.16 % and
clamp offset within 2.19 mV at three sigma on the first draft). It found
the operating points and saturation margins as the designer gave them,
the output swing of X wide enough for the gate range of MS, every cascode
saturated by the high-swing stacks, the bias free of a zero-current
state, and the leakage of IN and OUT far below 10 pA at 125 C (its own
sum gave 1.2 pA at the IN diffusion, the operating-point script 0.41 pA
from the three drain junctions of M1). It did not check the extracted
layout, the full overshoot row, the tune rows, noise, the crossing
corners and Monte Carlo at other corners.

6 Findings of the review of the adaptive amplifier
--------------------------------------------------

One reviewer read the changed plan (*Changes to the plan*, Section 3.2,
with its recorded attempts), the specification and the schematic with
its adaptive first-stage bias, and checked them by hand calculation and
by ngspice runs of its own at every corner, with mismatch samples where
named. The following table gives its findings, what was done, and their
state.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - B1
     - From a supply ramp of 10 us, the output at 10 nA comes within 1 %
       only after 461 us to 554 us over the corners. The loop lifts SRC
       to 3.06 V to 3.25 V during the ramp, and only Ic discharges C_A
       (3 pF x 1.53 V / 10 nA, about 460 us). At 10 pA it would take
       about 0.46 s. No bias is starved, so the biases alone need no
       start-up path.
     - serious in the reviewer's grading (no row of the specification
       holds the power-up time)
     - Not changed. The datasheet states the power-up time and its
       cause, as for finding A3. A start-up aid that holds SRC near
       VG1 - V_T during the ramp is not drawn.
     - Open. The power-up testbench at tt settles in 499 us at 10 nA
       (*Clamped mirror*, Section 8). Its run lasts 1.23 ms at 10 nA.
   * - B2
     - With only the fixed tail cut to a half (2 of 4 units), no step
       row fails at 6 values of Ic at 5 corners (largest overshoot 4.7 %
       at ff 125 C, 10 uA); cut to a quarter, only ff 125 C at 10 uA
       fails (10.9 %). tail_x takes over the lost current.
     - minor
     - Not changed. The planted fault ota_bias_starved cuts the whole
       first-stage tail, the fixed fingers and tail_x, to an eighth, as
       the fault is defined. A block whose fixed tail is halved still
       meets every step row, so no row can catch that case.
     - The planted fault is caught by spec:overshoot in every sign-off
       run, at 74 % to 89 % at the top step (*Clamped mirror*,
       Section 11).
   * - B3
     - During the top step (Ic 10 uA to 20 uA) the fold current falls
       0.33 uA to 0.90 uA below the tail for 50 ns to 148 ns at every
       corner. tail_x follows X at once, but the fold boost lags behind
       its gate node (about 0.3 pF of 1/10 gates). At dc the folds are
       7 % to 22 % above the tail.
     - minor
     - The text now states the fold current above the tail as a dc
       figure. The PMOS cascodes never cut off (at least 174 nA) and the
       step does not overshoot.
     - Documented (*Clamped mirror*, Section 1; *Changes to the plan*,
       Section 3.2).
   * - B4
     - With the tail at the start of the top step (3.67 uA to 3.78 uA),
       I_tail C_A / (C_c 10 uA) is only 1.67 to 1.72; it reaches 2.30
       to 2.37 with the tail of the end of the step. The pair is not
       fully steered (IN moves 48 mV to 76 mV).
     - minor
     - The slew ratio is stated as that of the top step's final tail,
       an estimate of the sizing model. The top step itself is judged
       by the step testbench.
     - Documented (*Changes to the plan*, Section 3.2). The step
       testbench finds no overshoot at the top step at any corner.
   * - B5
     - The supply row passes at every corner without mismatch (18.59 uA
       at ff -40 C, 10 uA), but boost_x is only 1.74 um2 and its current
       has 9 % of sigma: at ff -40 C and 10 uA the supply has a sigma of
       0.68 uA, and 7 of 200 samples exceed 20 uA. The supply rises by
       about 0.22 uA per uA of MS current, so a gain of 1.65 at 10 uA
       draws 20.03 uA.
     - minor (yield; the row is held at unity gain and without
       mismatch)
     - boost_x is drawn at 3.48/2, four times the area at the same
       W/L (Section 8 of this table).
     - Fixed. Over 40 samples on the extracted layout at 10 uA, the mean
       plus three sigma was 20.62 uA at ff -40 C with the 1.74/1 device
       (2 of 40 samples above 20 uA) and is 18.77 uA at most with the
       3.48/2 device (*Clamped mirror*, Section 6.3).
   * - B6
     - The clamp-offset budget of Section 3.1 of *Changes to the plan*
       still used the 400 um2 pair. Over 200 samples at tt the row
       gives -3.90/+3.10 mV at 1 nA, -3.87/+3.10 mV at 1 uA and
       -3.63/+2.92 mV at 10 uA; the load mirror takes most of it (sigma
       0.86 mV), then the input pair (0.55 mV), the fold sources
       (0.23 mV) and the boost (0.09 mV to 0.16 mV).
     - minor
     - The budget and the attempt's evidence now give the 320 um2 pair
       and the row's three currents over 40 samples. A load mirror of
       twice the area would take about 1.8 mV at three sigma instead of
       2.6 mV, at a cost in phase at the crossover, and is not drawn.
     - Met. The row gives -4.38 mV to +3.15 mV at 1 nA over its 40
       samples in the sign-off run.
   * - B7
     - The adaptive bias forms a local positive loop through tail_x,
       boost_x and the fold nodes. With IN held, its dc return ratio at
       X is +0.51 to +0.94, and with mismatch at 20 uA it spreads from
       -2.2 to +2.4, so in some samples the first stage alone is
       bistable. With the main loop closed it is at most 0.09 at every
       corner, and all 200 mismatch samples gave sane dc points and
       clean steps.
     - minor
     - Not changed. The main loop holds the local one in every sample
       run. loop_gain.tcl breaks the main loop at the amplifier's input
       only, so the local loop stays closed in its measurement.
     - Done. The power-up testbench with 40 mismatch samples at tt on
       the extracted layout of commit e7c6cd9 settles in every sample,
       in 521 us to 525 us at 10 nA and 0.15 us to 0.17 us at 10 uA, and
       each sample's output error at the end equals its dc gain error
       within 0.0007 % (*Clamped mirror*, Section 9).
   * - B8
     - The plan's text gave the load mirror as one unit of 1/4 and the
       PMOS cascodes as two units of 2/1, while the netlist holds two and
       four devices.
     - minor
     - The text now says that a unit is two fingers.
     - Documented.

The review found sound the dc rows without mismatch (gain error at most
0.002 %, clamp error at most 0.60 mV, supply at most 18.59 uA), the step
rows at all 19 values of Ic and five corners (no overshoot, final error
at most 0.003 %, settling at 10 nA of 19.7 us to 36.9 us), the
saturation margins of MS, the load mirror, the PMOS cascodes, the fold
sources and the boost, the first stage's current at both ends of the row
(2.33 uA to 2.36 uA at 10 pA, 5.06 uA to 5.22 uA at 20 uA), the absence
of a latched or starved bias after power-up, the gain mismatch (1.24 % at
three sigma over its samples), the algebra of attempt 2, and the holds of
the step testbench's operating point. It did not check the crossing
corners, the loop-gain script itself, or any extracted layout.

7 Findings of the review of the layout
--------------------------------------

One reviewer read the specification, the locked limits of the clamped
mirror and the changed plan (*Changes to the plan*, Section 3.4), and
worked out its findings from those alone, with no run of its own. The
following table gives its findings, what was done, and their state. The
runs named are those of this change.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - C1
     - The cascodes were first drawn without the unit array's dummy
       rows, which the own dummy check cannot see, because it judges row
       ends only. A fault that removed the dummy rows of any array would
       pass.
     - serious
     - The parameter that left the rows out is gone. Every unit array
       keeps its dummy rows and ties them to its tie ring (the bulk),
       so those of the cascodes no longer sit on FA and FB.
     - Fixed. The block's step at ff 125 C and 10 uA overshot by
       2.79 % with the rows tied to the ring (`signoff sim` of the step
       bench), as with the rows left out (2.83 %), and by 0.81 % in the
       sign-off run once the pair's lines were reordered (C6). The dummy check still
       judges row ends only, as the specification defines it, so a
       missing dummy row is not caught by it.
   * - C2
     - C_c of 0.50 pF was chosen on one corner and one current. The
       crossover rises by 1.32 with the cut while the second pole rises
       less, so the low-current damping could fall under 0.75, and the
       worst case ff -40 C was not run at 0.50 pF.
     - serious
     - Every step row at all 19 values of Ic and the settling and
       final-error rows were run on the extracted layout at every
       corner with 0.50 pF, and the sizing script at every corner.
     - Done for the rows: the sign-off run met every row (*Clamped
       mirror*, Section 6). The sizing's least damping over the row is
       0.67 (ff -40 C), under the 0.75 of the top and low ends, as the
       middle of the row was before (0.73 to 0.80). The finding holds
       for the loop gain: on the schematic the least phase margin fell
       from 35.6 to 28.0 degrees and the least gain margin from 6.6 to
       5.0 dB, both at ff -40 C and 10 pA. Trials with 0.55 pF and
       0.60 pF gave 31.3 and 34.2 degrees with a top-step overshoot of
       3.7 % and 6.9 % at ff 125 C; 0.50 pF is kept (*Clamped mirror*,
       Section 8). The loop bench of the sign-off configuration now
       measures the extracted netlist: least 22.4 degrees and 4.5 dB at
       ff -40 C and 10 pA on commit e7c6cd9, about 5 degrees under the
       schematic, the loss mostly in the wiring of FA, FB and CA
       (*Clamped mirror*, Section 8.2). FB's trunk was moved off FA's
       track (1 degree); the rest is not mended. Open: the margin.
   * - C3
     - tail_x, boost_x and the 0.5/10 stack device are single kit
       devices with no dummies, outside both own checks' matched
       arrays, and the supply margin is small.
     - serious
     - Kept as single devices, because two half-width fingers carried
       another current (the supply rose to 21.3 uA at ff -40 C). The
       block's whole-cell ring check judges them, and their rings are
       their own.
     - Partly. The supply on the extracted layout is met at every corner
       (Section 6). The ring check now judges each of the three devices
       inside the cell that holds it and its ring, so the block's outer
       ring does not count for it (`make check-rings`; tests/rings.test
       9.1 to 9.9 on drawn cases, 8.7 and 8.8 on the block). The fault
       kit_ring_removed draws tail_x without its ring and is caught by
       that check in the sign-off run; boost_x and the stack device have
       no fault of their own. The mismatch of boost_x is not in the
       supply row, as review finding B5 says.
   * - C4
     - The faults name no catching row value; a crash could count as a
       catch. The starved-bias fault leaves boost_x, and the slew ratio
       rose with the C_c cut.
     - serious
     - signoff counts a fault only when the named item fails on a run
       that finished. The datasheet gives the figures of each fault run.
     - Done in the sign-off run (*Clamped mirror*, Section 12).
   * - C5
     - The gradient error of M1 and M2 leaves out -40 C, where n U_T is
       smaller, and a gradient of the current factor.
     - minor
     - The datasheet adds both: 0.039 % per mV/mm at -40 C and 0.010 %
       per %/mm of current factor.
     - Documented (*Clamped mirror*, Section 5.3). No row of the
       specification sees a gradient.
   * - C6
     - IN and OUT run side by side under every row of the pair, because
       the primitive orders its channel lines S, DA, DB.
     - minor
     - The pair's lines and trunks are now ordered DA, S, DB, so SRC
       lies between IN and OUT.
     - Fixed. The extracted coupling from IN to OUT fell from 41 fF to
       1.8 fF, with 63 fF from IN to SRC and 11 fF from IN to X
       (extractions of `signoff run` before and after). The primitives
       are signed off again with the new order in every CI run.
   * - C7
     - The drain rule of unit_array was only fixed for one column.
     - minor
     - The rule is one for every column count: the source at the row
       ends and between units, each drain between its unit's fingers.
     - tests/generators.test holds one column and compares four columns
       with the shared-drain rule. The primitives are signed off again
       in every CI run.

8 Findings of the review of the adaptive bias change
----------------------------------------------------

The supply under mismatch (finding B5) was mended by a redraw of the
adaptive devices (*Changes to the plan*, Section 3.2). One reviewer read
the specification, the architecture and the changed plan, in which both
tail_x and boost_x had been moved to 2 um length (7/2 and 3.48/2), and
worked out its findings from those and from decks of the kit's models
alone. The following table gives its findings, what was done, and their
state.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - D1
     - The narrow 1.74/1 boost_x carried 9 % to 43 % more than its drawn
       share of tail_x's current, and that surplus made the folds' lead
       over the tail. With both devices at 2 um the boost matches the
       tail within 1 %, and the folds lead the tail by only 0.4 % to
       2.1 % in the reviewer's decks.
     - serious
     - tail_x is kept at 3.5/1; only boost_x is drawn at 3.48/2.
     - Fixed. With both devices at 2 um the folds led the tail by 3 %
       at ff -40 C and 10 uA on the schematic; with tail_x at 3.5/1 by
       10 % (ff -40 C), 14 % (tt) and 17 % (ss 125 C), against 20 %,
       13 % and 7 % before (operating points of the schematic in a
       scratch deck of the dc testbench's circuit). The top step at
       ff -40 C overshoots by 1.38 % on the extracted layout, against
       0.28 % before (*Clamped mirror*, Section 6).
   * - D2
     - The step and loop figures of the plan predate the change, while
       the gate load on X grows by 35 fF to 49 fF.
     - serious
     - Every row, the loop on the extracted layout and the datasheet's
       runs were made again on the changed design.
     - Done. With both devices at 2 um the least extracted phase margin
       fell by about 3 degrees (19.6 degrees at ff -40 C and 10 pA, run
       of the loop bench); with tail_x at 3.5/1 it is 22.4 degrees, as
       before the change (*Clamped mirror*, Section 8). `signoff run
       signoff/clamped_mirror.toml` on commit e7c6cd9 ended SIGNOFF
       PASS.
   * - D3
     - The longer devices do not carry less than W/L gives at -40 C;
       they carry more than W/L gives at every corner, and less than the
       old narrow device only at -40 C and high currents.
     - minor
     - The plan compares the new device with the old one.
     - Fixed in *Changes to the plan*, Section 3.2.
   * - D4
     - The plan's supply line (at most 18.6 uA at 10 uA) is stale.
     - minor
     - The figures of the current design are given.
     - Fixed: 17.69 uA to 17.89 uA at 10 uA and 13.59 uA to 13.71 uA at
       10 pA (*Clamped mirror*, Section 6.3).
   * - D5
     - B5 is closed on the schematic's sigma, not on the extracted
       layout where it was raised.
     - minor
     - The supply is run with 40 samples on the extracted layout.
     - Done: mean plus three sigma 18.76 uA (tt), 18.66 uA (ss 125 C)
       and 18.77 uA (ff -40 C) on commit e7c6cd9 (*Clamped mirror*,
       Section 6.3).
   * - D6
     - The slew ratio of the top step in the plan uses the C_c of
       0.66 pF and a tail of 3.7 uA.
     - minor
     - Not changed in the plan's text, which records the sizing of
       that step.
     - Open. The top step is judged by the step testbench on the
       extracted layout (*Clamped mirror*, Section 7).

9 Findings of the review of the weight column plan
--------------------------------------------------

One reviewer read the column's specification, the clamped mirror's
measured figures and the column plan (Section 5 of the architecture as
it then stood), and reported five serious faults, each answered by the
rewritten Section 5 (*Design review of the architecture*, section
"Review of the weight column plan"). The following table gives each
finding, the test or run that answers it in this project, and its state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Finding
     - Test or run
     - State
   * - W1
     - A small standing current cannot make the first read after an
       idle settle in 1000 ns.
     - The column feeds one unit into IN at all times and a matched unit
       into OUT (*Changes to the plan*, Section 4.3). The own row
       idle_settle and the fault that removes the standing current come
       with the MAC testbench of the column's part 2.
     - Open. The standing current is in the schematic; idle_settle and
       its fault are not built.
   * - W2
     - 16 units on a voltage-biased VBP reach the mirror's 10 uA limit at
       a fast corner.
     - VBP comes from a replica fed by IREF (*Changes to the plan*,
       Section 4.2). The unit testbench prints the unit at OUT in units
       of IREF at every corner, 1.0006 to 1.0033 (*Weight column*,
       Section 6). The peak bitline current is printed by the MAC testbench of
       part 2.
     - Open for the peak current, which finding R1 below shows to exceed
       10 uA for about 200 ns when all cells switch together.
   * - W3
     - After power-up the first reads fall inside the mirror's start-up.
     - The sequencer waits 160 cycles (20 us at 8 MHz) after reset; the
       power-up testbench (benches/weight_column/power_up.sp) runs the
       whole pattern test from a supply ramp and prints the settling of
       SRC (*Weight column*, Section 8).
     - Closed at four corners: from the ramp, every bit of the pattern
       test is read right at tt, ss -40 C, ss 125 C and ff 125 C, with
       SRC settled 3.4 us to 5.8 us after the ramp against a wait of
       20 us. At ff -40 C the transient stops at 58.9 us with "timestep
       too small" and gives no figure (*Weight column*, Section 8).
   * - W4
     - The MAC test compared OUT with an absolute sum and never computed
       the INL row.
     - The MAC testbench of part 2.
     - Open.
   * - W5
     - The column benches were not budgeted in CI time.
     - One corner of the whole pattern test takes 1009 s (ss 125 C) to
       1656 s (ss -40 C) on the schematic, so five corners cannot run in
       CI; CI judges its first four passes at tt and the two faults by
       that row, 509 s in all (*Weight column*, Section 9).
     - Answered for part 1: the row pattern_errors runs outside CI and
       stays pending.

10 Findings of the review of the column details
-----------------------------------------------

The details of the column (*Changes to the plan*, Section 4, with a
1 MHz clock, READ = 2 and STARTUP = 20 as they then stood) were read by
one reviewer who saw only the specification, the plan of Sections 4 and
5 of the architecture, that section, the column's schematic and the
sequencer's source, and who worked out the findings from small decks of
the kit's models and a co-simulation of the sequencer alone. The
following table gives the findings, what was done, and their state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 30

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - State
   * - R1
     - A cell that is not read holds its unit drain at VDD. When all
       read wordlines switch together, the 16 drains fall by about 0.95 V
       and pull VBP down by 48 mV to 60 mV through their gate-drain
       capacitance, so the bitline carries 12.4 uA to 13.1 uA for 200 ns
       to 256 ns at every corner, and OUT first swings to -0.58 uA to
       -0.74 uA. A single read moves OUT by -55 nA to -74 nA.
     - serious
     - Keep every unit conducting into a dump line held near VCLAMP
       while its cell is not read, or buffer VBP; a capacitor on VBP
       alone (5 pF) held the peak to 9.21 uA but slowed the settling
       past 1100 ns at ss 125 C.
     - Open. It bears on the MAC testbench of part 2; the pattern test
       reads one cell at a time.
   * - R2
     - The fall from a sum of 16 to 0 takes 1098 ns at ss 125 C against
       the stretch row mac_settle.
     - minor
     - Two standing units (888 ns in the reviewer's deck) once R1 is
       mended and IREF is bounded.
     - Open, for part 2.
   * - R3
     - Nothing bounds IREF; an IREF 10 % high gives 9.4 uA at a full sum.
     - minor
     - IREF at most 528 nA for 17 units under 9 uA.
     - Fixed in *Weight column*, Section 2.
   * - R4
     - The build takes READ = 1, whose strobe at 0.5 us leaves 13 nA of
       margin at ss 125 C at 1 MHz.
     - minor
     - Bound the read time, not the count.
     - Fixed: the clock is 8 MHz and READ is 8, so the strobe comes
       937.5 ns after the read wordline rises; the datasheet gives the
       least read time (*Weight column*, Section 5).
   * - R5
     - The slowest start-up is at ss 125 C (5.8 us to 6.8 us), not at
       ss -40 C, and the wait counts from reset, which the plan does not
       tie to the supply.
     - minor
     - Release reset after VDD and IREF stand; give the wait in time.
     - Fixed in *Changes to the plan*, Section 4.6, and *Weight column*,
       Section 5.
   * - R6
     - One access device alone does not overwrite the latch; with both
       write bitlines high the bit is lost at ff.
     - minor
     - State that WBL and WBLB are complementary whenever a write
       wordline is high.
     - Fixed in *Changes to the plan*, Section 4.1. The column drives
       them from one pin through two inverters, so they are
       complementary by construction.
   * - R7
     - The standing current cancels at OUT only at unity gain: VG2 - VG1
       = 10 mV leaves 43 nA at OUT at a zero sum.
     - minor
     - Require VG2 = VG1.
     - Fixed in *Weight column*, Section 2.
   * - R8
     - No pin table, levels or clock are given to a user.
     - minor
     - A pin table with levels and ranges.
     - Fixed in *Weight column*, Section 2.
   * - R9
     - The d_cosim library orders the sequencer's ports as wd, done,
       wwl, rwl, not as the RTL lists them.
     - minor
     - Give the order and hold the bench to it.
     - Fixed: *Changes to the plan*, Section 4.8, and `make cosim` stops
       when the headers that vlnggen writes differ from the bench's
       order.
   * - R10
     - The plan sizes I_S by idle_settle, a row of the project's own and
       not of the locked specification, without a number.
     - minor
     - Define the row and its testbench.
     - Open; the row stands in signoff/weight_column.toml with its limit
       (1000 ns) and comes with part 2.
   * - R11
     - The MAC mode's timing is not stated.
     - minor
     - State the sampling edges.
     - Fixed in *Changes to the plan*, Section 4.5.

11 Findings on the shipped views
--------------------------------

The following table gives findings on the shipped netlists and datasheets
of the clamped mirror and the weight column, what was done, and their
state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 30

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - State
   * - V1
     - The mirror's input pair reused the name diff_pair with other
       fingers, so a netlist holding both kept one.
     - minor
     - Named amp_input, as its layout cell.
     - Fixed; tests/netlists.test reads the shipped schematics as one
       library.
   * - V2
     - The datasheets gave no drive for VG1, VG2 and VCLAMP; through a
       high source resistance the top step overshoots past its limit.
     - minor
     - State low-impedance drive, as the testbenches use.
     - Fixed in *Clamped mirror* and *Weight column*, Section 2.
