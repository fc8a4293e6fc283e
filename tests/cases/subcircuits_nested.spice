* ----------------------------------------------------------------------
* subcircuits_nested.spice
* A subcircuit opened inside another
* ----------------------------------------------------------------------

.subckt pair DA DB GA GB S B
.subckt tie A B
xt A B A B sg13_hv_nmos w=1u l=1u ng=1
.ends tie
.ends pair
