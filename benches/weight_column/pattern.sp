* weight_column pattern bench
* ----------------------------------------------------------------------
* pattern.sp
* Pattern test of the sixteen cells, sequencer co-simulated
* ----------------------------------------------------------------------

* Supplies, biases and the reference of the unit current. OUT is held at
* VCLAMP by the load.
vdd     vdd     0       {vdd}
ibias   0       ibias   dc 1u
iref    iref    0       dc 500n
vout    out     0       2.20
vg1     vg1     0       2.54
vg2     vg2     0       2.54
vclamp  vclamp  0       2.20

* Clock of 8 MHz whose rising edges fall on whole periods; reset is
* released half a period before edge 1.
.param period = 125n
.param first  = 1u
.include $ROOT/benches/weight_column/sequencer.inc
.model sequencer d_cosim simulation="$ROOT/build/cosim/sequencer.so"

* The step is held to 50 ns. With longer steps between wordline edges
* the solver failed to converge at a read wordline edge a few
* nanoseconds into its ramp (ff -40 C, timestep too small), on the plain
* schematic without the co-simulation too. A reltol of 1e-3 let
* unselected latches flip at a write data edge; 1e-4 keeps them. The
* strobe falls on a falling edge of the clock. Floating nodes between
* the off switches of unread cells are held by gmin; 1 pS moves no read
* by more than a few picoamperes.
.option abstol=1e-12 gmin=1e-12 reltol=1e-4 xtrtol=7
.tran 10n {tend} 0 50n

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

* time of the first rise of a read wordline against its schedule
meas tran read_rise when v(rwl0)=1.65 rise=1
let read_offset_ns = (read_rise - (first_edge + 210 * period)) * 1e9
print read_offset_ns
.endc
.end
