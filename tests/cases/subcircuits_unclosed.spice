* ----------------------------------------------------------------------
* subcircuits_unclosed.spice
* A subcircuit without its .ends
* ----------------------------------------------------------------------

.subckt pair DA DB GA GB S B
xa1 DA GA S B sg13_hv_nmos w=10u l=2u ng=1
