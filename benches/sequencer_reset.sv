// ============================================================================
// sequencer_reset.sv : unknown sequencer outputs after reset
// ============================================================================

`timescale 1ns / 1ps

// ============================================================================
// One reset from power-up
// ============================================================================
// Every input starts unknown. RST_N falls first, and CEN, WEN and RANGE stay
// unknown well into the reset, as they would behind an uninitialised driver.
// The outputs are sampled from 1 ns after the inputs are driven until the
// accesses after the release are done.

module reset_case #(
    parameter bit CLOCK_STOPPED = 1'b0,
    parameter bit RANGE_VALUE   = 1'b0
) (
    output int unknown,
    output int samples,
    output bit done
);

    localparam real PERIOD = 10.0;
    localparam real HOLD   = 0.3;

    logic CLK   = 1'bx;
    logic RST_N = 1'bx;
    logic CEN   = 1'bx;
    logic WEN   = 1'bx;
    logic RANGE = 1'bx;
    wire  READ, WRITE, LOW, BOOST;
    bit   watching;
    bit   clock_on = !CLOCK_STOPPED;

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

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    initial begin
        #3.0 CLK = 1'b0;
        forever begin
            wait (clock_on);
            #(PERIOD / 2) CLK = 1'b1;
            #(PERIOD / 2) CLK = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Output sampling
    // ------------------------------------------------------------------------

    always #0.5
        if (watching) begin
            samples++;
            if ($isunknown(READ))  unknown++;
            if ($isunknown(WRITE)) unknown++;
            if ($isunknown(LOW))   unknown++;
            if ($isunknown(BOOST)) unknown++;
        end

    // ------------------------------------------------------------------------
    // Reset and first accesses
    // ------------------------------------------------------------------------

    task automatic next_inputs(input logic cen, input logic wen, input logic range);
        @(posedge CLK);
        #(HOLD);
        CEN   = cen;
        WEN   = wen;
        RANGE = range;
    endtask

    initial begin
        #2.0 RST_N = 1'b0;

        #38.0;
        CEN   = 1'b1;
        WEN   = 1'b1;
        RANGE = RANGE_VALUE;
        #1.0 watching = 1'b1;

        #22.3 RST_N = 1'b1;
        #20.0 clock_on = 1'b1;

        next_inputs(1'b0, 1'b1, RANGE_VALUE);
        next_inputs(1'b0, 1'b0, RANGE_VALUE);
        next_inputs(1'b1, 1'b1, RANGE_VALUE);
        next_inputs(1'b1, 1'b1, !RANGE_VALUE);
        next_inputs(1'b0, 1'b1, !RANGE_VALUE);
        next_inputs(1'b0, 1'b0, !RANGE_VALUE);
        next_inputs(1'b1, 1'b1, !RANGE_VALUE);
        repeat (2) @(posedge CLK);

        watching = 1'b0;
        done     = 1'b1;
    end

endmodule

// ============================================================================
// Top level
// ============================================================================

module sequencer_reset;

    int unknown [4];
    int samples [4];
    bit [3:0] done;
    int total;

    reset_case #(.CLOCK_STOPPED(1'b0), .RANGE_VALUE(1'b0))
        running_normal (.unknown(unknown[0]), .samples(samples[0]), .done(done[0]));
    reset_case #(.CLOCK_STOPPED(1'b0), .RANGE_VALUE(1'b1))
        running_low    (.unknown(unknown[1]), .samples(samples[1]), .done(done[1]));
    reset_case #(.CLOCK_STOPPED(1'b1), .RANGE_VALUE(1'b0))
        stopped_normal (.unknown(unknown[2]), .samples(samples[2]), .done(done[2]));
    reset_case #(.CLOCK_STOPPED(1'b1), .RANGE_VALUE(1'b1))
        stopped_low    (.unknown(unknown[3]), .samples(samples[3]), .done(done[3]));

    initial begin
        wait (&done);

        total = 0;
        foreach (unknown[i]) begin
            $display("case %0d: %0d unknown of %0d samples of 4 outputs",
                     i, unknown[i], samples[i]);
            if (samples[i] == 0) begin
                $display("FAIL case %0d was never sampled", i);
                total++;
            end
            total += unknown[i];
        end
        $display("unknown_outputs = %0d", total);
        $finish(0);
    end

endmodule
