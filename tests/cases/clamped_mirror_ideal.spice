* ----------------------------------------------------------------------
* clamped_mirror_ideal.spice
* Ideal clamped mirror for the power-up bench
* ----------------------------------------------------------------------

* IN sits case_offset from VCLAMP after case_in_late, and OUT sinks
* case_gain times the input current after case_out_late, 1.5 times
* before. IBIAS flows into a resistor, and VDD feeds case_supply in
* proportion with its voltage.
.subckt clamped_mirror IN OUT VG1 VG2 VCLAMP IBIAS VDD VSS

* clamp
etarget target  VSS     VCLAMP  VSS     1
voffset IN      target  pwl(0 0.1 {case_in_late} 0.1 {case_in_late + 10n} {case_offset})

* output
bout    OUT     VSS     i = 'i(voffset) * (time < case_out_late ? 1.5 : case_gain)'

* bias and supply
rbias   IBIAS   VSS     100k
bsupply VDD     VSS     i = 'case_supply * v(VDD) / 3.3'

.ends clamped_mirror
