sram16x16 long_high: write and idle cycle with 1 us of clock high
* ============================================================================
* long_high.sp : replica bitline leakage through long clock-high
* ============================================================================
* Figures come from benches/measure.py, which reads long_high.raw. RBL is
* not precharged while the clock is high in a write or an idle cycle, so a
* long clock-high time leaves it to its leakage. The bench shows whether SE
* fires or Q moves there, and whether the next read still returns its word.

* ----------------------------------------------------------------------------
* Clock by range
* ----------------------------------------------------------------------------
.param t0    = 5n
.param tcyc  = {low_range ? 20n : 10n}
.param thigh = {low_range ? 15n : 5n}
.param tlong = 1u
.param tlow  = 5n

.include ../cells/hier/macro.sp
.include long_high_stimulus.inc

* ----------------------------------------------------------------------------
* Supply and loads
* ----------------------------------------------------------------------------
Vsup vsup 0 {vdd}
.include macro_instance.inc

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Tolerances of the hold bench, whose long stretches are of the same kind
.options klu reltol=3e-3 bypass=1 vntol=1e-3 abstol=1e-9
.tran 100p {tend} 0 1n

.control
set num_threads=1
save clk vsup xsram.rbl xsram.se q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
run
let rbl = v(xsram.rbl)
let se = v(xsram.se)
write long_high.raw clk vsup rbl se q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc

.end
