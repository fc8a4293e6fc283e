* ----------------------------------------------------------------------
* subcircuits_wider.spice
* The pair with one device a tenth of a micron wider
* ----------------------------------------------------------------------

.subckt pair DA DB GA GB S B
xa1 DA GA S B sg13_hv_nmos w=10.1u l=2u ng=1
xb1 DB GB S B sg13_hv_nmos w=10u l=2u ng=1
.ends pair
