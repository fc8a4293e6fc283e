* clamped_mirror leakage bench
* ----------------------------------------------------------------------
* leak.sp
* Leakage out of IN and OUT at zero input
* ----------------------------------------------------------------------

* IN and OUT are held at 2.20 V by sources. VCLAMP sits 50 mV above IN,
* so the amplifier turns MS off and I_floor lifts SRC towards VDD; M1
* and M2 are then cut off with their gates at the usual bias, and each
* source carries only the junction and off-state leakage of its node.
vdd     vdd     0       {vdd}
ibias   0       ibias   dc 1u
vin     in      0       2.20
vout    out     0       2.20
vg1     vg1     0       2.54
vg2     vg2     0       2.54
vclamp  vclamp  0       2.25
xdut    in out vg1 vg2 vclamp ibias vdd 0 clamped_mirror

.option abstol=1e-16 gmin=1e-15 reltol=1e-6

* A direct operating point at 27 C or below fails in gmin and source
* stepping and ends in a false state that carries microamperes. The
* point is therefore found at 130 C, where the leakage conditions every
* node, and carried down to the corner's temperature in 33 steps. A
* last step that moves a figure by more than its own size is taken as
* such a false state, and the run ends in an error.
.control
set num_threads=1
let step = ($temp - 130) / 33
dc temp 130 $temp $&step
let last = length(v(in)) - 1
let in_leak = -i(vin) * 1e12
let out_leak = -i(vout) * 1e12
if last > 0
  let jump_in = abs(in_leak[last] - in_leak[last - 1]) - abs(in_leak[last - 1])
  let jump_out = abs(out_leak[last] - out_leak[last - 1]) - abs(out_leak[last - 1])
  if jump_in > 0 | jump_out > 0
    echo "error: leak: the last temperature step jumps to a false state"
    quit 1
  end
end
let in_leak_pa = in_leak[last]
let out_leak_pa = out_leak[last]
let src_v = v(xdut.src)[last]
print in_leak_pa out_leak_pa src_v
.endc
.end
