* ============================================================================
* precharge.sp : bitline precharge and equalise
* ============================================================================

.subckt precharge BL BLB PCHG_N VDD

XPBL  BL  PCHG_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 ad=1.05  as=1.3125 pd=7.60 ps=4.25   $ column bitline from VSS to within 10 mV in 1 ns at ss, cap high
XPBLB BLB PCHG_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 ad=1.05  as=1.3125 pd=7.60 ps=4.25   $ same
XPEQ  BL  PCHG_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.336 as=0.336  pd=2.48 ps=2.48   $ equalise, smaller than the loads

.ends precharge
