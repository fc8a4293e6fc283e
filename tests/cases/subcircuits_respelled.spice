* ----------------------------------------------------------------------
* subcircuits_respelled.spice
* The reference bodies in another case, order and spacing
* ----------------------------------------------------------------------

.SUBCKT TIE a b
* the same device on a continuation line
XT  a  b a B
+ SG13_HV_NMOS w=1u  l=1u ng=1
.ENDS

.subckt pair DA DB GA GB S B

xb1 DB GB S B sg13_hv_nmos w=10u l=2u ng=1
xa1 DA GA S B sg13_hv_nmos w=10u l=2u ng=1
.ends pair
