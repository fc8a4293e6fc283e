* extracted netlist case: IN has 10f + 2.5f + 0.5p = 512.5 fF,
* src has 2.5f + 40f = 42.5 fF, x has 3e-15 F = 3.0 fF
.subckt block IN OUT src x VSS
X0 OUT x src VSS sg13_hv_nmos w=1u l=1u
C0 IN VSS 10f
C1 IN src 2.5f
C2 IN VSS 0.5p
C3 src VSS 40fF
C4 x VSS 3e-15
.ends
