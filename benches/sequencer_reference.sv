// ============================================================================
// sequencer_reference.sv : behavioural sequencer model for the bench
// ============================================================================

`timescale 1ns / 1ps

module sequencer_reference (
    input  logic CLK,
    input  logic RST_N,
    input  logic CEN,
    input  logic WEN,
    input  logic RANGE,
    output bit   READ,
    output bit   WRITE,
    output bit   LOW,
    output bit   BOOST
);

    // Range in effect: the pin itself while in reset and until the first
    // rising edge after it, then the pin as it was at the latest edge.
    bit clocked_since_reset;
    bit range_at_edge;
    bit running;
    bit selected;

    always @(posedge CLK)
        if (RST_N === 1'b1) begin
            clocked_since_reset = 1'b1;
            range_at_edge       = (RANGE === 1'b1);
        end

    always @(RST_N)
        if (RST_N !== 1'b1)
            clocked_since_reset = 1'b0;

    // ------------------------------------------------------------------------
    // Expected outputs
    // ------------------------------------------------------------------------

    always @* begin
        running  = (RST_N === 1'b1);
        selected = running && (CEN === 1'b0);
        READ     = selected && (WEN === 1'b1);
        WRITE    = selected && (WEN === 1'b0);
        LOW      = clocked_since_reset ? range_at_edge : (RANGE === 1'b1);
        BOOST    = READ && LOW;
    end

endmodule
