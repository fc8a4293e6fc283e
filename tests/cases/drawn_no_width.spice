* extracted netlist case: a dummy without its width
X1 IN VSS IN VSS sg13_hv_nmos ad=0.475p pd=2.88u as=36.0198p ps=0.18358m l=10u
