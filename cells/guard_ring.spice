* ----------------------------------------------------------------------
* guard_ring.spice
* Substrate tie ring, schematic
* ----------------------------------------------------------------------

* The ring holds no device, only its tie net.
.subckt guard_ring B
.ends guard_ring
