* mirror_pair ratio bench
* ----------------------------------------------------------------------
* pair.sp
* Current ratio error of mirror_pair at 1 uA
* ----------------------------------------------------------------------

* Device A is diode connected on 1 uA. Device B sees the same gate,
* source and drain voltages, its drain held by a follower of V(g).
iin   0   g   dc 1u
xdut  g   db  g  g  0  0  mirror_pair
edb   db  0   g  0  1

.control
set num_threads=1
op
let ia = 1e-6
let ib = -i(edb)
let mismatch_pct = (ib / ia - 1) * 100
print mismatch_pct
.endc
.end
