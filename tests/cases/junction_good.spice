* extracted netlist case: IN has 0.475 + 36.02 + 0.85 = 37.345 um2 and
* 2.88 + 183.58 + 5.68 = 192.14 um of perimeter (the shorted device puts
* both its sides on IN), OUT has 1.9 um2 and 10.38 um, src 0.3125 um2
* and 2.75 um; the capacitor adds nothing
.subckt block IN OUT src VG VSS
X0 IN VG src VSS sg13_hv_nmos ad=0.475p pd=2.88u as=0.3125p ps=2.75u w=2.5u l=10u
X1 IN VSS IN VSS sg13_hv_nmos ad=0.85p pd=5.68u as=36.02p ps=0.18358m w=2.5u l=10u
X2 OUT VG VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=1u
C0 IN VSS 10f
.ends
