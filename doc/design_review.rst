============================
sram16x16 design review
============================

1. Findings
===========

The architecture was read against the specification by reviewers who had no part in it,
and each finding below was worked through a concrete case before the architecture was
fixed. Cases 14 to 18 came from a second reading of it, cases 19 to 23 from the review
of the first whole macro, with a short whole-macro probe at four crossings, and cases 24 to
30 from the review of the drawn core, the model and the logic, cases 31 to 37 from the review
of the faster CI and the energy work, and cases 38 to 40 from a review of the retimed read,
which worked them through a block bench of the control block, decoder, replica column,
se_driver and one data column at seven corners. The table gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At the end of a write the latches reopened and precharge started one clock buffer
       after the falling edge, while the wordline fell 0.4 to 0.9 ns later, so the selected
       row took the next word at ff, 1.98 V.
     - high
     - A dummy wordline returns WL_OFF. Latches reopen on CLK low and WL_OFF, precharge
       waits for WL_OFF, write drivers are gated by WLEN.
     - march_normal, march_low (inputs change 0.3 ns after the edge)
   * - 2
     - The output latch closed on the SE edge that reconnects the sense amplifier to a
       bitline already back at VDD, so a 0 could be captured as 1 at ff.
     - high
     - Set-reset output latch driven by both sense-amplifier nodes.
     - march_normal at ff, 1.98 V
   * - 3
     - MIM sized at its typical value with the rail load undercounted: the rail came within
       12 to 18 mV of 1.98 V at ff, and the least lift at ss fell to 0.12 V.
     - high
     - Rail counted bottom-up with its wire and n-well as explicit parts, MIM sized from both
       extremes.
     - boost_rail, lift_min
   * - 4
     - LOW had no reset and loaded only on idle edges, so it stayed unknown after reset and a
       RANGE change inside a run of accesses boosted a 1.98 V supply to about 2.43 V.
     - high
     - LOW samples RANGE at every rising edge and follows it during reset.
     - sequencer_reset (0 unknown outputs) and sequencer_bench (0 failures, with RANGE
       changes at access edges)
   * - 5
     - No locked row failed when the boost did not lift the rail.
     - high
     - Project rows on the least lift during reads and the highest lift during writes, and a
       split deck that is the whole macro with its boost.
     - lift_min, write_lift_max, split_mismatch
   * - 6
     - A linear I t / C split model cannot agree with the transistors within 15%, since the
       bitline nears the rail before SE. RWL carried less load than a data wordline.
     - high
     - The model integrates C dV/dt = I(V). RWL carries 28 load gates besides its four
       replica cells.
     - model_split_agreement (1.39 to 3.55% over the five corners)
   * - 7
     - The clamp never acts on a legal lift, RANGE = 1 at 1.98 V gives about 2.43 V, and a
       plate that never falls kept the rail high into the next write.
     - medium
     - RANGE = 1 above 1.60 V is outside the operating conditions. The header turns on after
       a fixed delay, and low-range writes wait for HEADER_ON.
     - write_lift_max; misuse_range_high (2.328 V at ff, 1.98 V, printed)
   * - 8
     - Read pass 2 started at the row where pass 1 ended, so the first read had no Q edge and
       a read that never fired would pass.
     - medium
     - Pass 2 reads from row 15 down. Access is measured on every read whose expected word
       changes, and a missing expected edge is an error.
     - march rows, tests/test_measure.py
   * - 9
     - BOOST_GO gated WLEN in writes too, and RWL had no READ gating.
     - medium
     - BOOST_GO gates WLEN only for boosted reads. RWL is gated by READ.
     - march_low
   * - 10
     - One slow-corner sequencer delay at every corner hid hold races at ff.
     - medium
     - READ and WRITE bridges take the fast figure, LOW and BOOST the slow one, both from
       the routed sequencer's flow.
     - march_normal at ff; flow (hold slack 0.325 ns at ff_n40C_1v95)
   * - 11
     - The CI time was budgeted at half of a realistic march run time.
     - medium
     - March run time measured on the first run, low-range clock 15 ns high and 5 ns low,
       maximum step from the edges.
     - CPU time stated in the design notes
   * - 12
     - The SE load left out the 16 output latches, and the control energy was low by half.
     - low
     - se_driver sized for 130 fF on SE, with SEB driven separately.
     - access_normal, access_low, read_energy
   * - 13
     - A pass gate of 0.42 um has 65 mV threshold sigma in this kit and would dominate the
       read margin spread.
     - high
     - Cell PD 1.26/0.15, PG 0.64/0.15, PU 0.42/0.15, sense pair 2.0/0.5.
     - split_mismatch; fail_probability (4.3e-170 at sf, the worst corner)
   * - 14
     - With both inputs of the upper predecoder on A3, addresses 4 to 7 alias rows 0 to 3 and
       8 to 11 alias 12 to 15, and the checkerboard still reads back without error.
     - high
     - The march first writes sixteen different words and reads them back, so any two
       addresses on one row give errors.
     - function_typical, march_normal, march_low (unique-word pass); no decoder fault is
       planted
   * - 15
     - BOOST cleared only at the falling clock edge, so a long clock-high time kept the rail
       lifted at rest for most of the cycle, and a stopped clock left it floating.
     - high
     - BOOST_ACT is made in the control block and ends once the read is done and every
       wordline is down. It stays off until the next rising edge.
     - rest_lift (hold bench, 500 ns clock high)
   * - 16
     - In the low range the clock-to-wordline path ran through the sequencer model, so 2 ns
       of the access was an ideal delay.
     - high
     - The sequencer gives BOOST as an enable level set up before the edge. The control block
       latches it and starts the boost from the buffered clock.
     - access_low
   * - 17
     - In a long write SE stays low, so a bitline held at VSS pulls one sense-amplifier node
       down through its isolation device and the output latch takes the write data.
     - high
     - Both output-latch inputs are gated by SEB, so the latch only listens while SE is high.
     - q_hold (hold bench, 500 ns write at 1.98 V and at 1.40 V)
   * - 18
     - RANGE changed just after an idle edge lets the next read latch the old LOW, so a read
       either waits for a boost that never comes or boosts in the normal range.
     - medium
     - A new RANGE must be set up before a rising edge at which CEN is high, and accesses may
       start at the following edge.
     - rule in the datasheet; range_change and range_change_rail (both directions, 1.60 V)
   * - 19
     - The split figure took \|BL - BLB\| and the split deck saved no Q, so a mismatch sample
       whose write failed or whose cell flipped in the read split about a volt the wrong way
       and passed. The march, the only bench that checked Q, runs without mismatch.
     - high
     - Each column's split is signed by the expected bit, so a wrong read gives a negative
       split. The split deck saves Q, and split.errors counts the wrong bits of every sample.
       A unit test fails on an inverted column.
     - split_mismatch; split_errors (0 bits over 50 samples at ss, 1.40 V)
   * - 20
     - The PMOS isolation clips the low bitline at about a threshold, so the sense nodes see
       574 to 665 mV where the bitlines show 1.2 to 1.6 V. An offset set against the bitline
       split overstates the margin about twice.
     - medium
     - The split deck prints the signed sense-node split (SAP - SAN as SE rises) beside
       split_mv.
     - sense_split (at least 90 mV, six offset sigmas, over 50 samples at ss, 1.40 V);
       offset_sigma of the drawn sense amplifier (at most 15 mV, 50 samples at ss, 1.40 V)
   * - 21
     - At fs, -40 C, 1.98 V the bitlines overshoot to 2.07 V, coupled from PCHG_N and the
       wordline, and PCHG_N crosses 50% only 77 to 84 ps before the wordline rises.
     - low
     - Measured on the cycles bench (bitline_max_v and pchg_to_wl_ps). The rise is the PCHG_N
       turn-off coupling through the precharge pfets, 2.07 V at fs, 1.98 V even in idle cycles,
       and the gap is at least 59 ps with every bit read correctly. Three mends of the
       precharge and control left the bitline 40 to 60 mV above VDD, so the row stays open
       with its best figure (design notes, section 9).
     - cycles_errors (0 bits at fs, -40 C, 1.98 V); bitline_max (open)
   * - 22
     - Every bench changed its inputs exactly at the stated 0.3 ns hold time, and READ and
       WRITE reach the control latches without a register, so the hold margin was unknown.
     - medium
     - The holdtime bench changes every input earlier after the edge. At ff, -40 C, 1.98 V
       the macro held with inputs changing 0.05 ns after the edge and lost the address at
       0 ns (write data landed in the previous row), so the stated 0.3 ns keeps at least
       0.25 ns of margin.
     - hold_margin (0 bits with inputs changing 0.1 ns after the edge, every corner)
   * - 23
     - One march run cost 1,000 to 1,300 s of CPU and 2.1 GB, the XSPICE bridges force trtol
       to 1 for the whole circuit, and CI took 63 minutes.
     - medium
     - reltol=2e-3 with bypass=1 in the whole-macro decks, the march as March elements with
       a write right after each read of the same word, the drawn blocks' runs beside the
       macro's, no more than eight whole-macro runs at once.
     - CPU time and CI wall time in the design notes

   * - 24
     - ``make``, the main command of the README, failed on a fresh clone. march, split and
       model depended on the sequencer but not on the drawn core, so ``signoff sim`` stopped on
       a missing build/layout/se_driver.gds and every row was not measured. CI passed only
       because ``make check`` draws the layout first.
     - high
     - Every target that simulates depends on rtl, layout and generated.
     - tests/test_makefile.py (``make -n`` of every simulating target in a copy without
       build/, failed for six targets on the old Makefile); ``make`` on a fresh clone
       (design notes, section 22)
   * - 25
     - CI of commit 5664843 took 3,230 s of wall time and 24,463 CPU-s on eight cores against
       an aim of 30 minutes, so on two cores it would pass CI's two-hour limit. The 21 march
       runs were about 70% of the CPU, and the XSPICE bridges force trtol to 1.
     - high
     - The march, hold and RANGE-change decks run at reltol 3e-3 with bypass, Newton
       floors of 1 mV and 1 nA and a 1 ns maximum step, the split deck with the Newton floors
       and without its second idle cycle, the replica bench at a 20 ps maximum step, and the
       model stops at an inverted sense path, each measured against a tight run. A
       three-element march cut a third of the march but raised the read energy over 6 pJ, so
       it waits for the energy cut. CI stays above 12,000 CPU-s, open in signoff/pending.
     - CPU table before and after, with an accuracy table for every lever (design notes,
       section 19)
   * - 26
     - Read energy was 5.931 pJ against 6 pJ at tt, 1.80 V. The bitlines swing fully because a
       16-cell bitline falls in about 0.2 ns while the sense-enable chain takes about 0.4 ns,
       so any added wire could break the row.
     - medium
     - Not fixed yet. A control block that ends the wordline from the replica bitline
       cut the energy bench from 5.884 to 5.437 pJ at tt, 1.80 V, and still has to be run at
       the other corners and through the model. The project row read_energy_margin (at most
       5.4 pJ) stays open in signoff/pending.
     - read_energy; energy split by block in the datasheet, section 6 (design notes,
       section 20)
   * - 27
     - The cell is drawn at 5.0 x 4.40 um, about three times a compact logic-rule 6T, and the
       array and 15 of the 16 columns are schematics with estimated wire loads.
     - medium
     - Left to the drawing of the array and columns, which follows this work. No change here.
     - drawn_array in signoff/pending
   * - 28
     - The bit-fail figure of 4.3e-170 is a Gaussian tail about 28 sigma out, fitted to 50
       samples, and the datasheet gave it without saying so.
     - low
     - The model prints the sigma distance of each bit-fail figure (fail_sigma,
       fail_sigma_eol), and every bit-fail figure of the datasheet and README names its
       sample count, its sigma distance and that it is an extrapolation.
     - model bench; datasheet, sections 4 and 7
   * - 29
     - The README said that CI is held to an hour. Nothing holds it, and the run took 65
       minutes.
     - low
     - The README gives the measured CI time of the last run against the aim of 30 minutes.
     - README
   * - 30
     - vmin below 1.10 V came from the bit-fail model, which counts only cell and sense
       failures, while the march at ss, -40 C, 1.20 V lost 456 bits with no lift in the reads,
       for a cause not traced.
     - medium
     - The march was run below the low range at ss, -40 C and sf, 125 C. It reads correctly
       down to 1.25 V and 1.00 V. Below those supplies the input latches cannot reopen in the
       5 ns clock-low time after a write, so a read after a write never starts. The datasheet
       gives both limits beside the model's vmin, with the failure.
     - march probes outside CI, datasheet section 7 (design notes, section 21)
   * - 31
     - At the stated 2.4 ns setup of CEN and WEN the sequencer model's BOOST (3.476 ns after
       an input change) missed its control latch, and BOOST_ACT had no READ term, so each
       read's boost landed in the next cycle: a write ran with the rail lifted by 0.198 V and an
       idle cycle by 0.221 V at fs, 1.40 V, low range, and the reads after them ran without
       lift. No bit failed, and the setup bench counted bits only.
     - high
     - BOOST_ACT takes the latched READ. The setup bench measures the rail in writes, at rest
       and in reads, and runs in CI. The low-range setup of RST_N, CEN and WEN is stated as
       4.5 ns, from the path into the control latches with BOOST included (bench passes from
       3.95 ns at ss and 3.80 ns at fs).
     - setup_low_errors, setup_low_write_lift, setup_low_rest_lift, setup_low_read_lift at
       4.5 ns, ss and fs; boost_interlock_write and boost_interlock_rest at 2.4 ns, fs (design
       notes, section 23, with the failing run before the fix)
   * - 32
     - The read energy left out the sequencer, which is co-simulated and draws nothing from
       VDD. Its routed netlist draws 0.13 to 0.23 pJ a cycle, so the 6 pJ row printed as met
       while the macro was over it.
     - high
     - The routed netlist is typed out as the kit's cells (flow/sequencer_netlist.py, checked
       against the flow's output in CI) and runs beside the co-simulation in the march and the
       energy bench, on the macro's VDD. The energy split has a sequencer line. With it the
       read energy is over 6 pJ, and read_energy stays open in signoff/pending.
     - read_energy, read_energy_margin (open); sequencer-cells-check in make check (design
       notes, section 25)
   * - 33
     - Replica cells 3 and 4 held q at VDDA in the low range with their pass gates on RWL, so
       they pulled RBL up against cells 1 and 2 (RBL floor 0.10 to 0.17 V) and drew 69 to
       118 uA from the boosted rail during every read.
     - medium
     - The count cells keep q low in both ranges and sit on RWLC, a decoder row driven only
       in normal-range reads.
     - replica bench figures rbl_floor_mv and replica_rail_ua; lift_min (design notes,
       section 24)
   * - 34
     - The read senses at full swing: SE fires 0.42 to 0.69 ns after the data bitline reaches
       50 mV, when the split has reached 1.43 to 1.46 V, so the model-agreement row compares
       two saturated splits and the precharge energy and access time pay for swing that the
       sense amplifier does not need.
     - medium
     - The march prints the largest split at SE, and rows hold it to half the supply in both
       ranges. Three attempts with more replica cells and a faster SE chain, and two earlier
       wordline ends, did not bring it under half the supply; the rows stay open with their
       figures. The model's agreement on an unsaturated figure belongs to the model work.
     - partial_swing_low, partial_swing_normal (open); design notes, sections 25 and 26
   * - 35
     - The model takes the sense-node split without mismatch (423.0 mV at ss) while the split
       bench gives 331.0 to 349.2 mV, so the printed bit-fail figures are optimistic.
     - medium
     - Not changed here. The model's sense-node split will come from its own mismatch runs.
     - open, model bench
   * - 36
     - The sense-amplifier bench drives SE with a 100 ps edge into one amplifier, against
       about 0.41 ns into 16 amplifiers in the macro, so the resolve rows are optimistic.
     - medium
     - Not changed here. The bench will take SE from the se_driver with its full load.
     - open, resolve_low and resolve_normal
   * - 37
     - The model and the replica and sense-amplifier benches take the boosted rail from a run
       without a read (0.203 V of lift at ss), against 0.185 V during a read in the march.
     - low
     - Not changed here. The rail will come from a run that reads.
     - open, model bench
   * - 38
     - An RBL detector in the control block that ends WLEN_N for the data rows still ends the
       wordline after SE at every corner (block bench of one read: 743 ps after SE at ss,
       1.40 V, low range, 228 ps at tt, 1.80 V), because WLEN_N drives 17 rows through one
       pull-up and the decoder adds three stages, so neither the split at SE nor the swing
       changes.
     - high
     - The detector and the separate replica enable were not adopted. Wordlines end at SE
       through done, as before, and the partial-swing rows stay open.
     - design notes, section 25; partial_swing_low, partial_swing_normal
   * - 39
     - With two replica cells in the low range the detector trips 363 ps after the wordline
       at ss, 1.40 V, already past the 258 ps at which the bitline reaches half the supply, so
       no wordline end from RBL can meet the sense-enable budget, and the budget left out the
       delay and spread of the path that ends the wordline.
     - medium
     - The budget states that the window cannot be met with this cell and bitline, and names
       the lever left (a slower bitline).
     - doc/architecture.md, section 3; design notes, section 26
   * - 40
     - RWL rose 60 ps after the data wordline at ss and fs and 36 ps before it at sf, 125 C,
       because RWL had a minimum NAND3 enable against the NAND4 of 17 rows.
     - low
     - No separate replica enable was kept, so RWL, RWLC and the data rows rise from one
       WLEN_N through identical rows of 32 gates each.
     - replica bench; march

2. Found sound
==============

The reviewers found the access budgets of both ranges, the bitline capacitance, the 50 mV
split floor, the header well and gate on VDDA, droop of the floating rail at sf, 125 C,
recovery before a write after a boosted read, bitline leakage at hot, and the run count of
the march sound.
