sram16x16 split: bitline split at sense enable
* ============================================================================
* split.sp : one row written and read, with boost and full rail
* ============================================================================
* Figures come from benches/measure.py, which reads split.raw. The row holds
* 0x5555, so one read senses both values, eight columns each. Q is saved so
* that a sample whose cell was written wrong or flipped in the read fails.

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
.include macro_instance.inc

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Every input edge is a source breakpoint, so a maximum step of two and a
* half edge times still resolves the edges and saves a third of the points.
* A relative tolerance of 2e-3 with device bypass takes 0.72 of the CPU of the
* defaults on the full march and moves the access time by under 1%.
* A node tolerance of 0.1 mV and a current tolerance of 1 nA cut the Newton
* iterations of a mismatch sample by a third, for 0.76 of the CPU, and leave
* both splits within 0.7% of a reltol 1e-3 reference (design notes, section 19).
.options klu reltol=2e-3 bypass=1 vntol=1e-4 abstol=1e-9
.tran 100p {tend} 0 250p

.control
set num_threads=1
save clk vsup xsram.se xsram.xarray.bl0 xsram.xarray.bl1 xsram.xarray.bl2 xsram.xarray.bl3 xsram.xarray.bl4 xsram.xarray.bl5 xsram.xarray.bl6 xsram.xarray.bl7 xsram.xarray.bl8 xsram.xarray.bl9 xsram.xarray.bl10 xsram.xarray.bl11 xsram.xarray.bl12 xsram.xarray.bl13 xsram.xarray.bl14 xsram.xarray.bl15 xsram.xarray.blb0 xsram.xarray.blb1 xsram.xarray.blb2 xsram.xarray.blb3 xsram.xarray.blb4 xsram.xarray.blb5 xsram.xarray.blb6 xsram.xarray.blb7 xsram.xarray.blb8 xsram.xarray.blb9 xsram.xarray.blb10 xsram.xarray.blb11 xsram.xarray.blb12 xsram.xarray.blb13 xsram.xarray.blb14 xsram.xarray.blb15 xsram.xarray.xcol0.sap xsram.xarray.xcol1.sap xsram.xarray.xcol2.sap xsram.xarray.xcol3.sap xsram.xarray.xcol4.sap xsram.xarray.xcol5.sap xsram.xarray.xcol6.sap xsram.xarray.xcol7.sap xsram.xarray.xcol8.sap xsram.xarray.xcol9.sap xsram.xarray.xcol10.sap xsram.xarray.xcol11.sap xsram.xarray.xcol12.sap xsram.xarray.xcol13.sap xsram.xarray.xcol14.sap xsram.xarray.xcol15.sap xsram.xarray.xcol0.san xsram.xarray.xcol1.san xsram.xarray.xcol2.san xsram.xarray.xcol3.san xsram.xarray.xcol4.san xsram.xarray.xcol5.san xsram.xarray.xcol6.san xsram.xarray.xcol7.san xsram.xarray.xcol8.san xsram.xarray.xcol9.san xsram.xarray.xcol10.san xsram.xarray.xcol11.san xsram.xarray.xcol12.san xsram.xarray.xcol13.san xsram.xarray.xcol14.san xsram.xarray.xcol15.san q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
run
let se = v(xsram.se)
let bl0 = v(xsram.xarray.bl0)
let blb0 = v(xsram.xarray.blb0)
let sap0 = v(xsram.xarray.xcol0.sap)
let san0 = v(xsram.xarray.xcol0.san)
let bl1 = v(xsram.xarray.bl1)
let blb1 = v(xsram.xarray.blb1)
let sap1 = v(xsram.xarray.xcol1.sap)
let san1 = v(xsram.xarray.xcol1.san)
let bl2 = v(xsram.xarray.bl2)
let blb2 = v(xsram.xarray.blb2)
let sap2 = v(xsram.xarray.xcol2.sap)
let san2 = v(xsram.xarray.xcol2.san)
let bl3 = v(xsram.xarray.bl3)
let blb3 = v(xsram.xarray.blb3)
let sap3 = v(xsram.xarray.xcol3.sap)
let san3 = v(xsram.xarray.xcol3.san)
let bl4 = v(xsram.xarray.bl4)
let blb4 = v(xsram.xarray.blb4)
let sap4 = v(xsram.xarray.xcol4.sap)
let san4 = v(xsram.xarray.xcol4.san)
let bl5 = v(xsram.xarray.bl5)
let blb5 = v(xsram.xarray.blb5)
let sap5 = v(xsram.xarray.xcol5.sap)
let san5 = v(xsram.xarray.xcol5.san)
let bl6 = v(xsram.xarray.bl6)
let blb6 = v(xsram.xarray.blb6)
let sap6 = v(xsram.xarray.xcol6.sap)
let san6 = v(xsram.xarray.xcol6.san)
let bl7 = v(xsram.xarray.bl7)
let blb7 = v(xsram.xarray.blb7)
let sap7 = v(xsram.xarray.xcol7.sap)
let san7 = v(xsram.xarray.xcol7.san)
let bl8 = v(xsram.xarray.bl8)
let blb8 = v(xsram.xarray.blb8)
let sap8 = v(xsram.xarray.xcol8.sap)
let san8 = v(xsram.xarray.xcol8.san)
let bl9 = v(xsram.xarray.bl9)
let blb9 = v(xsram.xarray.blb9)
let sap9 = v(xsram.xarray.xcol9.sap)
let san9 = v(xsram.xarray.xcol9.san)
let bl10 = v(xsram.xarray.bl10)
let blb10 = v(xsram.xarray.blb10)
let sap10 = v(xsram.xarray.xcol10.sap)
let san10 = v(xsram.xarray.xcol10.san)
let bl11 = v(xsram.xarray.bl11)
let blb11 = v(xsram.xarray.blb11)
let sap11 = v(xsram.xarray.xcol11.sap)
let san11 = v(xsram.xarray.xcol11.san)
let bl12 = v(xsram.xarray.bl12)
let blb12 = v(xsram.xarray.blb12)
let sap12 = v(xsram.xarray.xcol12.sap)
let san12 = v(xsram.xarray.xcol12.san)
let bl13 = v(xsram.xarray.bl13)
let blb13 = v(xsram.xarray.blb13)
let sap13 = v(xsram.xarray.xcol13.sap)
let san13 = v(xsram.xarray.xcol13.san)
let bl14 = v(xsram.xarray.bl14)
let blb14 = v(xsram.xarray.blb14)
let sap14 = v(xsram.xarray.xcol14.sap)
let san14 = v(xsram.xarray.xcol14.san)
let bl15 = v(xsram.xarray.bl15)
let blb15 = v(xsram.xarray.blb15)
let sap15 = v(xsram.xarray.xcol15.sap)
let san15 = v(xsram.xarray.xcol15.san)
write split.raw clk vsup se bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sap0 sap1 sap2 sap3 sap4 sap5 sap6 sap7 sap8 sap9 sap10 sap11 sap12 sap13 sap14 sap15 san0 san1 san2 san3 san4 san5 san6 san7 san8 san9 san10 san11 san12 san13 san14 san15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc

.end
