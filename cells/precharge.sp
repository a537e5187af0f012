* ============================================================================
* precharge.sp : bitline precharge and equalise
* ============================================================================

.subckt precharge BL BLB PCHG_N VDD

XPBL  BL  PCHG_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ 20 fF from VSS to within 10 mV in 1 ns at ss
XPBLB BLB PCHG_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ same
XPEQ  BL  PCHG_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ equalise, smaller than the loads

.ends precharge
