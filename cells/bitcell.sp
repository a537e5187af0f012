* ============================================================================
* bitcell.sp : 6T cell on the boosted array rail
* ============================================================================
* Node q is the value seen on BL: q high reads as 1.

.subckt bitcell BL BLB WL VDDA VSS

* pull-downs
XPDL q  qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ 19 mV sigma, beta 2 over the pass gate
XPDR qb q  VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ same

* pull-ups, n-well on the array rail
XPUL q  qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, weak against the pass gate for writes
XPUR qb q  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same

* pass gates
XPGL BL  WL q  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ 38 mV sigma; 0.42 um would give 65 mV
XPGR BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ same

.ends bitcell
