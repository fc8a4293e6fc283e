* ----------------------------------------------------------------------
* subcircuits_pins_swapped.spice
* The pair with its first two pins in the other order
* ----------------------------------------------------------------------

.subckt pair DB DA GA GB S B
xa1 DA GA S B sg13_hv_nmos w=10u l=2u ng=1
xb1 DB GB S B sg13_hv_nmos w=10u l=2u ng=1
.ends pair
