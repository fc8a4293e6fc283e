* ----------------------------------------------------------------------
* loop_cut_flat.spice
* Flat clamped mirror in the extractor's form, cut tests
* ----------------------------------------------------------------------

* Four input fingers on IN (X1 to X3 and X13, two of them turned round,
* one gate in lower case, one line continued), four on VCLAMP, and the
* devices that touch IN by another terminal: a unit of M1 with its
* source on IN, a dummy with both sides on IN, and a unit of C_A.
.subckt clamped_mirror IN OUT VG1 VG2 VCLAMP IBIAS VDD VSS
X1 xamp_tail IN xamp_fa VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X2 xamp_fa IN xamp_tail VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X3 xamp_tail in xamp_fa VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X4 xamp_tail VCLAMP xamp_fb VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X5 xamp_fb VCLAMP xamp_tail VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X6 xamp_tail VCLAMP xamp_fb VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X7 xamp_fb VCLAMP xamp_tail VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X10 net_23_92_10_15 VG1 IN VSS sg13_hv_nmos ad=0.3125p pd=2.75u as=0.475p ps=2.88u w=2.5u l=10u pre_layout=0
X11 IN VSS IN VSS sg13_hv_nmos ad=0.85p pd=5.68u as=0 ps=0 w=2.5u l=10u pre_layout=0
X12 src IN cap_cmim l=22.3u w=22.3u
X13 xamp_fa
+ IN xamp_tail VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X14 VDD vbp xamp_fa VDD sg13_hv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=10u pre_layout=0
Cw1 IN VSS 7.40169e-14
Cw2 IN xamp_fa 5.94723e-15
Cw3 xamp_fa xamp_fb 1.29700e-14
Cw4 IN src 6.2829e-14
.ends
