sram16x16 march: unique words, checkerboard and inverse
* ============================================================================
* march.sp : whole-macro march with the co-simulated sequencer
* ============================================================================
* Figures come from benches/measure.py, which reads march.raw.
* The routed sequencer runs beside the macro as kit cells, so that ivdd and
* the read energy hold its current. The whole-macro benches that measure no
* energy (split, hold, holdtime, range_change, misuse, cycles, setup and
* period) leave it out.

* ----------------------------------------------------------------------------
* Clock by range
* ----------------------------------------------------------------------------
.param t0    = 5n
.param tcyc  = {low_range ? 20n : 10n}
.param thigh = {low_range ? 15n : 5n}

.include ../cells/hier/macro.sp
.include ../cells/hier/sequencer_cells.sp
.include march_stimulus.inc

* ----------------------------------------------------------------------------
* Supply and loads
* ----------------------------------------------------------------------------
Vsup vsup 0 {vdd}
.include macro_instance.inc
.include sequencer_instance.inc

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The truncation error bounds the step through each access, so a 1 ns maximum
* step only thins the idle stretches. A relative tolerance of 3e-3 with device
* bypass and Newton floors of 1 mV and 1 nA takes 0.7 of the Newton iterations
* and of the CPU of 2e-3 with bypass at 250 ps, and keeps the access
* within 1.9% of a run at 1e-3 without bypass at 100 ps. Leave trtol at the 1
* that the XSPICE bridges force, because 2 already moves the low-range access
* by 3%.
.options klu reltol=3e-3 bypass=1 vntol=1e-3 abstol=1e-9
.tran 100p {tend} 0 1n

.control
set num_threads=1
save clk vdd vsup vsup#branch xsram.vdda xsram.xarray.bl0 xsram.xarray.blb0 xsram.rbl xsram.se q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xsram.wl0 xsram.wl1 xsram.wl2 xsram.wl3 xsram.wl4 xsram.wl5 xsram.wl6 xsram.wl7 xsram.wl8 xsram.wl9 xsram.wl10 xsram.wl11 xsram.wl12 xsram.wl13 xsram.wl14 xsram.wl15
run
let vdda = v(xsram.vdda)
let ivdd = -i(vsup)
let bl0 = v(xsram.xarray.bl0)
let blb0 = v(xsram.xarray.blb0)
let rbl = v(xsram.rbl)
let se = v(xsram.se)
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
write march.raw clk vsup vdd vdda ivdd bl0 blb0 rbl se q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
.endc

.end
