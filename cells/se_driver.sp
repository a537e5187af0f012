* ============================================================================
* se_driver.sp : replica bitline to sense enable
* ============================================================================
* SEB follows SE through one more stage, so the output latches open only
* after the sense amplifiers have started to resolve.

.subckt se_driver RBL READ_L SE SEB VDD VSS

* RBL detector
XDP det RBL VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ strong pull-up raises the trip point, fires early on RBL
XDN det RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, small load on RBL

* read gate
XGP1 seb_i det    VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ parallel pull-ups
XGP2 seb_i READ_L VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same
XGN1 seb_i det    g1  VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ series pair, fast fall into the SE driver
XGN2 g1    READ_L VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ same

* SE driver, 90 fF
XEP SE seb_i VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ 90 fF of tails, isolation gates and wire in 0.4 ns, no wider since SE and seb_i swing every read
XEN SE seb_i VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58       $ fall is not timed

* SEB driver, 32 latch gates
XBP SEB SE VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ rise is not timed, so kept light on SE
XBN SEB SE VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ 90 fF fall opens the output latches

.ends se_driver
