model bitline load: data column discharged by a known current
* ============================================================================
* bitline_load.sp : bitline capacitance of one data column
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

* ----------------------------------------------------------------------------
* Column as in the macro
* ----------------------------------------------------------------------------
* Every wordline is low, the write latch is closed with WDRV low, and SE is
* low, so the sense amplifier hangs on the bitlines through its isolation.
* BLB stays at the supply as it does in a read of a 0.
Xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 q bl blb pchg_n 0 idle 0 0 seb vdda vdd 0 column
Cq   q    0   10f

* known current, switched on after the precharge has let go
Isink bl 0 PWL(0 0 @T_SINK@ 0 @T_SINK_ON@ @SINK@)

.control
@CONTROL@
.endc

.end
