* ----------------------------------------------------------------------
* junction_probe.spice
* Two NMOS devices for the extracted junction areas, schematic
* ----------------------------------------------------------------------

.subckt junction_probe A G1 S D G2 B
xp1 A G1 A B sg13_hv_nmos w=1u l=1u ng=1
xp2 D G2 S B sg13_hv_nmos w=1u l=1u ng=1
.ends junction_probe
