* clamped_mirror output compliance bench
* ----------------------------------------------------------------------
* compliance.sp
* Gain error at one input current and output voltage
* ----------------------------------------------------------------------

* The dc bench with OUT held at vout in place of VCLAMP. The input
* current is swept on a log scale from 1 uA to iin, so each operating
* point starts from the last, and held at iin for five more points. A
* single operating point at 10 pA can settle on a false state that
* breaks KCL at IN.
vdd     vdd     0       {vdd}
ibias   0       ibias   dc 1u
vout    out     0       {vout}
vg1     vg1     0       2.54
vg2     vg2     0       2.54
vclamp  vclamp  0       2.20
vramp   ramp    0       0
biin    0       feed    i = 'pow(10, -6 + min(v(ramp), 1) * (log10({iin}) + 6))'
vsense  feed    in      0
xdut    in out vg1 vg2 vclamp ibias vdd 0 clamped_mirror

* The input node carries picoamperes, so the current tolerance is far
* below the default of 1 pA, and the relative tolerance is that of the
* dc bench.
.option abstol=1e-15 gmin=1e-15 reltol=1e-6

.control
set num_threads=1
dc vramp 0 1.05 0.01
let last = length(v(in)) - 1
let current = i(vsense)[last]
let gain = -i(vout)[last] / current
let gain_pct = (gain - 1) * 100
let gain_error_pct = abs(gain_pct)
let clamp_offset_mv = (v(in)[last] - v(vclamp)[last]) * 1000
let src_v = v(xdut.src)[last]
let headroom_v = v(out)[last] - src_v
print gain_error_pct gain_pct clamp_offset_mv src_v headroom_v
.endc
.end
