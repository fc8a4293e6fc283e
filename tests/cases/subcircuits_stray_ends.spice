* ----------------------------------------------------------------------
* subcircuits_stray_ends.spice
* An .ends with no subcircuit open
* ----------------------------------------------------------------------

xa1 DA GA S B sg13_hv_nmos w=10u l=2u ng=1
.ends pair
