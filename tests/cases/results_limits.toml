# Limits of the results table tests
[[corner]]
name = "tt"
[[corner]]
name = "ss_hot"

[[spec]]
name = "error"
figure = "dc.error_pct"
max = 1
unit = "%"

[[spec]]
name = "floor"
figure = "dc.floor"
min = 10

[[spec]]
name = "offset"
figure = "dc.offset_mv"
min = -5
max = 5
unit = "mV"

[[spec]]
name = "area"
figure = "block.area_um2"
max = 100
unit = "um2"
