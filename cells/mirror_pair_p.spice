* ----------------------------------------------------------------------
* mirror_pair_p.spice
* PMOS mirror pair instance, schematic
* ----------------------------------------------------------------------

* Each device is two strings in parallel of two 2/4 units in series.
.subckt mirror_pair_p DA DB GA GB S B

* device A
xa11 DA  GA a12 B sg13_hv_pmos w=2u l=4u ng=1
xa12 a12 GA S   B sg13_hv_pmos w=2u l=4u ng=1
xa21 DA  GA a22 B sg13_hv_pmos w=2u l=4u ng=1
xa22 a22 GA S   B sg13_hv_pmos w=2u l=4u ng=1

* device B
xb11 DB  GB b12 B sg13_hv_pmos w=2u l=4u ng=1
xb12 b12 GB S   B sg13_hv_pmos w=2u l=4u ng=1
xb21 DB  GB b22 B sg13_hv_pmos w=2u l=4u ng=1
xb22 b22 GB S   B sg13_hv_pmos w=2u l=4u ng=1

* dummies, one at each row end, gate on the bulk and both diffusions on
* the drain beside them
xda1 DA B DA B sg13_hv_pmos w=2u l=4u ng=1
xda2 DA B DA B sg13_hv_pmos w=2u l=4u ng=1
xdb1 DB B DB B sg13_hv_pmos w=2u l=4u ng=1
xdb2 DB B DB B sg13_hv_pmos w=2u l=4u ng=1

.ends mirror_pair_p
