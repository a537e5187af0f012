// ============================================================================
// sequencer_bench.sv : self-checking sequencer testbench
// ============================================================================

`timescale 1ns / 1ps

module sequencer_bench;

    localparam real PERIOD = 10.0;
    localparam real HOLD   = 0.3;
    localparam real SAMPLE = 0.2;
    localparam int  SEED   = 20261;
    localparam int  RANDOM_CYCLES = 400;

    logic CLK   = 1'b0;
    logic RST_N = 1'b0;
    logic CEN   = 1'b1;
    logic WEN   = 1'b1;
    logic RANGE = 1'b0;
    wire  READ, WRITE, LOW, BOOST;
    bit   expected_read, expected_write, expected_low, expected_boost;

    int checks;
    int failures;
    int cycles;
    int seed = SEED;

    // RANGE at the latest edge out of reset, kept apart from the reference
    // for the access checks
    bit edge_seen;
    bit edge_range;

    sequencer dut (
        .CLK   (CLK),
        .RST_N (RST_N),
        .CEN   (CEN),
        .WEN   (WEN),
        .RANGE (RANGE),
        .READ  (READ),
        .WRITE (WRITE),
        .LOW   (LOW),
        .BOOST (BOOST)
    );

    sequencer_reference reference (
        .CLK   (CLK),
        .RST_N (RST_N),
        .CEN   (CEN),
        .WEN   (WEN),
        .RANGE (RANGE),
        .READ  (expected_read),
        .WRITE (expected_write),
        .LOW   (expected_low),
        .BOOST (expected_boost)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check_one(input string where, input string name,
                             input logic actual, input bit expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            $display("FAIL %0.2f ns %s: %s = %b, expected %b",
                     $realtime, where, name, actual, expected);
        end
    endtask

    task automatic compare(input string where);
        check_one(where, "READ",  READ,  expected_read);
        check_one(where, "WRITE", WRITE, expected_write);
        check_one(where, "LOW",   LOW,   expected_low);
        check_one(where, "BOOST", BOOST, expected_boost);
    endtask

    task automatic expect_outputs(input string where, input bit read,
                                  input bit write, input bit low, input bit boost);
        check_one(where, "READ",  READ,  read);
        check_one(where, "WRITE", WRITE, write);
        check_one(where, "LOW",   LOW,   low);
        check_one(where, "BOOST", BOOST, boost);
    endtask

    // The control block latches the outputs at the coming edge. An access
    // there runs in the range of the edge before, or of the pin if there
    // has been no edge since reset.
    task automatic check_access();
        bit access_range;

        if (RST_N !== 1'b1 || CEN !== 1'b0)
            return;
        access_range = edge_seen ? edge_range : RANGE;
        check_one("access", "LOW",   LOW,   access_range);
        check_one("access", "BOOST", BOOST, WEN && access_range);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    always @(negedge RST_N)
        edge_seen = 1'b0;

    // One clock period, entered SAMPLE before a rising edge with CLK low.
    // The inputs for the next edge change HOLD after this one. If
    // reset_phase is not negative, RST_N is driven to reset_level that long
    // after the edge.
    task automatic cycle(input logic cen, input logic wen, input logic range,
                         input real reset_phase = -1.0,
                         input logic reset_level = 1'b1);
        compare("before edge");
        check_access();
        fork
            begin
                #(SAMPLE);
                CLK = 1'b1;
                cycles++;
                if (RST_N === 1'b1) begin
                    edge_seen  = 1'b1;
                    edge_range = RANGE;
                end
                #0.1 compare("after rise");
                #(HOLD - 0.1);
                CEN   = cen;
                WEN   = wen;
                RANGE = range;
                #1.0 compare("after inputs");
                #(PERIOD / 2 - HOLD - 1.0);
                CLK = 1'b0;
                #0.5 compare("after fall");
                #(PERIOD / 2 - 0.5 - SAMPLE);
            end
            if (reset_phase >= 0.0) begin
                #(SAMPLE + reset_phase);
                RST_N = reset_level;
                #0.05 compare("after RST_N");
            end
        join
    endtask

    task automatic idle(input int count);
        repeat (count) cycle(1'b1, 1'b1, RANGE);
    endtask

    // Clock held at clock_level through a whole reset, with the range
    // changed before and after the release
    task automatic stopped_reset(input logic clock_level);
        CLK = clock_level;
        #3.0 compare("clock stopped");
        RST_N = 1'b0;
        #0.05 expect_outputs("stopped reset", 0, 0, RANGE, 0);
        #5.0;
        CEN = 1'b0;
        WEN = 1'b1;
        #1.0 compare("stopped reset, read");
        RANGE = ~RANGE;
        #0.05 expect_outputs("stopped reset, RANGE", 0, 0, RANGE, 0);
        #5.0;
        WEN = 1'b0;
        #1.0 compare("stopped reset, write");
        CEN = 1'b1;
        #5.0;
        RST_N = 1'b1;
        #0.05 expect_outputs("stopped release", 0, 0, RANGE, 0);
        #5.0;
        RANGE = ~RANGE;
        #0.05 expect_outputs("stopped release, RANGE", 0, 0, RANGE, 0);
        #5.0 compare("stopped release");
        CLK = 1'b0;
        #(PERIOD / 2 - SAMPLE);
    endtask

    // ------------------------------------------------------------------------
    // Directed sequences
    // ------------------------------------------------------------------------

    task automatic accesses(input logic range);
        cycle(1'b1, 1'b1, range);
        cycle(1'b0, 1'b1, range);
        cycle(1'b0, 1'b0, range);
        cycle(1'b0, 1'b1, range);
        expect_outputs("read", 1, 0, range, range);
        cycle(1'b0, 1'b0, range);
        expect_outputs("write", 0, 1, range, 0);
        cycle(1'b1, 1'b0, range);
        expect_outputs("idle", 0, 0, range, 0);
        cycle(1'b1, 1'b1, range);
    endtask

    // A RANGE change with CEN low at its edge: the access at that edge runs
    // in the old range, the next one in the new
    task automatic illegal_change(input logic old_range);
        cycle(1'b1, 1'b1, old_range);
        cycle(1'b1, 1'b1, old_range);
        cycle(1'b0, 1'b1, ~old_range);
        expect_outputs("old-range read", 1, 0, old_range, old_range);
        cycle(1'b0, 1'b1, ~old_range);
        expect_outputs("new-range read", 1, 0, ~old_range, ~old_range);
        cycle(1'b1, 1'b1, ~old_range);
        cycle(1'b0, 1'b0, old_range);
        expect_outputs("old-range write", 0, 1, ~old_range, 0);
        cycle(1'b0, 1'b1, old_range);
        expect_outputs("new-range read", 1, 0, old_range, old_range);
        cycle(1'b1, 1'b1, old_range);
    endtask

    // Reset with the clock running, entered and left at the given phases
    task automatic running_reset(input real assert_phase, input real release_phase,
                                 input logic range);
        cycle(1'b0, 1'b1, RANGE, assert_phase, 1'b0);
        expect_outputs("running reset", 0, 0, RANGE, 0);
        cycle(1'b0, 1'b1, range);
        expect_outputs("running reset, read", 0, 0, range, 0);
        cycle(1'b0, 1'b0, ~range);
        expect_outputs("running reset, write", 0, 0, ~range, 0);
        cycle(1'b0, 1'b1, range, release_phase, 1'b1);
        cycle(1'b0, 1'b1, range);
        expect_outputs("first read", 1, 0, range, range);
        cycle(1'b1, 1'b1, range);
    endtask

    // ------------------------------------------------------------------------
    // Random sequence
    // ------------------------------------------------------------------------

    function automatic int pick(input int count);
        pick = {$random(seed)} % count;
    endfunction

    function automatic logic coin();
        coin = pick(2) == 1;
    endfunction

    task automatic random_cycles(input int count);
        int  kind;
        real phase;

        repeat (count) begin
            kind = pick(100);
            if (kind < 3) begin
                phase = 0.5 + 0.5 * pick(18);
                cycle(coin(), coin(), RANGE, phase, 1'b0);
                repeat (pick(3)) cycle(coin(), coin(), coin());
                phase = 0.5 + 0.5 * pick(18);
                cycle(1'b1, 1'b1, RANGE, phase, 1'b1);
            end else if (kind < 15)
                cycle(1'b1, 1'b1, coin());
            else if (kind < 20)
                cycle(1'b0, coin(), coin());
            else
                cycle(coin(), coin(), RANGE);
        end
    endtask

    // ------------------------------------------------------------------------
    // Test
    // ------------------------------------------------------------------------

    initial begin
        #(PERIOD / 2 - SAMPLE);

        // reset from power-up, clock running
        repeat (3) cycle(1'b1, 1'b1, 1'b0);
        cycle(1'b1, 1'b1, 1'b1);
        cycle(1'b0, 1'b1, 1'b1, 2.5, 1'b1);
        expect_outputs("released", 1, 0, 1, 1);
        idle(2);

        // every access kind in both ranges, legal changes at idle edges
        accesses(1'b1);
        accesses(1'b0);
        accesses(1'b1);

        // changes at access edges
        illegal_change(1'b1);
        illegal_change(1'b0);

        // reset entered and left at several phases
        running_reset(2.0, 0.5, 1'b1);
        running_reset(7.5, 2.5, 1'b0);
        running_reset(0.5, 5.0, 1'b1);
        running_reset(5.0, 7.5, 1'b0);
        running_reset(9.0, 9.5, 1'b1);
        running_reset(4.0, 0.1 + HOLD, 1'b0);

        // reset with the clock stopped low and high
        accesses(RANGE);
        #(SAMPLE);
        stopped_reset(1'b0);
        cycle(1'b0, 1'b1, RANGE);
        expect_outputs("read after stopped reset", 1, 0, RANGE, RANGE);
        accesses(~RANGE);
        #(SAMPLE);
        stopped_reset(1'b1);
        cycle(1'b0, 1'b0, RANGE);
        accesses(RANGE);

        random_cycles(RANDOM_CYCLES);

        if (checks == 0) begin
            $display("FAIL no checks ran");
            failures = 1;
        end
        $display("sequencer bench: %0d checks over %0d cycles", checks, cycles);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
