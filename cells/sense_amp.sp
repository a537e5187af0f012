* ============================================================================
* sense_amp.sp : cross-coupled latch with PMOS isolation
* ============================================================================
* SAP follows BL and SAN follows BLB while SE is low. SE high isolates the
* bitlines and fires the latch, so one node falls to VSS.

.subckt sense_amp BL BLB SE SAP SAN VDD VSS

* isolation
XPIL BL  SE SAP VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ passes the precharged level in full, small load on SE
XPIR BLB SE SAN VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same

* input pair
XNL SAP SAN tail VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 5 mV threshold sigma sets the offset
XNR SAN SAP tail VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same

* regeneration to VDD
XPL SAP SAN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long to match, off at the start since both nodes are high
XPR SAN SAP VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ same

* tail
XNT tail SE VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ as wide as the pair, resolves 0.3 ns at ss

.ends sense_amp
