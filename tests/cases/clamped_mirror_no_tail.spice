* ----------------------------------------------------------------------
* clamped_mirror_no_tail.spice
* Ideal clamped mirror whose tail devices are missing
* ----------------------------------------------------------------------

* As the ideal clamped mirror, but IBIAS flows through six devices
* that do not carry the names of the tail.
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

* sink in place of the tail
xsink_1_1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xsink_1_2 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xsink_2_1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xsink_2_2 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xsink_3_1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xsink_3_2 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1

.ends tail_case
