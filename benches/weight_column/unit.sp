* weight_column unit current bench
* ----------------------------------------------------------------------
* unit.sp
* Unit current, residue at OUT and the IREF pin, operating points
* ----------------------------------------------------------------------

* Supplies and biases, as in the pattern testbench
vdd     vdd     0       {vdd}
ibias   0       ibias   dc 1u
iref    iref    0       dc 500n
vout    out     0       2.20
vg1     vg1     0       2.54
vg2     vg2     0       2.54
vclamp  vclamp  0       2.20

* Cell 0 is held at one by its write wordline and WD, because an
* operating point may take a lone latch to either state; the other
* cells are set to zero by nodeset and are never read. Only the read
* wordline of cell 0 moves.
vwrite  wwl0    0       {vdd}
vdata   wd      0       {vdd}
vread   rwl0    0       0
xdut    out iref vg1 vg2 vclamp ibias wd
+       wwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       vdd 0 weight_column
.nodeset v(xdut.xcell_1.q)=0 v(xdut.xcell_2.q)=0 v(xdut.xcell_3.q)=0 v(xdut.xcell_4.q)=0 v(xdut.xcell_5.q)=0 v(xdut.xcell_6.q)=0 v(xdut.xcell_7.q)=0 v(xdut.xcell_8.q)=0 v(xdut.xcell_9.q)=0 v(xdut.xcell_10.q)=0 v(xdut.xcell_11.q)=0 v(xdut.xcell_12.q)=0 v(xdut.xcell_13.q)=0 v(xdut.xcell_14.q)=0 v(xdut.xcell_15.q)=0
.nodeset v(xdut.xcell_1.qb)=3.3 v(xdut.xcell_2.qb)=3.3 v(xdut.xcell_3.qb)=3.3 v(xdut.xcell_4.qb)=3.3 v(xdut.xcell_5.qb)=3.3 v(xdut.xcell_6.qb)=3.3 v(xdut.xcell_7.qb)=3.3 v(xdut.xcell_8.qb)=3.3 v(xdut.xcell_9.qb)=3.3 v(xdut.xcell_10.qb)=3.3 v(xdut.xcell_11.qb)=3.3 v(xdut.xcell_12.qb)=3.3 v(xdut.xcell_13.qb)=3.3 v(xdut.xcell_14.qb)=3.3 v(xdut.xcell_15.qb)=3.3

.option abstol=1e-14 gmin=1e-15 reltol=1e-6

* OUT with no cell read, then with cell 0 read, each against the
* reference current
.control
set num_threads=1
op
let zero        = -i(vout)
let residue_lsb = zero / 500n
let iref_v      = v(iref)
alter vread dc = {vdd}
op
let one         = -i(vout)
let unit_lsb    = (one - op1.zero) / 500n
let residue_lsb = op1.residue_lsb
let iref_v      = op1.iref_v
let bl_error_mv = (v(xdut.bl) - v(vclamp)) * 1000
print residue_lsb unit_lsb iref_v bl_error_mv
.endc
.end
