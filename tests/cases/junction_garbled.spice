* extracted netlist case with a device of no source area
X0 IN VG src VSS sg13_hv_nmos ad=0.475p pd=2.88u ps=2.75u w=2.5u l=10u
