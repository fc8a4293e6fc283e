// ----------------------------------------------------------------------
// sequencer.v
// Wordline sequencer of the weight column
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer #(
    parameter [15:0] STARTUP = 16'd160,
    parameter [15:0] WRITE   = 16'd3,
    parameter [15:0] GAP     = 16'd1,
    parameter [15:0] READ    = 16'd8
) (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        mac,
    input  wire [15:0] weights,
    input  wire [15:0] vector,
    output reg  [15:0] wwl,
    output reg  [15:0] rwl,
    output reg         wd,
    output reg         done
);

    // ------------------------------------------------------------------
    // Parameter range
    // ------------------------------------------------------------------

    // A write needs a cycle each for data, wordline and hold; a count of
    // zero would never end its phase. The missing module stops the build.
    generate
        if (STARTUP < 16'd1 || WRITE < 16'd3 || GAP < 16'd1 || READ < 16'd1) begin : out_of_range
            sequencer_parameter_out_of_range stop ();
        end
    endgenerate

    // ------------------------------------------------------------------
    // States and passes
    // ------------------------------------------------------------------

    localparam [2:0] WAIT    = 3'd0,
                     WRITING = 3'd1,
                     SPACING = 3'd2,
                     READING = 3'd3,
                     MACS    = 3'd4,
                     FINISH  = 3'd5;

    // Passes 0 to 3 are all zeros, all ones, the checkerboard and its
    // inverse; passes 4 to 19 walk a single one from cell 0 to cell 15.
    localparam [4:0] LAST_PASS = 5'd19;

    function [15:0] word;
        input [4:0] pass;
        begin
            case (pass)
                5'd0:    word = 16'h0000;
                5'd1:    word = 16'hffff;
                5'd2:    word = 16'haaaa;
                5'd3:    word = 16'h5555;
                default: word = 16'h0001 << (pass - 5'd4);
            endcase
        end
    endfunction

    // ------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------

    reg [2:0]  state;
    reg [4:0]  pass;
    reg [3:0]  index;
    reg [15:0] count;
    reg        macs;
    reg [15:0] data;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= WAIT;
            pass  <= 5'd0;
            index <= 4'd0;
            count <= 16'd0;
            macs  <= 1'b0;
            data  <= 16'd0;
            wwl   <= 16'd0;
            rwl   <= 16'd0;
            wd    <= 1'b0;
            done  <= 1'b0;
        end else begin
            wwl <= 16'd0;
            rwl <= 16'd0;
            wd  <= 1'b0;
            case (state)

                // start-up wait
                WAIT: begin
                    if (count == STARTUP - 16'd1) begin
                        count <= 16'd0;
                        macs  <= mac;
                        data  <= mac ? weights : word(5'd0);
                        state <= WRITING;
                    end else begin
                        count <= count + 16'd1;
                    end
                end

                // Data is set one cycle before the write wordline rises
                // and held one cycle after it falls.
                WRITING: begin
                    wd <= data[index];
                    if (count != 16'd0 && count != WRITE - 16'd1)
                        wwl[index] <= 1'b1;
                    if (count == WRITE - 16'd1) begin
                        count <= 16'd0;
                        index <= index + 4'd1;
                        if (index == 4'd15)
                            state <= SPACING;
                    end else begin
                        count <= count + 16'd1;
                    end
                end

                // gap between the last write and the first read
                SPACING: begin
                    if (count == GAP - 16'd1) begin
                        count <= 16'd0;
                        state <= macs ? MACS : READING;
                    end else begin
                        count <= count + 16'd1;
                    end
                end

                // One idle cycle opens each read, so that two read
                // wordlines never overlap on their edges.
                READING: begin
                    if (count != 16'd0)
                        rwl[index] <= 1'b1;
                    if (count == READ) begin
                        count <= 16'd0;
                        index <= index + 4'd1;
                        if (index == 4'd15) begin
                            if (pass == LAST_PASS) begin
                                state <= FINISH;
                            end else begin
                                pass  <= pass + 5'd1;
                                data  <= word(pass + 5'd1);
                                state <= WRITING;
                            end
                        end
                    end else begin
                        count <= count + 16'd1;
                    end
                end

                // MAC vectors
                MACS: begin
                    rwl <= vector;
                end

                FINISH: begin
                    done <= 1'b1;
                end

                default: begin
                    state <= WAIT;
                end
            endcase
        end
    end

endmodule
