* ============================================================================
* sense_amp.sp : cross-coupled latch with PMOS isolation
* ============================================================================
* SAP follows BL and SAN follows BLB while SE is low. SE high isolates the
* bitlines and fires the latch, so one node falls to VSS. The pair and the
* pull-ups are split in two fingers each and drawn ABBA about the column
* centre, so every finger below is a drawn device. Every finger has its
* drain at the end of a diffusion island, which keeps the SAP and SAN
* junctions equal.

.subckt sense_amp BL BLB SE SAP SAN VDD VSS

* isolation
XPIL  BL   SE  SAP  VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.30   as=0.30   pd=2.60 ps=2.60   $ passes the precharged level in full, small load on SE
XPIR  BLB  SE  SAN  VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.30   as=0.30   pd=2.60 ps=2.60   $ same

* input pair, outer fingers gated by SAN and inner fingers by SAP
XNL1  SAP  SAN tail VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5  ad=0.32   as=0.175  pd=2.64 ps=1.35   $ 2 x 1.0/0.5 is 5 mV threshold sigma, which sets the offset
XNL2  SAP  SAN tail VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5  ad=0.32   as=0.175  pd=2.64 ps=1.35   $ same
XNR1  SAN  SAP tail VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5  ad=0.32   as=0.175  pd=2.64 ps=1.35   $ same
XNR2  SAN  SAP tail VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5  ad=0.32   as=0.175  pd=2.64 ps=1.35   $ same

* regeneration to VDD, same finger order
XPL1  SAP  SAN VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.3  ad=0.21   as=0.1375 pd=1.84 ps=1.05   $ long to match, off at the start since both nodes are high
XPL2  SAP  SAN VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.3  ad=0.21   as=0.1375 pd=1.84 ps=1.05   $ same
XPR1  SAN  SAP VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.3  ad=0.21   as=0.1375 pd=1.84 ps=1.05   $ same
XPR2  SAN  SAP VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.3  ad=0.21   as=0.1375 pd=1.84 ps=1.05   $ same

* tail
XNT1  tail SE  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.495  as=0.35   pd=2.99 ps=1.70   $ 2 x 1.0 as wide as the pair, resolves 0.3 ns at ss
XNT2  tail SE  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.495  as=0.35   pd=2.99 ps=1.70   $ same

.ends sense_amp
