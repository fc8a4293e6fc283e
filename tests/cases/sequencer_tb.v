// ----------------------------------------------------------------------
// sequencer_tb.v
// Stand-alone testbench of the wordline sequencer
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    // ------------------------------------------------------------------
    // Parameters and constants
    // ------------------------------------------------------------------

    parameter STARTUP = 6;
    parameter WRITE   = 5;
    parameter GAP     = 3;
    parameter READ    = 2;

    localparam PERIOD = 10;
    localparam PASSES = 20;
    localparam CELLS  = 16;
    localparam AFTER  = 40;
    localparam NEVER  = -1000000;

    // phases of the reference model
    localparam STARTING = 0,
               WRITING  = 1,
               SPACING  = 2,
               READING  = 3,
               FINISHED = 4,
               VECTORS  = 5,
               RESET    = 6;

    // planted faults
    localparam NONE             = 0,
               TWO_WRITE        = 1,
               TWO_READ         = 2,
               WRITE_READ       = 3,
               READ_AFTER_WRITE = 4;

    // ------------------------------------------------------------------
    // Device
    // ------------------------------------------------------------------

    reg         clk;
    reg         rst_n;
    reg         mac;
    reg  [15:0] weights;
    reg  [15:0] vector;
    wire [15:0] wwl;
    wire [15:0] rwl;
    wire        wd;
    wire        done;

`ifdef DEFAULTS
    sequencer dut (
`else
    sequencer #(
        .STARTUP (STARTUP),
        .WRITE   (WRITE),
        .GAP     (GAP),
        .READ    (READ)
    ) dut (
`endif
        .clk     (clk),
        .rst_n   (rst_n),
        .mac     (mac),
        .weights (weights),
        .vector  (vector),
        .wwl     (wwl),
        .rwl     (rwl),
        .wd      (wd),
        .done    (done)
    );

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------
    // Testbench state
    // ------------------------------------------------------------------

    // timing, in rising edges
    integer startup_edges;
    integer write_edges;
    integer gap_edges;
    integer read_edges;
    integer write_span;
    integer pass_length;
    integer done_edge;
    integer vector_edge;

    // case and counts
    reg [8*24:1] case_name;
    reg [8*24:1] plant_name;
    integer      planted;
    integer      planted_edge;
    reg  [15:0]  planted_value;
    reg          forced;
    integer      limit;
    integer      seed;
    integer      cycles;
    integer      edge_number;
    integer      compared;
    integer      compared_reset;
    integer      compared_done;
    integer      compared_vectors;
    integer      mismatches;
    integer      violations;
    integer      errors;
    reg          need_done;
    reg          need_vectors;
    reg          finished;

    // inputs
    reg          mac_intended;
    reg  [15:0]  weights_intended;
    reg          vector_held;
    reg  [15:0]  vector_value;
    reg  [15:0]  held [0:5];
    integer      k;

    // samples taken on the edges
    reg          mac_mode;
    reg  [15:0]  weights_sampled;
    reg  [15:0]  vector_sampled;
    integer      last_write;

    // expected outputs and where the model stands
    reg  [15:0]  expected_wwl;
    reg  [15:0]  expected_rwl;
    reg          expected_wd;
    reg          expected_done;
    integer      phase;
    integer      pass;
    integer      row;
    integer      count;
    reg [8*64:1] place;

    // ------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------

    // bit of cell k in pattern pass p
    function stored;
        input integer p;
        input integer k;
        begin
            case (p)
                0:       stored = 1'b0;
                1:       stored = 1'b1;
                2:       stored = (k % 2 == 1);
                3:       stored = (k % 2 == 0);
                default: stored = (k == p - 4);
            endcase
        end
    endfunction

    // edge after which a pattern pass reaches a write or read count
    function integer write_at;
        input integer p;
        input integer k;
        input integer c;
        begin
            write_at = startup_edges + 1 + p * pass_length + k * write_edges + c;
        end
    endfunction

    function integer read_at;
        input integer p;
        input integer k;
        input integer c;
        begin
            read_at = startup_edges + 1 + p * pass_length + write_span + gap_edges
                    + k * (read_edges + 1) + c;
        end
    endfunction

    function integer ones;
        input [15:0] bits;
        integer i;
        begin
            ones = 0;
            for (i = 0; i < 16; i = i + 1)
                if (bits[i] === 1'b1)
                    ones = ones + 1;
        end
    endfunction

    // Outputs after rising edge number e counted from the rise of rst_n
    task model;
        input integer e;
        integer offset;
        begin
            expected_wwl  = 16'd0;
            expected_rwl  = 16'd0;
            expected_wd   = 1'b0;
            expected_done = 1'b0;
            pass          = 0;
            row           = 0;
            count         = 0;
            offset        = e - startup_edges - 1;

            // phase, pass, row and count
            if (offset < 0) begin
                phase = STARTING;
                count = e - 1;
            end else if (!mac_mode && offset >= PASSES * pass_length) begin
                phase = FINISHED;
                count = offset - PASSES * pass_length;
            end else begin
                if (!mac_mode) begin
                    pass   = offset / pass_length;
                    offset = offset % pass_length;
                end
                if (offset < write_span) begin
                    phase = WRITING;
                    row   = offset / write_edges;
                    count = offset % write_edges;
                end else if (offset < write_span + gap_edges) begin
                    phase = SPACING;
                    count = offset - write_span;
                end else if (mac_mode) begin
                    phase = VECTORS;
                    count = offset - write_span - gap_edges;
                end else begin
                    phase = READING;
                    row   = (offset - write_span - gap_edges) / (read_edges + 1);
                    count = (offset - write_span - gap_edges) % (read_edges + 1);
                end
            end

            // outputs
            case (phase)
                WRITING: begin
                    expected_wd = mac_mode ? weights_sampled[row] : stored(pass, row);
                    if (count >= 1 && count <= write_edges - 2)
                        expected_wwl[row] = 1'b1;
                end
                READING: begin
                    if (count >= 1)
                        expected_rwl[row] = 1'b1;
                end
                VECTORS:  expected_rwl  = vector_sampled;
                FINISHED: expected_done = 1'b1;
                default:  ;
            endcase

            // place, for the report
            case (phase)
                STARTING: $sformat(place, "start-up wait, count %0d", count);
                WRITING:  if (mac_mode)
                              $sformat(place, "MAC write of cell %0d, count %0d", row, count);
                          else
                              $sformat(place, "pass %0d, write of cell %0d, count %0d", pass, row, count);
                SPACING:  if (mac_mode)
                              $sformat(place, "MAC gap, count %0d", count);
                          else
                              $sformat(place, "pass %0d, gap, count %0d", pass, count);
                READING:  $sformat(place, "pass %0d, read of cell %0d, count %0d", pass, row, count);
                FINISHED: $sformat(place, "done, count %0d", count);
                VECTORS:  $sformat(place, "MAC vectors, count %0d", count);
                default:  $sformat(place, "unknown");
            endcase
        end
    endtask

    // ------------------------------------------------------------------
    // Comparison and rule monitor
    // ------------------------------------------------------------------

    task mismatch;
        input [8*8:1] name;
        input [15:0]  seen;
        input [15:0]  expected;
        begin
            mismatches = mismatches + 1;
            $display("cycle %0d, edge %0d: %0s %h, expected %h (%0s)",
                     cycles, edge_number, name, seen, expected, place);
        end
    endtask

    task violation;
        input integer rule;
        begin
            violations = violations + 1;
            $write("cycle %0d, edge %0d: rule %0d, ", cycles, edge_number, rule);
            case (rule)
                1: $display("wwl %h holds more than one high bit", wwl);
                2: $display("rwl %h holds more than one high bit", rwl);
                3: $display("wwl %h and rwl %h high together", wwl, rwl);
                4: $display("rwl %h high, last wwl high at cycle %0d", rwl, last_write);
            endcase
        end
    endtask

    task compare;
        begin
            if (rst_n !== 1'b1) begin
                expected_wwl   = 16'd0;
                expected_rwl   = 16'd0;
                expected_wd    = 1'b0;
                expected_done  = 1'b0;
                phase          = RESET;
                compared_reset = compared_reset + 1;
                $sformat(place, "reset");
            end else begin
                model(edge_number);
                compared = compared + 1;
                if (phase == FINISHED)
                    compared_done = compared_done + 1;
                if (phase == VECTORS)
                    compared_vectors = compared_vectors + 1;
            end

            if (wwl !== expected_wwl)
                mismatch("wwl", wwl, expected_wwl);
            if (rwl !== expected_rwl)
                mismatch("rwl", rwl, expected_rwl);
            if (wd !== expected_wd)
                mismatch("wd", {15'd0, wd}, {15'd0, expected_wd});
            if (done !== expected_done)
                mismatch("done", {15'd0, done}, {15'd0, expected_done});
        end
    endtask

    // The rules are judged on the outputs alone, apart from the model.
    task monitor;
        begin
            if (ones(wwl) > 1)
                violation(1);
            if (!mac_mode && ones(rwl) > 1)
                violation(2);
            if (ones(wwl) > 0 && ones(rwl) > 0)
                violation(3);
            if (!mac_mode && ones(rwl) > 0 && cycles - last_write <= gap_edges)
                violation(4);
            if (ones(wwl) > 0)
                last_write = cycles;
        end
    endtask

    // ------------------------------------------------------------------
    // Planted faults
    // ------------------------------------------------------------------

    // Each fault holds for one edge and is applied on the DUT's outputs
    // only; the DUT writes them again on the next rising edge.
    task plant;
        begin
            if (planted != NONE && rst_n === 1'b1 && edge_number == planted_edge) begin
                if (planted == TWO_WRITE)
                    force dut.wwl = planted_value;
                else
                    force dut.rwl = planted_value;
                forced = 1'b1;
            end
        end
    endtask

    task unplant;
        begin
            if (forced) begin
                if (planted == TWO_WRITE)
                    release dut.wwl;
                else
                    release dut.rwl;
                forced = 1'b0;
            end
        end
    endtask

    // ------------------------------------------------------------------
    // Edges
    // ------------------------------------------------------------------

    always @(posedge clk) begin
        cycles = cycles + 1;
        if (cycles > limit) begin
            errors = errors + 1;
            $display("time-out: %0d cycles without the end of the case", limit);
            summary;
        end

        if (rst_n === 1'b1) begin
            edge_number    = edge_number + 1;
            vector_sampled = vector;
            if (edge_number == startup_edges) begin
                mac_mode        = mac;
                weights_sampled = weights;
            end
        end

        #0.5 plant;
        #0.5 if (!finished) begin
            compare;
            monitor;
        end
        #0.5 unplant;
    end

    // Outputs must clear as soon as rst_n falls, before any clock edge.
    always @(negedge rst_n) begin
        edge_number     = 0;
        mac_mode        = 1'b0;
        weights_sampled = 16'd0;
        vector_sampled  = 16'd0;
        last_write      = NEVER;
        #0.5 if (!finished && rst_n !== 1'b1)
            compare;
    end

    // Inputs change on the falling edges. Mac and weights are random
    // except in reset and just before edge STARTUP, so that only the
    // sample taken on that edge can give the intended mode.
    always @(negedge clk) begin
        if (rst_n !== 1'b1 || edge_number + 1 == startup_edges) begin
            mac     = mac_intended;
            weights = weights_intended;
        end else begin
            mac     = $random(seed);
            weights = $random(seed);
        end
        vector = vector_held ? vector_value : $random(seed);
    end

    // ------------------------------------------------------------------
    // Stimulus steps
    // ------------------------------------------------------------------

    // Reset for two rising edges, then release between edges
    task start;
        input        mode;
        input [15:0] word;
        begin
            mac_intended     = mode;
            weights_intended = word;
            if (rst_n !== 1'b0)
                rst_n = 1'b0;
            repeat (2) @(posedge clk);
            @(negedge clk);
            #2 rst_n = 1'b1;
        end
    endtask

    task wait_for;
        input integer e;
        begin
            while (edge_number < e)
                @(negedge clk);
        end
    endtask

    // Reset asserted between edge e and the next one
    task reset_after;
        input integer e;
        begin
            wait_for(e);
            #2 rst_n = 1'b0;
        end
    endtask

    task run_to_done;
        begin
            wait_for(done_edge);
            while (done !== 1'b1)
                @(negedge clk);
            wait_for(done_edge + AFTER);
        end
    endtask

    task summary;
        integer failures;
        begin
            if (!finished) begin
                finished = 1'b1;
                if (compared == 0) begin
                    errors = errors + 1;
                    $display("no comparison: the reference model was never compared");
                end
                if (need_done && compared_done == 0) begin
                    errors = errors + 1;
                    $display("no comparison: done was never compared");
                end
                if (need_vectors && compared_vectors == 0) begin
                    errors = errors + 1;
                    $display("no comparison: MAC vectors were never compared");
                end
                $display("compared: %0d edges, %0d in reset, %0d with done, %0d with MAC vectors",
                         compared, compared_reset, compared_done, compared_vectors);
                failures = mismatches + violations + errors;
                if (failures == 0)
                    $display("sequencer: PASS");
                else
                    $display("sequencer: FAIL %0d", failures);
                $finish(0);
            end
        end
    endtask

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------

    initial begin

        // counts and settings
        cycles           = 0;
        edge_number      = 0;
        compared         = 0;
        compared_reset   = 0;
        compared_done    = 0;
        compared_vectors = 0;
        mismatches       = 0;
        violations       = 0;
        errors           = 0;
        need_done        = 1'b0;
        need_vectors     = 1'b0;
        finished         = 1'b0;
        forced           = 1'b0;
        planted          = NONE;
        planted_edge     = NEVER;
        planted_value    = 16'd0;
        mac_mode         = 1'b0;
        weights_sampled  = 16'd0;
        vector_sampled   = 16'd0;
        last_write       = NEVER;
        mac_intended     = 1'b0;
        weights_intended = 16'd0;
        vector_held      = 1'b0;
        vector_value     = 16'd0;
        mac              = 1'b0;
        weights          = 16'd0;
        vector           = 16'd0;
        seed             = 20261226;
        limit            = 0;
        case_name        = "";
        plant_name       = "";
        if (!$value$plusargs("case=%s", case_name))
            case_name = "";
        if (!$value$plusargs("plant=%s", plant_name))
            plant_name = "";

        // timing of the DUT as built
        startup_edges = dut.STARTUP;
        write_edges   = dut.WRITE;
        gap_edges     = dut.GAP;
        read_edges    = dut.READ;
        write_span    = CELLS * write_edges;
        pass_length   = write_span + gap_edges + CELLS * (read_edges + 1);
        done_edge     = startup_edges + 1 + PASSES * pass_length;
        vector_edge   = startup_edges + 1 + write_span + gap_edges;

        // The longest case, the resets, runs about two pattern runs.
        if (!$value$plusargs("limit=%d", limit))
            limit = 3 * (done_edge + AFTER);
        $display("case %0s%0s%0s, STARTUP %0d, WRITE %0d, GAP %0d, READ %0d, pass of %0d edges",
                 case_name, plant_name == "" ? "" : " with ", plant_name,
                 startup_edges, write_edges, gap_edges, read_edges, pass_length);

        // planted fault
        if (plant_name == "two_write") begin
            planted       = TWO_WRITE;
            planted_edge  = write_at(1, 3, 1);
            planted_value = 16'h0018;
        end else if (plant_name == "two_read") begin
            planted       = TWO_READ;
            planted_edge  = read_at(2, 4, 1);
            planted_value = 16'h0030;
        end else if (plant_name == "write_read") begin
            planted       = WRITE_READ;
            planted_edge  = write_at(1, 0, 1);
            planted_value = 16'h0001;
        end else if (plant_name == "read_after_write") begin
            planted       = READ_AFTER_WRITE;
            planted_edge  = write_at(1, 5, write_edges - 1);
            planted_value = 16'h0020;
        end else if (plant_name != "") begin
            errors = errors + 1;
            $display("error: unknown planted fault '%0s'", plant_name);
        end

        #1 rst_n = 1'b0;

        // full pattern run
        if (case_name == "pattern") begin
            need_done = 1'b1;
            start(1'b0, 16'hffff);
            run_to_done;

        // resets during a write and a read, then after done
        end else if (case_name == "reset") begin
            need_done = 1'b1;
            start(1'b0, 16'h0000);
            reset_after(write_at(2, 6, 2));
            start(1'b0, 16'h0000);
            reset_after(read_at(9, 11, 1));
            start(1'b1, 16'h0000);
            reset_after(startup_edges - 1);
            start(1'b0, 16'hffff);
            run_to_done;
            reset_after(done_edge + AFTER);
            start(1'b0, 16'h0000);
            wait_for(startup_edges + 1 + pass_length);

        // MAC mode: held vectors, then a new vector every cycle
        end else if (case_name == "mac") begin
            need_vectors = 1'b1;
            held[0] = 16'h0000;
            held[1] = 16'hffff;
            held[2] = 16'h0001;
            held[3] = 16'h8000;
            held[4] = 16'h1234;
            held[5] = 16'hedcb;
            start(1'b1, 16'hc3a5);
            wait_for(vector_edge - 1);
            vector_held = 1'b1;
            for (k = 0; k < 6; k = k + 1) begin
                vector_value = held[k];
                repeat (4) @(negedge clk);
            end
            vector_held = 1'b0;
            wait_for(vector_edge + 24 + 200);

            reset_after(vector_edge + 240);
            start(1'b1, 16'h8001);
            reset_after(write_at(0, 9, 2));
            start(1'b1, 16'h7ffe);
            wait_for(vector_edge + 100);

            reset_after(vector_edge + 100);
            start(1'b0, 16'hffff);
            wait_for(startup_edges + 1 + pass_length + 10);

        end else begin
            errors = errors + 1;
            $display("error: unknown case '%0s'", case_name);
        end

        summary;
    end

endmodule
