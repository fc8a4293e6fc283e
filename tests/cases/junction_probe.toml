# ----------------------------------------------------------------------
# junction_probe.toml
# Extraction of the junction probe by signoff
# ----------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

[library]
cells     = ["junction_probe"]
layout    = "build/tests/junction/{cell}.mag"
schematic = "tests/cases/junction_probe.spice"
