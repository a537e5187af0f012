sram16x16 setup: inputs changing late before the edge
* ============================================================================
* setup.sp : input setup time on the whole macro
* ============================================================================
* Figures come from benches/measure.py, which reads setup.raw. Every input
* but RANGE changes tsu before the rising edge that samples it; tsu comes
* from the command line and may be negative.

* ----------------------------------------------------------------------------
* Clock by range
* ----------------------------------------------------------------------------
.param t0     = 5n
.param tcyc   = {low_range ? 20n : 10n}
.param thigh  = {low_range ? 15n : 5n}
.param tsetup = {tsu}
.param tin    = {tcyc - tsetup}

.include ../cells/hier/macro.sp
.include setup_stimulus.inc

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
write setup.raw clk vsup q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc

.end
