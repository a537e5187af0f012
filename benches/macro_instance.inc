* ============================================================================
* macro_instance.inc : macro, supply feed and Q loads of a bench
* ============================================================================
* The deck or its stimulus defines the source vsup.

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
