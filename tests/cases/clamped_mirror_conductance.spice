* ----------------------------------------------------------------------
* clamped_mirror_conductance.spice
* Ideal clamped mirror whose output follows V(OUT), for the compliance bench
* ----------------------------------------------------------------------

* IN is held at 2.20 V, SRC at case_src, and OUT sinks the input current
* times 1 + case_slope (V(OUT) - 2.20 V).
.subckt clamped_mirror IN OUT VG1 VG2 VCLAMP IBIAS VDD VSS
vinp    IN      hold    0
vhold   hold    VSS     2.20
bout    OUT     VSS     i = 'i(vinp) * (1 + case_slope * (v(OUT) - 2.20))'
vsrc    SRC     VSS     case_src
rbias   IBIAS   VSS     100k
.ends clamped_mirror
