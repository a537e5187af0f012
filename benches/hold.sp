sram16x16 hold: long clock-high read and write
* ============================================================================
* hold.sp : rail and Q through long clock-high accesses
* ============================================================================
* Figures come from benches/measure.py, which reads hold.raw. A read with a
* long clock-high time shows whether the boost ends with the wordline, and a
* long write after it shows whether Q holds the read word.

* ----------------------------------------------------------------------------
* Clock by range
* ----------------------------------------------------------------------------
.param t0    = 5n
.param tcyc  = {low_range ? 20n : 10n}
.param thigh = {low_range ? 15n : 5n}
.param tlong = 500n
.param tlow  = 5n

.include ../cells/hier/macro.sp
.include hold_stimulus.inc

* ----------------------------------------------------------------------------
* Supply and loads
* ----------------------------------------------------------------------------
Vsup vsup 0 {vdd}
.include macro_instance.inc

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The source corners are breakpoints, so a 1 ns maximum step still resolves
* every 100 ps edge and keeps the long idle stretches cheap.
* The march's tolerances (reltol 3e-3, bypass, Newton floors of 1 mV and 1 nA)
* take 0.77 of the CPU of reltol 2e-3 here and move the rest lift by 23 uV
* against a run at 1e-3 without bypass at 100 ps (design notes, section 19).
.options klu reltol=3e-3 bypass=1 vntol=1e-3 abstol=1e-9
.tran 100p {tend} 0 1n

.control
set num_threads=1
save clk vdd vsup vsup#branch xsram.vdda q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xsram.wl0 xsram.wl1 xsram.wl2 xsram.wl3 xsram.wl4 xsram.wl5 xsram.wl6 xsram.wl7 xsram.wl8 xsram.wl9 xsram.wl10 xsram.wl11 xsram.wl12 xsram.wl13 xsram.wl14 xsram.wl15
run
let vdda = v(xsram.vdda)
let ivdd = -i(vsup)
let wl0 = v(xsram.wl0)
let wl1 = v(xsram.wl1)
let wl2 = v(xsram.wl2)
let wl3 = v(xsram.wl3)
let wl4 = v(xsram.wl4)
let wl5 = v(xsram.wl5)
let wl6 = v(xsram.wl6)
let wl7 = v(xsram.wl7)
let wl8 = v(xsram.wl8)
let wl9 = v(xsram.wl9)
let wl10 = v(xsram.wl10)
let wl11 = v(xsram.wl11)
let wl12 = v(xsram.wl12)
let wl13 = v(xsram.wl13)
let wl14 = v(xsram.wl14)
let wl15 = v(xsram.wl15)
write hold.raw clk vsup vdd vdda ivdd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
.endc

.end
