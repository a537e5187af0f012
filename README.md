# sram16x16

sram16x16 is a 256-bit single-port synchronous SRAM macro (16 words of 16 bits) on SKY130 for
an automotive body-control microcontroller. It works from 1.40 V to 1.98 V and from -40 C to
125 C. A replica bitline times every read. In the low supply range (1.40 V to 1.60 V) a
cap_mim_m3_1 capacitor lifts the array rail VDDA above VDD for the duration of a read, which
raises the read margin of the 6T cell (core boosting, after *Parametric Reliability of 6T-SRAM
Core Cell Arrays*, section 7.2.3). Writes and standby never see the lift.

Every analog block is hand-written SPICE on nfet_01v8, pfet_01v8 and cap_mim_m3_1. The
sequencer is SystemVerilog, co-simulated in ngspice through d_cosim.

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

The table below gives the figures of the sign-off runs named in its last column. The datasheet
in doc/datasheet.md has the rest.

Every figure is from the schematic (transistors with junction areas and estimated wire
loads) and comes from one CI run of commit 3049709 (`.ci/run` on a clean clone, `signoff run signoff/sram16x16.toml`), whose worst values stand in
build/signoff/sram16x16/spec/values.csv. The sign-off verdict of that run is SIGNOFF OPEN: every
row below is met, and the open items are the parts not built yet (signoff/pending).

| Row | Limit | Worst | Where |
|-----|-------|-------|-------|
| function_typical, march errors | 0 bits | 0 | tt, 1.80 V |
| march_normal, march errors | 0 bits | 0 | every corner, 1.62 and 1.98 V |
| march_low, march errors | 0 bits | 0 | every corner, 1.40 and 1.60 V |
| access_normal | at most 6 ns | 1.336 ns | ss, 1.62 V |
| access_low | at most 15 ns | 4.198 ns | ss, 1.40 V |
| access_low_stretch | at most 10 ns | 4.198 ns | ss, 1.40 V |
| split_mismatch, 50 samples | at least 50 mV | 1155 mV | ss, 1.40 V, sample 29 |
| read_energy | at most 6 pJ | 5.533 pJ | tt, 1.80 V |
| boost_rail | at most 1.98 V | 1.890 V | ff, 1.60 V |
| lift_min (project) | at least 0.15 V | 0.213 V | ss, 1.40 V |
| write_lift_max (project) | at most 0.02 V | 2.4 mV | sf, 1.60 V |
| rest_lift (project) | at most 0.02 V | 0.1 mV | tt, 1.40 V |
| q_hold_low, q_hold_normal (project) | 0 bits | 0 | every corner, 1.40 V and 1.98 V |

The march at the typical corner, from the same run, gives the figures below at its five supply
points.

| Supply | Range | Errors | Access | Read energy | Least lift | Write lift |
|--------|-------|--------|--------|-------------|------------|------------|
| 1.62 V | normal | 0 | 1.095 ns | 4.43 pJ | | |
| 1.80 V | normal | 0 | 0.896 ns | 5.53 pJ | | |
| 1.98 V | normal | 0 | 0.772 ns | 6.78 pJ | | |
| 1.40 V | low | 0 | 3.071 ns | 5.24 pJ | 0.231 V | 1.3 mV |
| 1.60 V | low | 0 | 2.244 ns | 6.92 pJ | 0.264 V | 2.0 mV |

The bit-fail model, the sequencer bench, its reset test and flow, the drawn blocks and the
planted faults are not built yet, so their rows are not measured. The whole `.ci/run` took
3,563 s of wall time on eight cores.

## Use

`signoff` is the sign-off command that this project needs (installed on the design machines,
`signoff help`). It judges every row of the specification on the benches of this project. Only
a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is on the list in signoff/pending, which CI prints.

```
make          # build the sequencer and run the march at tt at its five supply points
make check    # the whole CI: build, generated-file check, unit tests, signoff run
```

Other targets: `make split` and `make march CORNER=ss` run one bench at one corner, `make test`
runs the unit tests, `make generated` rewrites the generated netlists and stimulus, `make layout`
draws the replica column, sense-enable driver, sense amplifier and precharge into build/layout,
and `make crossings` runs every block bench at the crossing corners outside CI (doc/crossings.md).

## Files

| Folder | Contents |
|--------|----------|
| cells/ | one leaf block a file; hier/ holds the column, array and macro levels and the sequencer bridge |
| rtl/ | sequencer and its co-simulation wrapper |
| benches/ | ngspice decks, their stimulus and the measurement code |
| layout/ | the drawn core, one KLayout script a block group |
| signoff/ | configuration of the macro and of each drawn block, the copied limits, pending items |
| crossings/ | configuration and runner of the crossing corners, outside CI |
| tests/ | unit tests of the measurement code, their inputs in cases/, planted faults in faults/ |
| doc/ | datasheet, design review, design notes, plots |

cells/row_decoder.sp, cells/hier/column.sp, cells/hier/array.sp and the benches' .inc files are
typed out by the scripts beside them (cells/gen_row_decoder.py, cells/hier/gen_hier.py,
benches/pattern.py). CI checks that they equal what the scripts write.

## Tools

ngspice 45 with KLU and the Icarus shim of d_cosim, Icarus Verilog 13, Python 3 with NumPy,
matplotlib and pytest, and the sky130A kit under PDK_ROOT. .ci/run installs the Python packages.
