* ============================================================================
* sequencer_instance.inc : routed sequencer on kit cells, with its loads
* ============================================================================
* The co-simulated sequencer in the macro draws nothing from VDD, so this copy
* of the routed netlist runs beside it, on the same pins and the macro's own
* VDD node, to put the sequencer's current in ivdd. Its outputs drive loads
* only; the macro still takes READ, WRITE, LOW and BOOST from the co-simulation.
* The 0 V source is the sequencer's branch in the energy split.

Vbranch_sequencer vdd vdd_sequencer 0
Xseq_cells clk rst_n cen wen range seq_read seq_write seq_low seq_boost
+ vdd_sequencer 0 sequencer_cells

* ----------------------------------------------------------------------------
* Output loads, copies of the mode latches in the control block
* ----------------------------------------------------------------------------
* Each output goes into a transmission-gate latch of the control block. The
* copies below have the same devices, with the input gate held open and the
* feedback gate held off. The real latch opens after the output has settled,
* so its node takes the same charge from the output, only later in the cycle,
* and the copies need not load the macro's OPEN and OPEN_N. The copies run
* from a supply of their own, so that the latches' own switching, already in
* the control block's current, is not counted twice.

Vlatch_copy vlatch_copy 0 {vdd}

* read
XRTN rm vlatch_copy seq_read 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRTP rm 0 seq_read vlatch_copy sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAN read_n rm 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAP read_n rm vlatch_copy vlatch_copy sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRBN read_l read_n 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBP read_l read_n vlatch_copy vlatch_copy sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRFN rm 0 read_l 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRFP rm vlatch_copy read_l vlatch_copy sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* write
XWTN wm vlatch_copy seq_write 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWTP wm 0 seq_write vlatch_copy sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWAN write_n wm 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWAP write_n wm vlatch_copy vlatch_copy sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWBN write_l write_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWBP write_l write_n vlatch_copy vlatch_copy sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWFN wm 0 write_l 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWFP wm vlatch_copy write_l vlatch_copy sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* low range
XLTN lm vlatch_copy seq_low 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLTP lm 0 seq_low vlatch_copy sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLAN low_n lm 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLAP low_n lm vlatch_copy vlatch_copy sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLBN low_l low_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLBP low_l low_n vlatch_copy vlatch_copy sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLFN lm 0 low_l 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLFP lm vlatch_copy low_l vlatch_copy sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* boost enable
XBTN bm vlatch_copy seq_boost 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBTP bm 0 seq_boost vlatch_copy sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBAN boost_n bm 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBAP boost_n bm vlatch_copy vlatch_copy sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBBN boost_l boost_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBBP boost_l boost_n vlatch_copy vlatch_copy sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBFN bm 0 boost_l 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBFP bm vlatch_copy boost_l vlatch_copy sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
