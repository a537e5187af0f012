// ============================================================================
// sequencer_cosim.sv : sequencer packed into d_cosim vectors
// ============================================================================

`timescale 1ns / 1ps

// The ivlng shim puts the first net of each d_cosim list on the most
// significant bit, so the SPICE lists run from RANGE and from BOOST.
module sequencer_cosim (
    input  wire [4:0] din,
    output wire [3:0] dout
);

    sequencer core (
        .CLK   (din[0]),
        .CEN   (din[1]),
        .WEN   (din[2]),
        .RST_N (din[3]),
        .RANGE (din[4]),
        .READ  (dout[0]),
        .WRITE (dout[1]),
        .LOW   (dout[2]),
        .BOOST (dout[3])
    );

endmodule
