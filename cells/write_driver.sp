* ============================================================================
* write_driver.sp : data latch and bitline pull-downs
* ============================================================================
* D = 0 pulls BL low and D = 1 pulls BLB low, while WDRV is high.

.subckt write_driver D BL BLB OPEN OPEN_N WDRV VDD VSS

* data latch, transparent while OPEN
XTN  m  OPEN   D   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, input gate
XTP  m  OPEN_N D   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XI1N db m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum
XI1P db m VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ balanced
XI2N dl db VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
XI2P dl db VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      $ balanced
XFN  m  OPEN_N dl  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback, closed while not OPEN
XFP  m  OPEN   dl  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* pull-downs, stacked with WDRV next to the bitline
XBL1  BL  WDRV bl_s  VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ twice the cell pass gate in series, beats the pull-up at fs
XBL2  bl_s db  VSS   VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same
XBLB1 BLB WDRV blb_s VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same
XBLB2 blb_s dl VSS   VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same

.ends write_driver
