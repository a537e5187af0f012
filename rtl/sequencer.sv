// ============================================================================
// sequencer.sv : access decode and range register
// ============================================================================

`timescale 1ns / 1ps

module sequencer (
    input  logic CLK,
    input  logic RST_N,
    input  logic CEN,
    input  logic WEN,
    input  logic RANGE,
    output logic READ,
    output logic WRITE,
    output logic LOW,
    output logic BOOST
);

    logic range_q;
    logic loaded;

    // ------------------------------------------------------------------------
    // Access decode
    // ------------------------------------------------------------------------

    assign READ  = RST_N & ~CEN &  WEN;
    assign WRITE = RST_N & ~CEN & ~WEN;

    // ------------------------------------------------------------------------
    // Range register
    // ------------------------------------------------------------------------

    always_ff @(posedge CLK)
        range_q <= RANGE;

    // LOW stays on RANGE until the first edge after reset, so it is never
    // unknown when the clock was stopped for the whole reset.
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N)
            loaded <= 1'b0;
        else
            loaded <= 1'b1;

    assign LOW   = (RST_N & loaded) ? range_q : RANGE;
    assign BOOST = READ & LOW;

endmodule
