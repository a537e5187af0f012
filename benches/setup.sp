sram16x16 setup: inputs changing late before the edge
* ============================================================================
* setup.sp : input setup time on the whole macro
* ============================================================================
* Figures come from benches/measure.py, which reads setup.raw. Every input
* but RANGE changes tsu before the rising edge that samples it; tsu comes
* from the command line and may be negative. Besides the bit errors, the
* array rail is measured, because a BOOST level that misses the control
* latch lifts a write or an idle cycle, or leaves a read unboosted, without
* losing a bit.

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

* The schedule uses words 3 and 12 alone, so only their wordlines are saved.
.control
set num_threads=1
save clk range vdd vsup xsram.vdda xsram.wl3 xsram.wl12 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
run
let vdda = v(xsram.vdda)
let wl3 = v(xsram.wl3)
let wl12 = v(xsram.wl12)
write setup.raw clk range vdd vsup vdda wl3 wl12 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc

.end
