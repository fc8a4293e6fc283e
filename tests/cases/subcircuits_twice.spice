* ----------------------------------------------------------------------
* subcircuits_twice.spice
* One name defined twice in one file
* ----------------------------------------------------------------------

.subckt tie A B
xt A B A B sg13_hv_nmos w=1u l=1u ng=1
.ends tie

.subckt tie A B
xt A B A B sg13_hv_nmos w=1u l=1u ng=1
.ends tie
