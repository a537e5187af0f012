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

RESULTS_TABLE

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
runs the unit tests, `make generated` rewrites the generated netlists and stimulus.

## Files

| Folder | Contents |
|--------|----------|
| cells/ | one leaf block a file; hier/ holds the column, array and macro levels and the sequencer bridge |
| rtl/ | sequencer and its co-simulation wrapper |
| benches/ | ngspice decks, their stimulus and the measurement code |
| signoff/ | configuration, the copied limits, pending items |
| tests/ | unit tests of the measurement code, cases/ |
| doc/ | datasheet, design review, design notes, plots |

cells/row_decoder.sp, cells/hier/column.sp, cells/hier/array.sp and the benches' .inc files are
typed out by the scripts beside them (cells/gen_row_decoder.py, cells/hier/gen_hier.py,
benches/pattern.py). CI checks that they equal what the scripts write.

## Tools

ngspice 45 with KLU and the Icarus shim of d_cosim, Icarus Verilog 13, Python 3 with NumPy,
matplotlib and pytest, and the sky130A kit under PDK_ROOT. .ci/run installs the Python packages.
