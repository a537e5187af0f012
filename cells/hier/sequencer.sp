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
* Clock-to-Q of sky130_fd_sc_hd__dfxtp_1, read at the table point nearest
* 0.1 ns slew and 5 fF: 0.1225 ns and 3.78 fF in ff_n40C_1v95, 0.1 ns and
* 4.27 fF in ss_n40C_1v40. These figures stand in until the sequencer's own
* flow gives its timing. Sensing and the output ramp add about 55 ps at half
* supply.

aread  read_d  read_q  sequencer_short
awrite write_d write_q sequencer_short
alow   low_d   low_q   sequencer_long
aboost boost_d boost_q sequencer_long

.model sequencer_short d_buffer rise_delay=214p  fall_delay=212p input_load=0
.model sequencer_long  d_buffer rise_delay=1281p fall_delay=998p input_load=0

* ----------------------------------------------------------------------------
* Output drive
* ----------------------------------------------------------------------------

adrive [read_q write_q low_q boost_q]
+      [%vd(READ VSS) %vd(WRITE VSS) %vd(LOW VSS) %vd(BOOST VSS)]
+      sequencer_drive
.model sequencer_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                                 input_load=0 t_rise=100p t_fall=100p

.ends sequencer
