sram16x16 range_change: RANGE changed at idle edges
* ============================================================================
* range_change.sp : low range to normal and back
* ============================================================================
* Figures come from benches/measure.py, which reads range_change.raw. The
* supply starts at {vdd} in the low range, moves to vdd_normal inside the
* idle cycle that takes RANGE low, and comes back inside the idle cycle that
* takes it high again, so every access sees a legal supply for its range.

* ----------------------------------------------------------------------------
* Clock, low-range timing throughout
* ----------------------------------------------------------------------------
.param t0         = 5n
.param tcyc       = 20n
.param thigh      = 15n
.param vdd_normal = {vdd + 0.02}

.include ../cells/hier/macro.sp
.include range_change_stimulus.inc

* ----------------------------------------------------------------------------
* Supply and loads
* ----------------------------------------------------------------------------
.include macro_instance.inc

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The march's tolerances and maximum step take 0.64 of the CPU of reltol 2e-3
* at 250 ps here and move the highest rail by 0.9 mV against a run at 1e-3
* without bypass at 100 ps (design notes, section 19).
.options klu reltol=3e-3 bypass=1 vntol=1e-3 abstol=1e-9
.tran 100p {tend} 0 1n

.control
set num_threads=1
save clk vdd vsup xsram.vdda q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
run
let vdda = v(xsram.vdda)
write range_change.raw clk vsup vdd vdda q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc

.end
