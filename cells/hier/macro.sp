* ============================================================================
* macro.sp : sram16x16 top level
* ============================================================================
* The sequencer is the SystemVerilog model, co-simulated; everything else
* is transistors. Leaf cells come from cells/, the levels below from here.

.include column.sp
.include array.sp
.include sequencer.sp

.subckt sram16x16 CLK RST_N CEN WEN RANGE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VSS

* mode logic
Xseq CLK RST_N CEN WEN RANGE read write low boost VDD VSS sequencer

* clock and timing
Xctl CLK read write low boost se wl_off boost_go header_on open open_n
+ wlen_n read_l low_n boost_act wdrv pchg_n VDD VSS control

* rows
Xdec A0 A1 A2 A3 open open_n wlen_n read_l low_n
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl rwlc dwl wl_off VDD VSS row_decoder

* sense timing
Xse rbl read_l se seb VDD VSS se_driver

* array rail
Xboost boost_act vdda boost_go header_on VDD VSS boost

* core
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl rwlc dwl
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ pchg_n open open_n wdrv se seb rbl vdda VDD VSS array

.ends sram16x16
