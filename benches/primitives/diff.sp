* diff_pair offset bench
* ----------------------------------------------------------------------
* diff.sp
* Input offset of diff_pair at its tail current
* ----------------------------------------------------------------------

* The tail carries the amplifier's 4 uA and both drains sit at 3 V. The
* gate of B is swept about VCLAMP, and the offset is the gate difference
* at which both drains carry the same current.
.param vcm = 2.35
.param vdrain = 3.0
.param tail = 4u

vga   ga   0   {vcm}
vgb   gb   0   {vcm}
vda   da   0   {vdrain}
vdb   db   0   {vdrain}
itail s    0   {tail}
xdut  da db ga gb s 0 diff_pair

.control
set num_threads=1
dc vgb 2.32 2.38 0.00002
let difference = i(vda) - i(vdb)
meas dc crossing when difference=0
let offset_mv = (crossing - v(ga)[0]) * 1000
print offset_mv
.endc
.end
