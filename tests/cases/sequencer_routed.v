// Hand-written routed sequencer in the form of the flow's final netlist
module sequencer (BOOST,
    CEN,
    CLK,
    LOW,
    RANGE,
    READ,
    RST_N,
    WEN,
    WRITE);
 output BOOST;
 input CEN;
 input CLK;
 output LOW;
 input RANGE;
 output READ;
 input RST_N;
 input WEN;
 output WRITE;

 wire net1;
 wire net2;
 wire net3;
 wire tie;
 wire held;
 wire clknet_0_CLK;

 /* clock tree and port buffers */
 sky130_fd_sc_hd__clkbuf_2 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clknet_0_CLK));
 sky130_fd_sc_hd__buf_2 input1 (.A(CEN),
    .X(net1));
 sky130_fd_sc_hd__nor2b_1 _2_ (.A(net1),
    .B_N(WEN),
    .Y(net2));
 sky130_fd_sc_hd__dfrtp_1 \held$_DFF_PN0_  (.D(tie),
    .Q(held),
    .RESET_B(RST_N),
    .CLK(clknet_0_CLK));
 sky130_fd_sc_hd__conb_1 \held$_DFF_PN0__1  (.HI(tie));
 sky130_fd_sc_hd__mux2_1 _3_ (.A0(RANGE),
    .A1(held),
    .S(net2),
    .X(net3));
 sky130_fd_sc_hd__buf_2 output2 (.A(net2),
    .X(READ));
 sky130_fd_sc_hd__inv_1 _4_ (.A(net2),
    .Y(WRITE));
 sky130_fd_sc_hd__buf_2 output3 (.A(net3),
    .X(LOW));
 sky130_fd_sc_hd__and2_1 _5_ (.A(net3),
    .B(net2),
    .X(BOOST));
endmodule
