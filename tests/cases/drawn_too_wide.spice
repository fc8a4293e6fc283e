* extracted netlist case: a dummy whose drain side is just larger than
* the whole drawn diffusion of a dummy of its width (1.325 um2)
X1 IN VSS IN VSS sg13_hv_nmos ad=1.33p pd=2.88u as=36.0198p ps=0.18358m w=2.5u l=10u
