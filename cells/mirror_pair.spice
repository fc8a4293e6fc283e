* ----------------------------------------------------------------------
* mirror_pair.spice
* M1 and M2 of the clamped mirror, schematic
* ----------------------------------------------------------------------

* Each device is three strings in parallel of three 2.5/10 units in series.
.subckt mirror_pair DA DB GA GB S B

* device A
xa11 DA  GA a12 B sg13_hv_nmos w=2.5u l=10u ng=1
xa12 a12 GA a13 B sg13_hv_nmos w=2.5u l=10u ng=1
xa13 a13 GA S   B sg13_hv_nmos w=2.5u l=10u ng=1
xa21 DA  GA a22 B sg13_hv_nmos w=2.5u l=10u ng=1
xa22 a22 GA a23 B sg13_hv_nmos w=2.5u l=10u ng=1
xa23 a23 GA S   B sg13_hv_nmos w=2.5u l=10u ng=1
xa31 DA  GA a32 B sg13_hv_nmos w=2.5u l=10u ng=1
xa32 a32 GA a33 B sg13_hv_nmos w=2.5u l=10u ng=1
xa33 a33 GA S   B sg13_hv_nmos w=2.5u l=10u ng=1

* device B
xb11 DB  GB b12 B sg13_hv_nmos w=2.5u l=10u ng=1
xb12 b12 GB b13 B sg13_hv_nmos w=2.5u l=10u ng=1
xb13 b13 GB S   B sg13_hv_nmos w=2.5u l=10u ng=1
xb21 DB  GB b22 B sg13_hv_nmos w=2.5u l=10u ng=1
xb22 b22 GB b23 B sg13_hv_nmos w=2.5u l=10u ng=1
xb23 b23 GB S   B sg13_hv_nmos w=2.5u l=10u ng=1
xb31 DB  GB b32 B sg13_hv_nmos w=2.5u l=10u ng=1
xb32 b32 GB b33 B sg13_hv_nmos w=2.5u l=10u ng=1
xb33 b33 GB S   B sg13_hv_nmos w=2.5u l=10u ng=1

* dummies, one at each row end, gate on the bulk and both diffusions on
* the drain beside them
xda1 DA B DA B sg13_hv_nmos w=2.5u l=10u ng=1
xda2 DA B DA B sg13_hv_nmos w=2.5u l=10u ng=1
xda3 DA B DA B sg13_hv_nmos w=2.5u l=10u ng=1
xdb1 DB B DB B sg13_hv_nmos w=2.5u l=10u ng=1
xdb2 DB B DB B sg13_hv_nmos w=2.5u l=10u ng=1
xdb3 DB B DB B sg13_hv_nmos w=2.5u l=10u ng=1

.ends mirror_pair
