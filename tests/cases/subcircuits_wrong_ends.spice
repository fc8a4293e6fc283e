* ----------------------------------------------------------------------
* subcircuits_wrong_ends.spice
* A subcircuit closed under another name
* ----------------------------------------------------------------------

.subckt pair DA DB GA GB S B
xa1 DA GA S B sg13_hv_nmos w=10u l=2u ng=1
.ends tie
