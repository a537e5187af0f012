# sram16x16

sram16x16 is a 256-bit single-port synchronous SRAM macro (16 words of 16 bits) on SKY130 for
an automotive body-control microcontroller. It works from 1.40 V to 1.98 V and from -40 C to
125 C. A replica bitline times every read. In the low supply range (1.40 V to 1.60 V) a
cap_mim_m3_1 capacitor lifts the array rail VDDA above VDD for the duration of a read, which
raises the read margin of the 6T cell (core boosting, after *Parametric Reliability of 6T-SRAM
Core Cell Arrays*, section 7.2.3). Writes and standby never see the lift.

Every analog block is hand-written SPICE on nfet_01v8, pfet_01v8 and cap_mim_m3_1. The
replica column, the sense-enable driver and each column's sense amplifier and precharge are
drawn and simulated in place from their extracted layouts. The sequencer is SystemVerilog,
co-simulated in ngspice through d_cosim and taken through the stock OpenROAD flow on
sky130hd. A Python model predicts the bit-fail probability from block simulations at each
corner.

## Block diagram

```
 CLK RST_N CEN WEN RANGE          A[3:0]                D[15:0]
  |    |    |   |    |              |                      |
 +v----v----v---v----v---+     +----v--------+   +---------v-----------+
 | sequencer (SV, cosim) |     | row_decoder |   | write_driver x16    |
 | READ WRITE LOW BOOST  |     | latches,    |   | latch, gated by WDRV|
 +----------+------------+     | NAND-NOR,   |   +---------+-----------+
            | levels           | WL drivers, |             | BL/BLB
 +----------v----------+       | RWL, DWL    |   +---------v-----------+
 | control             |-WLEN_N>  WL_OFF   |   | precharge x16       |
 | mode latches, WLEN, |<------------+     |   | bitcell 16x16 (VDDA)|
 | boost pulse,        |<--SE-----+        |RWL+---------+-----------+
 | precharge           |          |  +-----v---------+   | BL/BLB
 +--+-------------^----+          +--| se_driver     |  +v----------------+
    | BOOST_ACT   | BOOST_GO,        | RBL to SE/SEB |--| sense_amp x16   |
 +--v-------------+--+  HEADER_ON    +-----^---------+  | output_latch x16|--> Q[15:0]
 | boost             |                     | RBL        +-----------------+
 | header, clamp,    |--> VDDA       replica_column (VDDA)
 | MIM, plate driver |
 +-------------------+
```

## Results

The table below gives the worst figure of each row of the specification in the CI run of
commit abc4cbd (`.ci/run` on a clean clone with an empty HOME), whose values stand in
build/signoff/sram16x16/spec/values.csv. "Macro" figures are transistor runs of the whole
macro, with the replica column, se_driver, sense_amp and precharge simulated from their
extracted layouts and the other blocks as schematics with junction areas and estimated wire
loads. The read energy includes the routed sequencer, run on the kit's cells beside its
co-simulation. "Model" figures come from the bit-fail model, and "flow" figures from OpenSTA
on the routed sequencer. The macro ends SIGNOFF OPEN, with the bitline overshoot, the read
energy margin and the partial-swing rows open (signoff/pending), and the four drawn blocks
end SIGNOFF PASS.

| Row | Limit | Worst | Where | Source |
|-----|-------|-------|-------|--------|
| function_typical, march_normal, march_low | 0 bits | 0 | every corner, 1.40 to 1.98 V | macro |
| access_normal | at most 6 ns | 1.630 ns | ss, 1.62 V | macro |
| access_low (stretch 10 ns) | at most 15 ns | 4.778 ns | ss, 1.40 V | macro |
| split_mismatch, 50 samples | at least 50 mV | 1209.5 mV | ss, 1.40 V, sample 3 | macro |
| read_energy | at most 6 pJ | 5.974 pJ | tt, 1.80 V | macro |
| boost_rail | at most 1.98 V | 1.884 V | ff, 1.60 V | macro |
| fail_probability | at most 1e-6 | 4.6e-170, a Gaussian tail 27.8 sigma out | sf, 1.40 V | model |
| model_split_agreement | at most 15% | 6.77% | fs, 1.40 V | model against macro |
| vmin_stretch | at most 1.30 V | below 1.10 V | every corner | model |
| fail_probability_end_of_life | none | 4.2e-167, 27.5 sigma out | sf, 1.40 V | model |
| sequencer_bench, sequencer_reset | 0 | 0 failures, 0 unknown outputs | Icarus | RTL |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | 0, 0.457 ns, 0.325 ns | ss_n40C_1v40, ff_n40C_1v95 | flow |
| bitline_max (project row, open) | at most 1.98 V | 2.082 V | fs, 1.98 V | macro |
| read_energy_margin (project row, open) | at most 5.4 pJ | 5.974 pJ | tt, 1.80 V | macro |
| partial_swing_low, partial_swing_normal (project rows, open) | at most 0.5 of VDD | 1.025 and 0.969 | ff, 1.40 V and 1.62 V | macro |

The bit-fail probabilities are extrapolations. Each is the tail of Gaussians fitted to 50
mismatch samples of the sense-amplifier offset, the read noise margin and the cell read
current, evaluated far beyond the samples (27.8 sigma at sf), so they say that the margins
are wide, not how often a bit fails.

The project's own rows (lifts, hold, range changes, cell margins, the drawn blocks' rows) are
listed with their sources in section 4 of the datasheet (doc/datasheet.md), which has the
rest of the figures.

## Use

`signoff` is the sign-off command that this project needs (installed on the design machines,
`signoff help`). It judges every row of the specification on the benches of this project. Only
a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is on the list in signoff/pending, which CI prints.

```
make          # build the sequencer and run the march at tt at its five supply points
make check    # the whole CI: build, generated-file check, unit tests, signoff run
```

What the two cost on this machine (eight cores, 23 GB) is listed below.

| Command | Wall time | CPU | Memory |
|---------|-----------|-----|--------|
| make | 663 s on a fresh clone of commit 8796e5f, set by its longest march (tt, 1.40 V) | 2,967 s, 5 marches at once | about 12.2 GB, 2.43 GB a march |
| make check | 3,266 s (54.4 minutes) in the CI run above | 22,274 s | up to about 20 GB, seven whole-macro runs at once |

`make` ends with the figures of the five marches and exits with status 2 while the project
rows read_energy_margin and partial_swing are open, because `signoff sim` judges every row at
the corner and does not read signoff/pending. CI aims at 30 minutes of wall time and 12,000 s
of CPU, so that it still lands on a machine with two cores, and the last run missed both
(ci_budget in signoff/pending, design notes, sections 19 and 27). A whole-macro ngspice run
holds about 2.3 GB, and a march with the sequencer's cells 2.45 GB, so `make check` runs no
more than seven at once. A run that the kernel kills for memory ends with exit -9. The 21
march runs take 67% of the CPU of `make check` (15,002 s).

Other targets: `make split` and `make march CORNER=ss` run one bench at one corner, `make
model CORNER=ss` runs the bit-fail model at one corner, `make sequencer` runs the sequencer's
testbench and reset test, `make flow` its OpenROAD flow (about a minute on two threads),
`make sequencer-cells` types the routed sequencer out as the kit's cells from the flow's
netlist, and `make sequencer-cells-check` (part of `make check`) reruns the flow and fails
if cells/hier/sequencer_cells.sp differs from what it gives,
`make test` the unit tests, `make generated` rewrites the generated netlists and stimulus,
`make layout` draws the replica column, sense-enable driver, sense amplifier and precharge into
build/layout. Two targets run outside CI: `make crossings` runs every block bench at the
crossing corners (doc/crossings.md, about 45 minutes, one run at a time), and `make
characterise` the clock, setup and energy searches of the datasheet
(doc/characterisation_record.md, about 40 minutes, three whole-macro runs at once).

## Files

| Folder | Contents |
|--------|----------|
| cells/ | one leaf block a file; hier/ holds the column, array and macro levels and the sequencer bridge |
| rtl/ | sequencer and its co-simulation wrapper |
| benches/ | ngspice decks, their stimulus, the measurement code and the sequencer's testbenches |
| model/ | bit-fail model and its block decks |
| flow/ | OpenROAD configuration, SDC and run script of the sequencer, and the script that types its routed netlist out as kit cells |
| layout/ | the drawn core, one KLayout script a block group |
| signoff/ | configuration of the macro and of each drawn block, the copied limits, pending items |
| crossings/ | configuration and runner of the crossing corners, outside CI |
| characterise/ | clock, setup and energy searches for the datasheet and the CPU accounting of a command, outside CI |
| tests/ | unit tests, their inputs in cases/, planted faults in faults/ |
| doc/ | datasheet, read-path architecture, design review, design notes, crossing and characterisation records, plots |

cells/row_decoder.sp, cells/replica_column.sp, cells/hier/column.sp, cells/hier/array.sp and
the benches' .inc files are typed out by the scripts beside them (cells/gen_row_decoder.py,
cells/gen_replica_column.py, cells/hier/gen_hier.py, benches/pattern.py), and
cells/hier/sequencer_cells.sp by flow/sequencer_netlist.py from the flow's routed netlist. CI
checks that they equal what the scripts write. doc/crossings_record.md
and doc/characterisation_record.md are written by crossings/report.py and
characterise/report.py.

## Tools

ngspice 45 with KLU and the Icarus shim of d_cosim, Icarus Verilog 13, the OpenROAD flow
scripts under FLOW_HOME with OpenROAD, OpenSTA and Yosys, KLayout's Python module, Python 3
with NumPy, matplotlib and pytest, and the sky130A kit under PDK_ROOT. .ci/run installs the
Python packages and stops if a tool or setting is missing.
