* clamped_mirror power-up bench
* ----------------------------------------------------------------------
* power_up.sp
* Supply ramp from zero with Ic held at IN
* ----------------------------------------------------------------------

* Supply ramp
.param ramp = 10u
vdd     vdd     0       pwl(0 0 {ramp} {vdd})

* The biases and IBIAS ramp with VDD over the same 10 us, because they
* are made from the same supply and cannot stand before it does.
ibias   0       ibias   pwl(0 0 {ramp} 1u)
vout    out     0       pwl(0 0 {ramp} 2.20)
vg1     vg1     0       pwl(0 0 {ramp} 2.54)
vg2     vg2     0       pwl(0 0 {ramp} 2.54)
vclamp  vclamp  0       pwl(0 0 {ramp} 2.20)

* Input current, which the column's cells draw from the same supply, so
* it ramps in with VDD
iin     0       in      pwl(0 0 {ramp} {ic})
cp      in      0       1p
xdut    in out vg1 vg2 vclamp ibias vdd 0 clamped_mirror

* While M1 is off, I_floor lifts SRC as far as VDD, and SRC then falls
* only at Ic / C_A, 1 V in the time slew. Four such times cover a fall
* from VDD (3.3 V) to ground, and 20 us more leave the loop time to
* settle at 10 uA, where slew is only 0.3 us.
.param ca    = 3p
.param slew  = 'ca / ic'
.param count = 4
.param loop  = 20u
.param tend  = 'ramp + loop + count * slew'

* The time step is held to 10 ns, so that a ringing of the loop near
* 5 MHz is resolved with about 20 points a period.
.param tstep = 10n

* Ic and the end of the ramp, read back from constant sources in the
* control section
vramp   tramp   0       {ramp}
vic     tic     0       {ic}

* The supply current at the end shows that no bias is left at zero. It
* is read at VDD, so the bench runs on the extracted netlist too, whose
* devices are renumbered.
.save all

* The run starts with uic from every node at zero, where every device is
* off. The kit's MIM model has 55 mOhm in series, whose node cannot meet
* a current tolerance under 1e-14 A at double precision; the solver then
* stalls in 0.1 ps steps.
.option abstol=1e-14 gmin=1e-15
.tran 1n {tend} 0 {tstep} uic

.control
set num_threads=1
run
let t0        = v(tramp)[0]
let ic        = v(tic)[0]
let iout      = -i(vout)
let last      = length(time) - 1
let final     = iout[last]

* Last time outside either band. Where IN ends outside its band, the
* figure is the whole time after the ramp.
let outside   = (abs(v(in) - v(vclamp)) gt 5m) + (abs(iout - final) gt 0.01 * abs(final))
let index     = vecmax((outside gt 0) * vector(length(time)))
let settled   = time[last]
if index < last
  let settled = time[index + 1]
end
if settled < t0
  let settled = t0
end
let power_up_us = (settled - t0) * 1e6

* end values
let in_error_mv   = abs(v(in)[last] - v(vclamp)[last]) * 1000
let out_error_pct = abs(final / ic - 1) * 100
let supply_ua     = (-i(vdd)[last] + 1e-6) * 1e6

print power_up_us in_error_mv out_error_pct supply_ua
.endc
.end
