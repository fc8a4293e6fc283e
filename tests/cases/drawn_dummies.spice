* extracted netlist case: two dummies of W = 2.5 um on IN, each drawn with
* 0.53 x 2.5 = 1.325 um2 and 3 x 2.5 + 1.06 = 8.56 um of perimeter, so X1
* gets as = 1.325 - 0.475 = 0.85 um2 and ps = 8.56 - 2.88 = 5.68 um, X2
* gets as = 0.475 um2 and ps = 2.88 um; X0 is no dummy and stays
.subckt block IN VG src VSS
X0 IN VG src VSS sg13_hv_nmos ad=0.475p pd=2.88u as=0.3125p ps=2.75u w=2.5u l=10u
X1 IN VSS IN VSS sg13_hv_nmos ad=0.475p pd=2.88u as=36.0198p ps=0.18358m w=2.5u l=10u
X2 IN VSS IN VSS sg13_hv_nmos ad=0.85p pd=5.68u as=0 ps=0 w=2.5u l=10u
.ends
