* clamped_mirror step bench
* ----------------------------------------------------------------------
* step.sp
* Input step from Ic to 2Ic with 1 pF on IN
* ----------------------------------------------------------------------

* Supplies and biases
vdd     vdd     0       {vdd}
ibias   0       ibias   dc 1u
vout    out     0       2.20
vg1     vg1     0       2.54
vg2     vg2     0       2.54
vclamp  vclamp  0       2.20
cp      in      0       1p
xdut    in out vg1 vg2 vclamp ibias vdd 0 clamped_mirror

* Time constant of the tail, 2 C_A / g_src at the final current 2Ic.
* The source conductance of M1 is 2Ic / U_T in weak inversion and
* falls with the square root of the current in strong inversion; U_T
* is taken at 125 C and I_spec at 50 nA, so the estimate lies above
* the tail of every corner. The factor 2 is M2's share of SRC at unity
* gain.
.param ut    = 34.3m
.param ispec = 50n
.param ca    = 3p
.param gsrc  = '2 * ic / ut * 2 / (1 + sqrt(1 + 8 * ic / ispec))'
.param tau   = '2 * ca / gsrc'

* Step timing: a 2 ns edge, as a word line switches the column's cells,
* 2 us for the loop and ten time constants of the tail, which leave
* under 1e-4 of the step, and at least as long as the first run below.
* The final value is the last point.
.param count = 10
.param delay = 1u
.param rise  = 2n
.param loop  = 2u
.param tend  = 'max(delay + loop + count * tau, delay + 6u)'
.param thold = 'tend - tau'
.param tstep = 'tau / 50'

* Input current: Ic on a log scale from 1 uA as the ramp goes from 0
* to 1 in the dc sweep, doubled by the edge in the transient
vramp   ramp    0       1.05
vedge   edge    0       pwl(0 0 {delay} 0 {delay + rise} 1)
biin    0       in      i = 'pow(10, -6 + min(v(ramp), 1) * (log10({ic}) + 6)) * (1 + v(edge))'

* The transient's own operating point can land on a false state at
* picoamperes, with SRC far from its level and M1 near off. IN, SRC and
* X are therefore held by 1 mS at the levels of the dc sweep for the
* operating point and let go 0.1 ns after it; the holds carry no
* current in the sweep. In the sweep alone, 1 fS pulls SRC and X toward
* -10 V, which moves a real net by femtoamperes but leaves a net that
* the block lacks at -10 V, so that no figure is printed for it.
vinset  inset   0       2.2
vsrcset srcset  0       1.8
vxset   xset    0       0.6
vheld   held    0       dc 0 pwl(0 1 0.1n 0)
vprobe  probe   0       dc 1 pwl(0 0)
bholdi  in      0       i = '1m * v(held) * (v(in) - v(inset))'
bholds  xdut.src 0      i = '1m * v(held) * (v(xdut.src) - v(srcset)) + 1f * v(probe) * (v(xdut.src) + 10)'
bholdx  xdut.x  0       i = '1m * v(held) * (v(xdut.x) - v(xset)) + 1f * v(probe) * (v(xdut.x) + 10)'

* Step times and Ic, read back in the control section
vdelay  tdelay  0       {delay}
vhold   thold   0       {thold}
vic     tic     0       {ic}

* The kit's MIM model has 55 mOhm in series, whose node cannot meet a
* current tolerance under 1e-14 A at double precision; the solver then
* stalls in 0.1 ps steps.
.option abstol=1e-14 gmin=1e-15 reltol=1e-4
.tran 1n {tend} 0 {tstep}

* The first run resolves the loop for 6 us after the step in steps of
* at most 2 ns, over 40 a period at the loop's highest crossover (near
* 11 MHz). The second runs the whole tail in Gear's method with steps
* of at most a fiftieth of the time constant. Gear's method damps an
* oscillation that such steps do not resolve, so the peak, the
* excursion and the settling take the larger of the two runs.
.control
set num_threads=1

* levels of the operating point
dc vramp 0 1.05 0.01
let last = length(v(in)) - 1
let in_level = v(in)[last]
let src_level = v(xdut.src)[last]
let x_level = v(xdut.x)[last]
alter vinset dc = $&in_level
alter vsrcset dc = $&src_level
alter vxset dc = $&x_level
let missing = (src_level lt -5) + (x_level lt -5)
set sweep = $curplot

* loop
tran 0.2n 7u 0 2n
set fine = $curplot
let t0        = v(tdelay)[0]
let iout      = -i(vout)
let after     = time ge t0
let peak      = vecmax(iout * after + iout[0] * (1 - after))
let excursion = vecmax(abs(v(in) - v(vclamp)))
wrdata step_fine.txt iout v(in) v(vclamp) v(tdelay) v(tic)

* tail
option method=gear
run
let t0        = v(tdelay)[0]
let t1        = v(thold)[0]
let iout      = -i(vout)
let last      = length(time) - 1
let before    = iout[0]
let final     = iout[last]
let height    = final - before
let band      = 0.01 * abs(height)

* peak and excursion of both runs
let after     = time ge t0
let peak      = vecmax(iout * after + before * (1 - after))
let fine_peak = {$fine}.peak
if fine_peak > peak
  let peak = fine_peak
end
let overshoot_pct = (peak - final) / height * 100
let excursion = vecmax(abs(v(in) - v(vclamp)))
let fine_excursion = {$fine}.excursion
if fine_excursion > excursion
  let excursion = fine_excursion
end
let in_excursion_mv = excursion * 1000

* last time outside the band in either run
let index     = vecmax((abs(iout - final) gt band) * after * vector(length(time)))
let settled   = time[index + 1]
let fine_outside = (abs({$fine}.iout - final) gt band) * {$fine}.after
let fine_settled = vecmax(fine_outside * {$fine}.time)
if fine_settled > settled
  let settled = fine_settled
end
let settle_us = (settled - t0) * 1e6

* final value, and how far the output moved in the last time constant
let index_hold = vecmax((time lt t1) * vector(length(time)))
let tail_pct  = abs(iout[index_hold] - final) / height * 100
let final_error_pct = abs(final / (2 * v(tic)[0]) - 1) * 100

let missing = {$sweep}.missing
if missing eq 0
  print overshoot_pct settle_us final_error_pct in_excursion_mv tail_pct
else
  echo error: SRC or X is no net of the block
end
wrdata step.txt iout v(in) v(vclamp) v(tdelay) v(tic)
.endc
.end
