sram16x16 split: bitline split at sense enable
* ============================================================================
* split.sp : one row written and read, with boost and full rail
* ============================================================================
* Figures come from benches/measure.py, which reads split.raw. The row holds
* 0x5555, so one read senses both values, eight columns each.

* ----------------------------------------------------------------------------
* Mismatch on every device, one draw a run
* ----------------------------------------------------------------------------
.param MC_MM_SWITCH=1

* ----------------------------------------------------------------------------
* Clock by range
* ----------------------------------------------------------------------------
.param t0    = 5n
.param tcyc  = {low_range ? 20n : 10n}
.param thigh = {low_range ? 15n : 5n}

.include ../cells/hier/macro.sp
.include split_stimulus.inc

* ----------------------------------------------------------------------------
* Supply and loads
* ----------------------------------------------------------------------------
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

Xsram clk rst_n cen wen range a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd 0 sram16x16

Cq0  q0  0 10f
Cq1  q1  0 10f
Cq2  q2  0 10f
Cq3  q3  0 10f
Cq4  q4  0 10f
Cq5  q5  0 10f
Cq6  q6  0 10f
Cq7  q7  0 10f
Cq8  q8  0 10f
Cq9  q9  0 10f
Cq10 q10 0 10f
Cq11 q11 0 10f
Cq12 q12 0 10f
Cq13 q13 0 10f
Cq14 q14 0 10f
Cq15 q15 0 10f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Every input edge is a source breakpoint, so a maximum step of two and a
* half edge times still resolves the edges and saves a third of the points.
.options klu
.tran 100p {tend} 0 250p

.control
set num_threads=1
save clk vsup xsram.se xsram.xarray.bl0 xsram.xarray.bl1 xsram.xarray.bl2 xsram.xarray.bl3 xsram.xarray.bl4 xsram.xarray.bl5 xsram.xarray.bl6 xsram.xarray.bl7 xsram.xarray.bl8 xsram.xarray.bl9 xsram.xarray.bl10 xsram.xarray.bl11 xsram.xarray.bl12 xsram.xarray.bl13 xsram.xarray.bl14 xsram.xarray.bl15 xsram.xarray.blb0 xsram.xarray.blb1 xsram.xarray.blb2 xsram.xarray.blb3 xsram.xarray.blb4 xsram.xarray.blb5 xsram.xarray.blb6 xsram.xarray.blb7 xsram.xarray.blb8 xsram.xarray.blb9 xsram.xarray.blb10 xsram.xarray.blb11 xsram.xarray.blb12 xsram.xarray.blb13 xsram.xarray.blb14 xsram.xarray.blb15
run
let se = v(xsram.se)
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
write split.raw clk vsup se bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
.endc

.end
