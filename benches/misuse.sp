sram16x16 misuse: RANGE high above the low range
* ============================================================================
* misuse.sp : low-range reads at a normal-range supply
* ============================================================================
* Figures come from benches/measure.py, which reads misuse.raw. RANGE = 1
* above 1.60 V is outside the operating conditions. The boost then lifts the
* rail by the same fraction of a higher supply, and this bench shows how far.

* ----------------------------------------------------------------------------
* Clock, low range
* ----------------------------------------------------------------------------
.param t0    = 5n
.param tcyc  = 20n
.param thigh = 15n

.include ../cells/hier/macro.sp
.include misuse_stimulus.inc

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
save clk vdd vsup xsram.vdda q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
run
let vdda = v(xsram.vdda)
write misuse.raw clk vsup vdd vdda q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc

.end
