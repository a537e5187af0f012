model cell spread: read current of many cells over mismatch
* ============================================================================
* cell_spread.sp : read current at the precharge level, one draw a cell
* ============================================================================

.include @HEADER@
.param MC_MM_SWITCH=1
.include @NETLIST@

Vrail  rail  0  @RAIL@
Vwl    wl    0  @SUPPLY@
Vblb   blb   0  @SUPPLY@
Vdummy dummy 0  0
Rdummy dummy 0  1k

* ----------------------------------------------------------------------------
* Cells holding 0 on BL
* ----------------------------------------------------------------------------
@CELLS@

.control
@CONTROL@
.endc

.end
