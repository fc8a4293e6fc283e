* extracted netlist case: a dummy whose drain side is just smaller than
* the whole drawn diffusion of a dummy of its width (1.325 um2), so its
* source side keeps 0.005 um2 and 8.56 - 2.88 = 5.68 um
X1 IN VSS IN VSS sg13_hv_nmos ad=1.32p pd=2.88u as=36.0198p ps=0.18358m w=2.5u l=10u
