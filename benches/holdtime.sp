sram16x16 holdtime: inputs changing early after the edge
* ============================================================================
* holdtime.sp : input hold time on the whole macro
* ============================================================================
* Figures come from benches/measure.py, which reads holdtime.raw. Every input
* changes tin after each edge; tin comes from the row's at table. READ and
* WRITE reach the control latches through the sequencer without a register,
* so WEN changing right after a read edge is the race to watch.

* ----------------------------------------------------------------------------
* Clock, normal range
* ----------------------------------------------------------------------------
.param t0    = 5n
.param tcyc  = 10n
.param thigh = 5n

.include ../cells/hier/macro.sp
.include holdtime_stimulus.inc

* ----------------------------------------------------------------------------
* Supply and loads
* ----------------------------------------------------------------------------
Vsup vsup 0 {vdd}
.include macro_instance.inc

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.options klu reltol=2e-3 bypass=1
.tran 100p {tend} 0 250p

.control
set num_threads=1
save clk vsup q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
run
write holdtime.raw clk vsup q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc

.end
