model interval: data wordline to sense enable through the replica
* ============================================================================
* interval.sp : replica timing from the wordline drivers to SE
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/hier/column.sp

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vrail  rail_src  0  @RAIL@
Rrail  rail_src  vdda  20
@SOURCES@

* LOW_N driver, sized as the control block's
XLAN low_n low_latch 0   0   sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLAP low_n low_latch vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Wordline drivers, last two stages of the row decoder
* ----------------------------------------------------------------------------
* RWL and wl0 rise from copies of one decoder row, driven from one node.
XRBP rwl_b row_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRBN rwl_b row_n 0   0   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRDP rwl   rwl_b vdd vdd sky130_fd_pr__pfet_01v8 w=5   l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58
XRDN rwl   rwl_b 0   0   sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XWBP wl_b  row_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XWBN wl_b  row_n 0   0   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XWDP wl0   wl_b  vdd vdd sky130_fd_pr__pfet_01v8 w=5   l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58
XWDN wl0   wl_b  0   0   sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

@WORDLINE_WIRE@

* ----------------------------------------------------------------------------
* Replica path
* ----------------------------------------------------------------------------
Xreplica rbl rwl low_n pchg_n vdda vdd 0 replica_column
Xse      rbl read_l se seb vdd 0 se_driver
@SEB_WIRE@

* ----------------------------------------------------------------------------
* Data column, reading a 0 from the cell on wl0
* ----------------------------------------------------------------------------
Xcol wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 q0 bl blb pchg_n 0 idle 0 se seb vdda vdd 0 column
Cq0 q0 0 10f
.ic v(xcol.xcell0.@LOW_NODE@)=0 v(xcol.xcell0.@HIGH_NODE@)=@RAIL@

* rest of the data row: one cell 15 times as wide, bitlines at the supply
@ROW_CELL@
Xrow vdd vdd wl0 vdda 0 row_cell

* ----------------------------------------------------------------------------
* Sense-enable load of the other fifteen columns
* ----------------------------------------------------------------------------
* Their bitlines sit near the precharge level with a 100 mV split, so every
* sense amplifier resolves the same way when SE fires. Their output latches
* load only SEB, which is not on the timed path, so they are left out.
@SENSE_LOAD@

.options klu
.control
@CONTROL@
.endc

.end
