* ----------------------------------------------------------------------
* clamped_mirror_ideal.spice
* Ideal clamped mirror for the power-up bench
* ----------------------------------------------------------------------

* IN sits case_offset from VCLAMP after case_in_late, and OUT sinks
* case_gain times the input current after case_out_late, 1.5 times
* before. IBIAS flows through five diode-connected tail devices, less
* case_steal (a fraction of 1 uA) taken off in proportion with VDD.
.subckt clamped_mirror IN OUT VG1 VG2 VCLAMP IBIAS VDD VSS

* clamp
etarget target  VSS     VCLAMP  VSS     1
voffset IN      target  pwl(0 0.1 {case_in_late} 0.1 {case_in_late + 10n} {case_offset})

* output
bout    OUT     VSS     i = 'i(voffset) * (time < case_out_late ? 1.5 : case_gain)'

* bias
xamp    IBIAS   VSS     tail_case
bsteal  IBIAS   VSS     i = 'case_steal * 1u * v(VDD) / 3.3'

.ends clamped_mirror

.subckt tail_case IBIAS VSS

* tail
xtail_1_1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xtail_1_2 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xtail_2_1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xtail_2_2 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xtail_x IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1

.ends tail_case
