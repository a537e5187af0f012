model noise margin: half-cells of the butterfly over mismatch
* ============================================================================
* noise_margin.sp : read noise margin of many cells, one draw each
* ============================================================================

.include @HEADER@
.param MC_MM_SWITCH=1
.include @NETLIST@

* ----------------------------------------------------------------------------
* Rail, wordline and bitline
* ----------------------------------------------------------------------------
Vrail  rail  0  @RAIL@
Vwl    wl    0  @SUPPLY@
Vpre   pre   0  @SUPPLY@
Vin    in    0  0

* The kit's pfet takes no threshold shift as an instance parameter, so the
* pull-up gates sit on in_pu, which Vshift holds above the input. 30 mV
* there is 30 mV more |Vth| for every pull-up.
Vshift in_pu in 0

* ----------------------------------------------------------------------------
* Half-cells
* ----------------------------------------------------------------------------
* Each pair is cut from the bitcell of the netlist: the pull-down, pull-up
* and pass gate of each storage node, with the loop opened at the gates.
@HALVES@

.control
@CONTROL@
.endc

.end
