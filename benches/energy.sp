sram16x16 energy: read charge by block
* ============================================================================
* energy.sp : read energy split by top-level block
* ============================================================================
* Figures come from benches/measure.py, which reads energy.raw. The macro is
* the copy that characterise/branch_macro.py writes into build/characterise,
* with a 0 V source in the VDD pin of each block. The co-simulated sequencer
* draws nothing from VDD, so the routed one runs beside it as kit cells, with
* its own 0 V source (see march.sp).

* ----------------------------------------------------------------------------
* Clock by range
* ----------------------------------------------------------------------------
.param t0    = 5n
.param tcyc  = {low_range ? 20n : 10n}
.param thigh = {low_range ? 15n : 5n}

.include ../build/characterise/macro_branches.sp
.include ../cells/hier/sequencer_cells.sp
.include energy_stimulus.inc

* ----------------------------------------------------------------------------
* Supply and loads
* ----------------------------------------------------------------------------
Vsup vsup 0 {vdd}
.include macro_instance.inc
.include sequencer_instance.inc

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.options klu reltol=2e-3 bypass=1
.tran 100p {tend} 0 250p

.control
set num_threads=1
save clk vsup vsup#branch q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 v.xsram.vbranch_control#branch v.xsram.vbranch_row_decoder#branch v.xsram.vbranch_se_driver#branch v.xsram.vbranch_boost#branch v.xsram.vbranch_array#branch vbranch_sequencer#branch
run
let ivdd = -i(vsup)
let icontrol = i(v.xsram.vbranch_control)
let irow_decoder = i(v.xsram.vbranch_row_decoder)
let ise_driver = i(v.xsram.vbranch_se_driver)
let iboost = i(v.xsram.vbranch_boost)
let iarray = i(v.xsram.vbranch_array)
let isequencer = i(vbranch_sequencer)
write energy.raw clk vsup ivdd icontrol irow_decoder ise_driver iboost iarray isequencer q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc

.end
