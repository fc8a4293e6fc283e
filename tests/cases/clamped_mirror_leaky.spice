* ----------------------------------------------------------------------
* clamped_mirror_leaky.spice
* Ideal clamped mirror with set leakage for the leak bench
* ----------------------------------------------------------------------

* IN and OUT each sink a current that doubles every 10 C, case_in and
* case_out at 27 C. Below case_jump C the current at IN is case_factor
* times larger, as a false state would carry. SRC sits at VDD.
.subckt clamped_mirror IN OUT VG1 VG2 VCLAMP IBIAS VDD VSS
bin     IN      VSS     i = 'case_in * pow(2, (temper - 27) / 10) * (temper < case_jump ? case_factor : 1)'
bout    OUT     VSS     i = 'case_out * pow(2, (temper - 27) / 10)'
rsrc    SRC     VDD     1k
rbias   IBIAS   VSS     100k
.ends clamped_mirror
