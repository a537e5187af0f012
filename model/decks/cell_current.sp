model cell current: read current against bitline level
* ============================================================================
* cell_current.sp : read current of one cell against its bitline
* ============================================================================

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Cell holding 0 on BL
* ----------------------------------------------------------------------------
* BL is forced by the ammeter, since it is the terminal of the I-V curve.
Vrail  rail_src  0     @RAIL@
Rrail  rail_src  rail  1
@SOURCES@
Vbl    bl        0     @SUPPLY@

Xcell bl blb wl rail 0 bitcell
.nodeset v(xcell.@LOW_NODE@)=0 v(xcell.@HIGH_NODE@)=@RAIL@

.control
@CONTROL@
.endc

.end
