* ----------------------------------------------------------------------
* clamped_mirror_exponential.spice
* Ideal clamped mirror with an exponential gain law for the tune bench
* ----------------------------------------------------------------------

* IN is held at 2.20 V, and OUT sinks the input current times
* exp((VG2 - VG1) / slope), with slope case_low below 5 nA of input and
* case_high above it.
.subckt clamped_mirror IN OUT VG1 VG2 VCLAMP IBIAS VDD VSS
vinp    IN      hold    0
vhold   hold    VSS     2.20
bout    OUT     VSS     i = 'i(vinp) * exp((v(VG2) - v(VG1)) / (i(vinp) < 5n ? case_low : case_high))'
rbias   IBIAS   VSS     100k
.ends clamped_mirror
