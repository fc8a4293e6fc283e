* weight_column power-up bench
* ----------------------------------------------------------------------
* power_up.sp
* Pattern test from a supply ramp, sequencer co-simulated
* ----------------------------------------------------------------------

* Supply ramp. The biases, the reference of the unit current and the
* load that holds OUT at VCLAMP ramp with VDD over the same 10 us,
* because they are made from the same supply.
.param ramp = 10u
vdd     vdd     0       pwl(0 0 {ramp} {vdd})
ibias   0       ibias   pwl(0 0 {ramp} 1u)
iref    iref    0       pwl(0 0 {ramp} 500n)
vout    out     0       pwl(0 0 {ramp} 2.20)
vg1     vg1     0       pwl(0 0 {ramp} 2.54)
vg2     vg2     0       pwl(0 0 {ramp} 2.54)
vclamp  vclamp  0       pwl(0 0 {ramp} 2.20)

* Clock of 8 MHz whose rising edges fall on whole periods. Reset is held
* through the ramp and released half a period before edge 1, 1.5 us
* after the ramp ends.
.param period = 125n
.param first  = 12u
.include $ROOT/benches/weight_column/sequencer.inc
.model sequencer d_cosim simulation="$ROOT/build/cosim/sequencer.so"

* End of the ramp and the start-up wait, read back below
vramp   tramp   0       {ramp}
vwait   twait   0       160

* The run starts with uic from every node at zero, where every device is
* off. The step is held to 50 ns, a reltol of 1e-4 keeps unselected
* latches from flipping at write data edges, and 1 pS of gmin holds the
* floating nodes of unread cells, as in the pattern testbench.
.option abstol=1e-12 gmin=1e-12 reltol=1e-4 xtrtol=7
.tran 10n {tend} 0 50n uic

.control
set num_threads=1
run
let iout = -i(vout)
let period     = v(tperiod)[0]
let first_edge = v(tfirst)[0]
let unit       = v(tunit)[0]
echo "period $&period" > pattern_schedule.txt
echo "first_edge $&first_edge" >> pattern_schedule.txt
echo "unit $&unit" >> pattern_schedule.txt
let passes     = v(tpasses)[0]
echo "passes $&passes" >> pattern_schedule.txt
wrdata pattern_out.txt iout

* Settling of SRC after the ramp: the last point before the edge that
* ends the start-up wait at which SRC lies more than 1 mV from its level
* at that edge
let ramp_end = v(tramp)[0]
let wait_end = first_edge + (v(twait)[0] - 1) * period
meas tran src_end find v(xdut.xmirror.src) at=$&wait_end
let away     = (abs(v(xdut.xmirror.src) - src_end) gt 1m) * (time lt wait_end)
let index    = vecmax(away * vector(length(time)))
let wake_us  = (time[index + 1] - ramp_end) * 1e6
print wake_us

* time of the first rise of a read wordline against its schedule
meas tran read_rise when v(rwl0)=1.65 rise=1
let read_offset_ns = (read_rise - (first_edge + 210 * period)) * 1e9
print read_offset_ns
.endc
.end
