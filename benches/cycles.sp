sram16x16 cycles: two words written and read back
* ============================================================================
* cycles.sp : short whole-macro run with bitline and precharge checks
* ============================================================================
* Figures come from benches/cycles.py, which reads cycles.raw. The stimulus
* and the starting cell states are typed out by benches/cycles_stimulus.py.

* ----------------------------------------------------------------------------
* Clock by range
* ----------------------------------------------------------------------------
.param t0    = 5n
.param tcyc  = {low_range ? 20n : 10n}
.param thigh = {low_range ? 15n : 5n}

.include ../cells/hier/macro.sp
.include cycles_stimulus.inc

* ----------------------------------------------------------------------------
* Supply and loads
* ----------------------------------------------------------------------------
Vsup vsup 0 {vdd}
.include macro_instance.inc

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.options klu
.tran 100p {tend} 0 250p

.control
set num_threads=1
save clk vsup vdd xsram.vdda xsram.pchg_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xsram.wl0 xsram.wl1 xsram.wl2 xsram.wl3 xsram.wl4 xsram.wl5 xsram.wl6 xsram.wl7 xsram.wl8 xsram.wl9 xsram.wl10 xsram.wl11 xsram.wl12 xsram.wl13 xsram.wl14 xsram.wl15 xsram.xarray.bl0 xsram.xarray.blb0 xsram.xarray.bl1 xsram.xarray.blb1 xsram.xarray.bl2 xsram.xarray.blb2 xsram.xarray.bl3 xsram.xarray.blb3 xsram.xarray.bl4 xsram.xarray.blb4 xsram.xarray.bl5 xsram.xarray.blb5 xsram.xarray.bl6 xsram.xarray.blb6 xsram.xarray.bl7 xsram.xarray.blb7 xsram.xarray.bl8 xsram.xarray.blb8 xsram.xarray.bl9 xsram.xarray.blb9 xsram.xarray.bl10 xsram.xarray.blb10 xsram.xarray.bl11 xsram.xarray.blb11 xsram.xarray.bl12 xsram.xarray.blb12 xsram.xarray.bl13 xsram.xarray.blb13 xsram.xarray.bl14 xsram.xarray.blb14 xsram.xarray.bl15 xsram.xarray.blb15
run
let vdda = v(xsram.vdda)
let pchg_n = v(xsram.pchg_n)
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
let bl0 = v(xsram.xarray.bl0)
let blb0 = v(xsram.xarray.blb0)
let bl1 = v(xsram.xarray.bl1)
let blb1 = v(xsram.xarray.blb1)
let bl2 = v(xsram.xarray.bl2)
let blb2 = v(xsram.xarray.blb2)
let bl3 = v(xsram.xarray.bl3)
let blb3 = v(xsram.xarray.blb3)
let bl4 = v(xsram.xarray.bl4)
let blb4 = v(xsram.xarray.blb4)
let bl5 = v(xsram.xarray.bl5)
let blb5 = v(xsram.xarray.blb5)
let bl6 = v(xsram.xarray.bl6)
let blb6 = v(xsram.xarray.blb6)
let bl7 = v(xsram.xarray.bl7)
let blb7 = v(xsram.xarray.blb7)
let bl8 = v(xsram.xarray.bl8)
let blb8 = v(xsram.xarray.blb8)
let bl9 = v(xsram.xarray.bl9)
let blb9 = v(xsram.xarray.blb9)
let bl10 = v(xsram.xarray.bl10)
let blb10 = v(xsram.xarray.blb10)
let bl11 = v(xsram.xarray.bl11)
let blb11 = v(xsram.xarray.blb11)
let bl12 = v(xsram.xarray.bl12)
let blb12 = v(xsram.xarray.blb12)
let bl13 = v(xsram.xarray.bl13)
let blb13 = v(xsram.xarray.blb13)
let bl14 = v(xsram.xarray.bl14)
let blb14 = v(xsram.xarray.blb14)
let bl15 = v(xsram.xarray.bl15)
let blb15 = v(xsram.xarray.blb15)
write cycles.raw clk vsup vdd vdda pchg_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
.endc

.end
