* ----------------------------------------------------------------------
* sequencer.inc
* Clock, sequencer, pin bridges and column of the column benches
* ----------------------------------------------------------------------

* The including deck sets period, first (the time of edge 1), passes and
* vdd, and gives the model sequencer its library.
vcontrol control 0      0.5
aclock  control dclock  clock
.model clock d_osc cntl_array=[0 1] freq_array=[8e6 8e6] duty_cycle=0.5 init_phase=180
vreset  reset   0       pwl(0 0 {first - period / 2} 0 {first - period / 2 + 2n} {vdd})
areset  [reset] [dreset] bridge_in
.model bridge_in adc_bridge in_low=1.1 in_high=2.2

* Sequencer, with mac, weights and vector held low. The ports follow the
* headers that vlnggen writes: clk, rst_n, mac, weights[15:0],
* vector[15:0] in; wd, done, wwl[15:0], rwl[15:0] out.
alow    dlow    low
.model low d_pulldown
asequencer [dclock dreset dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow]
+          [dwd ddone dwwl15 dwwl14 dwwl13 dwwl12 dwwl11 dwwl10 dwwl9 dwwl8 dwwl7 dwwl6 dwwl5 dwwl4 dwwl3 dwwl2 dwwl1 dwwl0
+           drwl15 drwl14 drwl13 drwl12 drwl11 drwl10 drwl9 drwl8 drwl7 drwl6 drwl5 drwl4 drwl3 drwl2 drwl1 drwl0] null sequencer

* Logic levels of 0 and 3.3 V with 10 ns edges at the column's pins
aout    [dwd ddone dwwl15 dwwl14 dwwl13 dwwl12 dwwl11 dwwl10 dwwl9 dwwl8 dwwl7 dwwl6 dwwl5 dwwl4 dwwl3 dwwl2 dwwl1 dwwl0
+        drwl15 drwl14 drwl13 drwl12 drwl11 drwl10 drwl9 drwl8 drwl7 drwl6 drwl5 drwl4 drwl3 drwl2 drwl1 drwl0]
+       [wd done wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+        rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=3.3 t_rise=10n t_fall=10n

xdut    out iref vg1 vg2 vclamp ibias wd
+       wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+       rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+       vdd 0 weight_column

* Length: the start-up wait of 160 cycles and the given number of passes
* of 193 cycles each (20 in the whole test), with two periods to spare.
* signoff sets passes.
.param cycles = '160 + passes * 193 + 2'
.param tend   = 'first + cycles * period'

* Schedule of the reads, read back by the decision
vperiod tperiod 0       {period}
vfirst  tfirst  0       {first}
vunit   tunit   0       500n
vpasses tpasses 0       {passes}
