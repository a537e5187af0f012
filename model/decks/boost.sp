model boost: array rail during a low-range read
* ============================================================================
* boost.sp : boost block on the counted array rail
* ============================================================================

.include @HEADER@
.include @NETLIST@


* ----------------------------------------------------------------------------
* Supply and BOOST_ACT
* ----------------------------------------------------------------------------
* BOOST_ACT is high for the 15 ns clock-high phase of the low range, the
* longest that the control holds it, so the floor of the rail comes after
* the longest droop.
@SOURCES@

Xboost boost_act vdda boost_go header_on vdd 0 boost

* ----------------------------------------------------------------------------
* Control gates on BOOST_GO and HEADER_ON
* ----------------------------------------------------------------------------
XGOP go_load  boost_go  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGON go_load  boost_go  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOP hon_load header_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHON hon_load header_on 0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Array rail load
* ----------------------------------------------------------------------------
* Each row of 16 data cells is one cell of the netlist with every device
* 16 times as wide, on precharged bitlines with the wordline low.
@ROW_CELL@

@ROWS@

Xreplica rbl 0 0 0 vdda vdd 0 replica_column

@RAIL_LOAD@

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
@CONTROL@
.endc

.end
