* clamped mirror output at the edge of an input step
* ----------------------------------------------------------------------
* step_edge.sp
* Output, IN, SRC and X around a 2 ns input edge
* ----------------------------------------------------------------------

* point.spice, written by step_edge.tcl for each run, holds the models
* of the corner, the temperature, the block's netlist and the
* parameters i1 and i2 (input current before and after the edge), span
* (time kept after the edge), exact (1 for holds at full precision, 0
* for holds as the step bench sets them) and strings (1 to write the
* currents at both ends of M2's strings, which only the schematic
* names).
.include point.spice

* Supplies and biases, as in the step bench
vdd     vdd     0       3.3
ibias   0       ibias   dc 1u
vout    out     0       2.20
vg1     vg1     0       2.54
vg2     vg2     0       2.54
vclamp  vclamp  0       2.20
cp      in      0       1p
xdut    in out vg1 vg2 vclamp ibias vdd 0 clamped_mirror

* Input current: i1 on a log scale from 1 uA as the ramp goes from 0 to
* 1 in the dc sweep, moved to i2 by a 2 ns edge in the transient
.param delay = 1u
.param rise  = 2n
vramp   ramp    0       1.05
vedge   edge    0       pwl(0 0 {delay} 0 {delay + rise} 1)
biin    0       in      i = 'pow(10, -6 + min(v(ramp), 1) * (log10({i1}) + 6)) + v(edge) * ({i2} - {i1})'

* Holds of IN, SRC and X for the transient's operating point, let go
* 0.1 ns after it, as in the step bench. ngspice substitutes a vector
* into a command with six digits, which leaves a hold up to 5 uV off
* its level, so each hold has a second source for the rest.
vinset  inset   inrest  2.2
vinrest inrest  0       0
vsrcset srcset  srcrest 1.8
vsrcrest srcrest 0      0
vxset   xset    xrest   0.6
vxrest  xrest   0       0
vheld   held    0       dc 0 pwl(0 1 0.1n 0)
vprobe  probe   0       dc 1 pwl(0 0)
bholdi  in      0       i = '1m * v(held) * (v(in) - v(inset))'
bholds  xdut.src 0      i = '1m * v(held) * (v(xdut.src) - v(srcset)) + 1f * v(probe) * (v(xdut.src) + 10)'
bholdx  xdut.x  0       i = '1m * v(held) * (v(xdut.x) - v(xset)) + 1f * v(probe) * (v(xdut.x) + 10)'

* Settings read back in the control section
vexact  texact  0       {exact}
vstrings tstrings 0     {strings}
vspan   tspan   0       {delay + span}

.option abstol=1e-14 gmin=1e-15 reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set numdgt=12

* levels of the operating point
dc vramp 0 1.05 0.01
let last      = length(v(in)) - 1
let in_level  = v(in)[last]
let src_level = v(xdut.src)[last]
let x_level   = v(xdut.x)[last]
let exact     = v(texact)[last]
let strings   = v(tstrings)[last]
let tend      = v(tspan)[last]
set sweep = $curplot
alter vinset dc = $&in_level
alter vsrcset dc = $&src_level
alter vxset dc = $&x_level
if exact > 0.5
  let in_rest  = in_level - $&in_level
  let src_rest = src_level - $&src_level
  let x_rest   = x_level - $&x_level
  alter vinrest dc = $&in_rest
  alter vsrcrest dc = $&src_rest
  alter vxrest dc = $&x_rest
end
if (src_level lt -5) or (x_level lt -5)
  echo error: SRC or X is no net of the block
end

* M2's drain units (x?1) face OUT and its source units (x?3) face SRC
if strings > 0.5
  save all @n.xdut.xpair.xb11.nsg13_hv_nmos[ids] @n.xdut.xpair.xb21.nsg13_hv_nmos[ids]
  save @n.xdut.xpair.xb31.nsg13_hv_nmos[ids] @n.xdut.xpair.xb13.nsg13_hv_nmos[ids]
  save @n.xdut.xpair.xb23.nsg13_hv_nmos[ids] @n.xdut.xpair.xb33.nsg13_hv_nmos[ids]
end

* Steps of at most 0.5 ns resolve the 2 ns edge and the loop's
* crossover near 10 MHz with 200 points a period.
tran 0.1n $&tend 0 0.5n
let iout = -i(vout)
wrdata edge.txt iout v(in) v(xdut.src) v(xdut.x)
let strings = {$sweep}.strings
if strings > 0.5
  let drain_end  = @n.xdut.xpair.xb11.nsg13_hv_nmos[ids] + @n.xdut.xpair.xb21.nsg13_hv_nmos[ids] + @n.xdut.xpair.xb31.nsg13_hv_nmos[ids]
  let source_end = @n.xdut.xpair.xb13.nsg13_hv_nmos[ids] + @n.xdut.xpair.xb23.nsg13_hv_nmos[ids] + @n.xdut.xpair.xb33.nsg13_hv_nmos[ids]
  wrdata strings.txt drain_end source_end
end
.endc
.end
