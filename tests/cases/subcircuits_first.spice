* ----------------------------------------------------------------------
* subcircuits_first.spice
* Two subcircuits, the reference bodies
* ----------------------------------------------------------------------

.subckt pair DA DB GA GB S B
xa1 DA GA S B sg13_hv_nmos w=10u l=2u ng=1
xb1 DB GB S B sg13_hv_nmos w=10u l=2u ng=1
.ends pair

.subckt tie A B
xt A B A B sg13_hv_nmos w=1u l=1u ng=1
.ends tie
