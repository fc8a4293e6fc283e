// ----------------------------------------------------------------------
// sequencer_warning_tb.v
// Sequencer testbench with an implicit wire, refused on warning
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    assign implicit = 1'b1;

    initial begin
        $display("sequencer: PASS");
        $finish(0);
    end

endmodule
