* ----------------------------------------------------------------------
* diff_pair.spice
* Input pair of the amplifier, schematic
* ----------------------------------------------------------------------

* Each device is eight fingers of 10/5 in parallel.
.subckt diff_pair DA DB GA GB S B

* device A
xa1 DA GA S B sg13_hv_nmos w=10u l=5u ng=1
xa2 DA GA S B sg13_hv_nmos w=10u l=5u ng=1
xa3 DA GA S B sg13_hv_nmos w=10u l=5u ng=1
xa4 DA GA S B sg13_hv_nmos w=10u l=5u ng=1
xa5 DA GA S B sg13_hv_nmos w=10u l=5u ng=1
xa6 DA GA S B sg13_hv_nmos w=10u l=5u ng=1
xa7 DA GA S B sg13_hv_nmos w=10u l=5u ng=1
xa8 DA GA S B sg13_hv_nmos w=10u l=5u ng=1

* device B
xb1 DB GB S B sg13_hv_nmos w=10u l=5u ng=1
xb2 DB GB S B sg13_hv_nmos w=10u l=5u ng=1
xb3 DB GB S B sg13_hv_nmos w=10u l=5u ng=1
xb4 DB GB S B sg13_hv_nmos w=10u l=5u ng=1
xb5 DB GB S B sg13_hv_nmos w=10u l=5u ng=1
xb6 DB GB S B sg13_hv_nmos w=10u l=5u ng=1
xb7 DB GB S B sg13_hv_nmos w=10u l=5u ng=1
xb8 DB GB S B sg13_hv_nmos w=10u l=5u ng=1

* dummies at both row ends, gate on the bulk and both diffusions on
* the common source
xds1 S B S B sg13_hv_nmos w=10u l=5u ng=1
xds2 S B S B sg13_hv_nmos w=10u l=5u ng=1

.ends diff_pair
