model sense node: amplifier nodes under the predicted bitline
* ============================================================================
* sense_node.sp : sense-node split of one column at SE
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/hier/column.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vrail  rail_src  0  @RAIL@
Rrail  rail_src  vdda  20
Vsup   vsup  0  @SUPPLY@
Rsup   vsup  vdd  1

* ----------------------------------------------------------------------------
* Predicted bitline, and SE and SEB of the replica run
* ----------------------------------------------------------------------------
* BL follows the integrated discharge. The latch kickback barely moves a
* bitline of some 30 fF, so BL is forced rather than left to a cell.
Vbl   bl   0  PWL(0 @SUPPLY@ 1n @SUPPLY@)
Vblb  blb  0  @SUPPLY@
Vse   se   0  PWL(0 0 1n 0)
Vseb  seb  0  PWL(0 @SUPPLY@ 1n @SUPPLY@)
Vpch  pchg_n 0 @SUPPLY@
Vidle idle 0  @SUPPLY@

Xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 q bl blb pchg_n 0 idle 0 se seb vdda vdd 0 column
Cq   q    0   10f

.control
@CONTROL@
.endc

.end
