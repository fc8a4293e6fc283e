* ----------------------------------------------------------------------
* diff_pair_planted.spice
* diff_pair with a planted gate offset
* ----------------------------------------------------------------------

* Test input: the gate of device B sits 2 mV above the pin GB, so the
* bench must report an offset of -2 mV.
.subckt diff_pair DA DB GA GB S B
vplant GI GB 2m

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
xb1 DB GI S B sg13_hv_nmos w=10u l=5u ng=1
xb2 DB GI S B sg13_hv_nmos w=10u l=5u ng=1
xb3 DB GI S B sg13_hv_nmos w=10u l=5u ng=1
xb4 DB GI S B sg13_hv_nmos w=10u l=5u ng=1
xb5 DB GI S B sg13_hv_nmos w=10u l=5u ng=1
xb6 DB GI S B sg13_hv_nmos w=10u l=5u ng=1
xb7 DB GI S B sg13_hv_nmos w=10u l=5u ng=1
xb8 DB GI S B sg13_hv_nmos w=10u l=5u ng=1

.ends diff_pair
