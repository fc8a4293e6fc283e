// ----------------------------------------------------------------------
// sequencer_garbled_tb.v
// Sequencer testbench cut short, which must not compile
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    initial begin
        $display("sequencer: PASS");
