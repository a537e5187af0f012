model offset: sense-amplifier input offset over mismatch
* ============================================================================
* offset.sp : offset of many sense amplifiers, one draw each
* ============================================================================

.include @HEADER@
.param MC_MM_SWITCH=1
.include @NETLIST@

* ----------------------------------------------------------------------------
* Supply and sense enable
* ----------------------------------------------------------------------------
* SE and SEB repeat the edges of the replica run at this supply.
Vsup  vsup  0  @SUPPLY@
Rsup  vsup  vdd  1
Vse   se    0  PWL(0 0 1n 0)
Vseb  seb   0  PWL(0 @SUPPLY@ 1n @SUPPLY@)

* ----------------------------------------------------------------------------
* Amplifiers
* ----------------------------------------------------------------------------
* Each amplifier has its own bitline pair behind 500 ohm, loaded with the
* column capacitance of the bitline run. Only one bitline of a pair falls, as
* in a read. The output latch loads both sense nodes alike and is left out,
* which halves the device count of the deck.
@AMPLIFIERS@

.options klu
.control
@CONTROL@
.endc

.end
