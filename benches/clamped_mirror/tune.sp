* clamped_mirror tune bench
* ----------------------------------------------------------------------
* tune.sp
* Widest gain range over which 1 nA and 10 nA agree
* ----------------------------------------------------------------------

* VG2 is swept up to VDD (3.3 V) and down to 1.84 V from VG1 = 2.54 V in 5 mV
* steps, at Iin of 1 nA and of 10 nA. The gain range is the widest run
* of steps around unity gain whose two gains agree within 1 %.
vdd     vdd     0       {vdd}
ibias   0       ibias   dc 1u
vout    out     0       2.20
vg1     vg1     0       2.54
vg2     vg2     0       2.54
vclamp  vclamp  0       2.20
iin     0       feed    dc 1n
vsense  feed    in      0
xdut    in out vg1 vg2 vclamp ibias vdd 0 clamped_mirror

.option abstol=1e-14 gmin=1e-15

.control
set num_threads=1

* upward from VG1
alter iin dc = 1n
dc vg2 2.54 3.3 0.005
let gain = -i(vout) / i(vsense)
set low_up = $curplot
alter iin dc = 10n
dc vg2 2.54 3.3 0.005
let gain = -i(vout) / i(vsense)
set high_up = $curplot

* downward from VG1
alter iin dc = 1n
dc vg2 2.54 1.84 -0.005
let gain = -i(vout) / i(vsense)
set low_down = $curplot
alter iin dc = 10n
dc vg2 2.54 1.84 -0.005
let gain = -i(vout) / i(vsense)
set high_down = $curplot

* widest agreeing run from unity gain
let k = 0
let count = length({$low_up}.gain)
while k < count - 1
  let apart = abs({$high_up}.gain[k + 1] / {$low_up}.gain[k + 1] - 1)
  if apart > 0.01
    break
  end
  let k = k + 1
end
let gain_max = {$low_up}.gain[k]
let span_up_mv = k * 5

let k = 0
let count = length({$low_down}.gain)
while k < count - 1
  let apart = abs({$high_down}.gain[k + 1] / {$low_down}.gain[k + 1] - 1)
  if apart > 0.01
    break
  end
  let k = k + 1
end
let gain_min = {$low_down}.gain[k]
let span_down_mv = -k * 5
print gain_max gain_min span_up_mv span_down_mv

* gains 5 mV and 100 mV either side of unity gain, at both currents
let gain_1n_p5mv    = {$low_up}.gain[1]
let gain_10n_p5mv   = {$high_up}.gain[1]
let gain_1n_p100mv  = {$low_up}.gain[20]
let gain_10n_p100mv = {$high_up}.gain[20]
let gain_1n_m100mv  = {$low_down}.gain[20]
let gain_10n_m100mv = {$high_down}.gain[20]
print gain_1n_p5mv gain_10n_p5mv gain_1n_p100mv gain_10n_p100mv gain_1n_m100mv gain_10n_m100mv
.endc
.end
