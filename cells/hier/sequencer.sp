* ============================================================================
* sequencer.sp : sequencer co-simulation with pin bridges
* ============================================================================

.subckt sequencer CLK RST_N CEN WEN RANGE READ WRITE LOW BOOST VDD VSS

* ----------------------------------------------------------------------------
* Input sensing
* ----------------------------------------------------------------------------

asense [%vd(RANGE VSS) %vd(RST_N VSS) %vd(WEN VSS) %vd(CEN VSS) %vd(CLK VSS)]
+      [range_d rst_n_d wen_d cen_d clk_d] sequencer_sense
.model sequencer_sense adc_bridge in_low={vdd/2} in_high={vdd/2}
+                                 rise_delay=1p fall_delay=1p

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* Each list starts at the most significant bit of din and dout in
* sequencer_cosim, so the order must match that module.

acore [range_d rst_n_d wen_d cen_d clk_d] [boost_d low_d write_d read_d]
+     sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng"
+                              sim_args=["$ROOT/build/rtl/sequencer.vvp"]
+                              delay=1p

* ----------------------------------------------------------------------------
* Output delays
* ----------------------------------------------------------------------------
* Delays of the routed sequencer from its OpenROAD flow (python3 flow/run.py),
* timed by OpenSTA on the extracted netlist with the 5% derate and 10 fF on
* each output. READ and WRITE take the shorter of their input-to-output delays
* in ff_n40C_1v95 (READ 246 and 257 ps, WRITE 279 and 175 ps, rise and fall),
* so that hold races show. LOW and BOOST take the longer of their
* clock-to-output delays in ss_n40C_1v40 (LOW 3311 and 4247 ps, BOOST 3476
* and 3612 ps), so that access times are not optimistic. Sensing and the
* output ramp add about 55 ps at half supply.

aread  read_d  read_q  sequencer_short
awrite write_d write_q sequencer_short
alow   low_d   low_q   sequencer_long
aboost boost_d boost_q sequencer_long

.model sequencer_short d_buffer rise_delay=246p  fall_delay=175p  input_load=0
.model sequencer_long  d_buffer rise_delay=3476p fall_delay=4247p input_load=0

* ----------------------------------------------------------------------------
* Output drive
* ----------------------------------------------------------------------------

adrive [read_q write_q low_q boost_q]
+      [%vd(READ VSS) %vd(WRITE VSS) %vd(LOW VSS) %vd(BOOST VSS)]
+      sequencer_drive
.model sequencer_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                                 input_load=0 t_rise=100p t_fall=100p

.ends sequencer
