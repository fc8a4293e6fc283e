* gain law of M1 and M2 against the weak-inversion exponential
* ----------------------------------------------------------------------
* gain_law.sp
* Mirror gain at a 60 mV gate step
* ----------------------------------------------------------------------

* M1 and M2 are the mirror_pair schematic with IN and OUT held at
* VCLAMP. SRC is swept, and the gain is read where M1 carries Iin.
.include ../../cells/mirror_pair.spice
.lib cornerMOShv.lib mos_tt
.temp 27
.param vg1 = 2.55
.param step = 0.06
.param vclamp = 2.35

vin   in   0  {vclamp}
vout  out  0  {vclamp}
vg1   g1   0  {vg1}
vg2   g2   0  {vg1 + step}
vsrc  src  0  0
xpair in out g1 g2 src 0 mirror_pair

.control
set num_threads=1
set wr_singlescale
dc vsrc 0 2.2 0.0005
let iin  = -i(vin)
let iout = -i(vout)
foreach target 10e-9 1e-6 8e-6
  meas dc vs when iin=$target fall=1
  let ratio = iout / iin
  meas dc gain find ratio when iin=$target fall=1
  echo "iin = $target gain = $&gain src = $&vs"
end
.endc
.end
