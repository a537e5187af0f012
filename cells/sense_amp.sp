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
XPIL  BL   SE  SAP  VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.15  as=0.15  pd=1.60 ps=1.60   $ narrow for a light SE and a small sense-node junction, 0.5 for the bitline recovery after a write
XPIR  BLB  SE  SAN  VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.15  as=0.15  pd=1.60 ps=1.60   $ same

* input pair, outer fingers gated by SAN and inner fingers by SAP
XNL1  SAP  SAN tail VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3  ad=0.42   as=0.275  pd=2.84 ps=1.55   $ 1.0 wide holds mismatch down at 0.3 long, 11 mV offset sigma with 40% less gate on the sense node
XNL2  SAP  SAN tail VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3  ad=0.42   as=0.275  pd=2.84 ps=1.55   $ same
XNR1  SAN  SAP tail VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3  ad=0.42   as=0.275  pd=2.84 ps=1.55   $ same
XNR2  SAN  SAP tail VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3  ad=0.42   as=0.275  pd=2.84 ps=1.55   $ same

* regeneration to VDD, same finger order
XPL1  SAP  SAN VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.3  ad=0.21   as=0.1375 pd=1.84 ps=1.05   $ long to match, off at the start since both nodes are high
XPL2  SAP  SAN VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.3  ad=0.21   as=0.1375 pd=1.84 ps=1.05   $ same
XPR1  SAN  SAP VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.3  ad=0.21   as=0.1375 pd=1.84 ps=1.05   $ same
XPR2  SAN  SAP VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.3  ad=0.21   as=0.1375 pd=1.84 ps=1.05   $ same

* tail
XNT1  tail SE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.208 as=0.147 pd=1.83 ps=1.12   $ minimum width lightens SE, resolves in under 0.2 ns at 1.40 V
XNT2  tail SE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.208 as=0.147 pd=1.83 ps=1.12   $ same

.ends sense_amp
