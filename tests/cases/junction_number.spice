* extracted netlist case with a drain area of no number
X0 IN VG src VSS sg13_hv_nmos ad=large pd=2.88u as=0.3125p ps=2.75u w=2.5u l=10u
