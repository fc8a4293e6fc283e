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

.control
set num_threads=1
op
let in_leak_pa = -i(vin) * 1e12
let out_leak_pa = -i(vout) * 1e12
let src_v = v(xdut.src)
print in_leak_pa out_leak_pa src_v
.endc
.end
