# sram16x16 datasheet

## 1. Description


sram16x16 is a 256-bit single-port synchronous SRAM (16 words of 16 bits) on SKY130 for
automotive body control. It reads and writes from 1.40 V to 1.98 V and from -40 C to 125 C.
A replica bitline times every read. In the low supply range a cap_mim_m3_1 capacitor lifts
the array rail VDDA above VDD while a read is in progress, which raises the read margin of
the 6T cell (core boosting, after *Parametric Reliability of 6T-SRAM Core Cell Arrays*,
section 7.2.3). Writes and standby run at VDD, so write margin and pull-up stress are kept.

The array has no column multiplexer. A word is one row of 16 cells, so every access is a
full-row access and no cell is half-selected.

The replica column, the sense-enable driver and each column's sense amplifier and precharge
are drawn. Their extracted netlists (capacitance only) are simulated in place in the macro,
and the other blocks are schematics with junction areas and estimated wire loads. The
sequencer is SystemVerilog, co-simulated in the macro's benches and taken through the stock
OpenROAD flow on sky130hd. A Python model predicts the bit-fail probability from block
simulations that it makes at each corner.

## 2. Pins


The macro pins are listed below. Every input but RANGE must be stable from its setup time
before the rising clock edge until 0.3 ns after it. The setup time is 0.6 ns for A and D, and
for RST_N, CEN and WEN 2.4 ns in the normal range and 4.5 ns in the low range (section 5.2).

| Pin     | Direction | Function |
|---------|-----------|----------|
| CLK     | input     | clock; the rising edge starts an access |
| RST_N   | input     | sequencer reset, active low; no access while low |
| CEN     | input     | chip enable, active low |
| WEN     | input     | write enable, active low (write when CEN is low) |
| RANGE   | input     | supply range: 1 for 1.40 V to 1.60 V, 0 for 1.62 V to 1.98 V |
| A[3:0]  | input     | word address |
| D[15:0] | input     | write data |
| Q[15:0] | output    | read data, held until the next read |
| VDD     | supply    | 1.40 V to 1.98 V |
| VSS     | ground    | |

A new RANGE must be set up before a rising edge at which CEN is high, and an access may
start at the next edge. The sequencer samples RANGE into LOW at every rising edge, so an
access at the edge that samples a changed RANGE would run in the old range. RANGE = 1 above
1.60 V and RANGE = 0 below 1.62 V are outside the operating conditions. With RANGE = 1 at
1.98 V the boost lifts VDDA to 2.33 V at ff, -40 C, past the 1.98 V the devices are run at.

## 3. Operation


### 3.1 Read, normal range

The sequencer decodes CEN and WEN into the levels READ and WRITE before the edge. While CLK
is low and WL_OFF is high, the address, data and mode latches are transparent. The rising
edge closes them, turns the precharge off and raises WLEN. The addressed wordline and the
replica wordlines RWL and RWLC rise together. Four replica cells discharge RBL, two on RWL and
two on RWLC, which fires the sense-enable chain. SE isolates the bitlines from the sense amplifiers, fires them and ends
WLEN. The output latch listens to the sense-amplifier nodes only while SE is high, so Q
changes only on a read and holds through writes and precharge.

### 3.2 End of an access

A dummy wordline, driven from WLEN like a data row and loaded like one, returns WL_OFF once
every wordline is down. Precharge restarts on WL_OFF after a finished read or a falling
clock, and the input latches reopen only when CLK is low and WL_OFF is high.

### 3.3 Read, low range

The sequencer gives BOOST as an enable level, set up before the edge from READ and the
sampled RANGE. The control block latches it and starts the boost pulse BOOST_ACT from the
buffered clock. The boost block turns the header off, then drives the bottom plate of the
lift capacitor from VSS to VDD, which lifts VDDA. BOOST_GO, sensed from the plate, releases
the wordline. RWLC stays low in this range, so only the two replica cells on RWL discharge
RBL, which moves SE later for the lower cell current. Every replica cell holds its storage
node low, so none of them pulls RBL up, and RBL reaches ground in every read. BOOST_ACT ends once the read is done and every wordline is down, the
plate falls at once, and the header turns on after a fixed delay. The lift therefore lasts
for the read alone, whatever the clock-high time. BOOST_ACT also requires the latched READ,
so a BOOST level that missed its latch cannot lift the rail in a write or an idle cycle.

### 3.4 Write

The wordline rises as for a read and RWL stays low. The write drivers pull one bitline of
each column to VSS while WLEN is high, and the wordline ends at the falling clock edge. A
write wordline waits for HEADER_ON, so a write never meets a lifted rail.

### 3.5 Reset and power-up

While RST_N is low the sequencer holds READ, WRITE and BOOST low, and LOW follows RANGE.
Cells power up in unknown states, so every bench writes before it reads.

## 4. Characteristics

The characteristics below come from the CI run of commit abc4cbd (`.ci/run` on a clean clone, `signoff run signoff/sram16x16.toml`), unless the row names another source. The macro
benches simulate transistors throughout, with the replica column, se_driver, sense_amp and
precharge from their extracted layouts and the other blocks as schematics with junction areas
and estimated wire loads (source "macro"). The block benches of the bitcell and the boost
simulate their schematics (source "schematic"), the drawn blocks' own configurations their
extracted layouts alone (source "extracted"), and the bit-fail figures come from the model
of section 7 (source "model"). Each figure is the worst over the five corners listed at the
end of this section and the supply points given.

| Parameter | Condition | Limit | Value | Unit | Source |
|-----------|-----------|-------|-------|------|--------|
| Bit errors, checkerboard, inverse and unique words | all corners, 1.40 to 1.98 V | 0 | 0 | bits | macro |
| Read access, normal range | 1.62 and 1.98 V | at most 6 | 1.630 (ss, 1.62 V) | ns | macro |
| Read access, low range | 1.40 and 1.60 V | at most 15 (stretch 10) | 4.778 (ss, 1.40 V) | ns | macro |
| Bitline split at sense enable, 50 mismatch samples | ss, 1.40 V, -40 C | at least 50 | 1209.5 (sample 3) | mV | macro |
| Sense-node split at sense enable, 50 mismatch samples | ss, 1.40 V, -40 C | at least 90 | 278.5 (sample 3) | mV | macro |
| Read energy per word, sequencer included | tt, 1.80 V, 27 C | at most 6 | 5.974 | pJ | macro |
| Read energy per word, 10% margin (project row, open) | tt, 1.80 V, 27 C | at most 5.4 | 5.974, open | pJ | macro |
| Highest boosted rail | ff, 1.60 V, -40 C | at most 1.98 | 1.884 | V | macro |
| Bit-fail probability, fresh devices | 1.40 V, low range, all corners | at most 1e-6 | 4.6e-170 (sf), 27.8 sigma, extrapolated from 50 samples | | model |
| Model split against the transistors | 1.40 V, low range, all corners | at most 15 | 6.77 (fs) | % | model |
| Supply at a bit-fail probability of 1e-6 (stretch) | all corners | at most 1.30 | below 1.10 | V | model |
| Bit-fail probability after a 30 mV pull-up shift | 1.40 V, low range, all corners | none | 4.2e-167 (sf), 27.5 sigma, extrapolated from 50 samples | | model |
| Least lift during a read | low range, all corners | at least 0.15 | 0.208 (ss, 1.40 V) | V | macro |
| Highest lift during a write | low range, all corners | at most 0.02 | 0.0030 (ff, 1.60 V) | V | macro |
| Bit errors and lifts with inputs 4.5 ns before the edge | ss and fs, 1.40 V, low range | 0, write and rest at most 0.02, read at least 0.15 | 0, 0.0012, 0.0012, 0.207 (ss) | bits, V | macro |
| Write and rest lift with inputs 2.4 ns before the edge, BOOST missing its latch | fs, 1.40 V, low range | at most 0.02 | 0.0012 and 0.0012 | V | macro |
| Bitline split at sense enable, nominal, as a fraction of VDD (project rows, open) | all corners, both ranges | at most 0.5 | 1.025 (ff, 1.40 V) and 0.969 (ff, 1.62 V), open | | macro |
| Lift 10 ns after the read wordline falls, 500 ns clock high | 1.40 V, all corners | at most 0.02 | 0.0001 | V | macro |
| Q bits lost in a 500 ns write after a read | 1.40 and 1.98 V, all corners | 0 | 0 | bits | macro |
| Bit errors, inputs changing 0.1 ns after the edge | 1.98 V, all corners | 0 | 0 | bits | macro |
| Bit errors and highest rail over RANGE changes at idle edges | 1.60 V, all corners | 0, at most 1.98 | 0, 1.883 (ff) | bits, V | macro |
| Highest bitline, against the 1.98 V device limit | fs, 1.98 V, -40 C | at most 1.98 | 2.082, open | V | macro |
| Cell read current, BL at VDD, least lift | 1.40 V, low range, all corners | at least 40 | 109.3 (ss) | uA | schematic |
| Read noise margin, mean less 3 sigma, 50 samples | sf, 1.62 V and 1.40 V (low range), 125 C | at least 0 | 254.2 and 292.6 | mV | schematic |
| Write margin, mean less 3 sigma, 50 samples | fs, 1.40 V, -40 C | at least 0 | 249.2 | mV | schematic |
| Least lift and highest rail of the boost block | ss, 1.40 V and ff, 1.60 V | at least 0.15, at most 1.98 | 0.204, 1.880 | V | schematic |
| Replica delay spread, 50 samples, one sigma | ss, 1.40 V, low range | at most 0.13 | 0.018 | ns | extracted |
| Least RBL and replica rail current while RWL is high | 1.40 V, low range, all corners | at most 20 and 5 | 0.011 (sf) and 0.49 (fs) | mV, uA | extracted |
| RBL to SE, low range and normal range | ss, 1.40 V and 1.62 V | at most 0.8 and 0.6 | 0.418 and 0.257 | ns | extracted |
| SE rise time into about 90 fF | ss, 1.40 V | at most 0.8 | 0.412 | ns | extracted |
| Sense-amplifier offset, 50 samples, one sigma | ss, 1.40 V | at most 15 | 11.9 | mV | extracted |
| Sense-amplifier resolve time, 1.62 V and 1.40 V | all corners | at most 0.3 and 0.5 | 0.129 and 0.181 (fs) | ns | extracted |
| Precharge recovery after a full-swing write | 1.40 V, all corners | at most 1.0 | 0.940 (ss) | ns | extracted |

The read access over all normal-range points runs from 0.730 ns (ff, 1.98 V) to 1.630 ns
(ss, 1.62 V), and over the low-range points from 2.097 (ff, 1.60 V) to 4.778 (ss, 1.40 V).
The bit-fail probabilities are extrapolations. Each is the tail of Gaussians fitted to 50
mismatch samples, taken 27.8 sigma out at sf and further at the other corners (section 7),
so they show wide margins and not a measured failure rate. The
split is close to the full supply at every sample, because a bitline of 16 cells (about
28 fF) discharges within about 0.3 ns of the wordline while the replica and sense-enable
chain take longer. The nominal split at SE of column 0 is listed for every point in section
6.1, and the rows that hold it to half the supply stay open (design notes, section 26). The highest bitline misses its row by 0.1 V, because PCHG_N couples
the PMOS-precharged bitlines above VDD as the precharge turns off. Three mends were tried
(design notes, section 9), and the row stays open in signoff/pending with its best figure.
RANGE = 1 at 1.98 V, outside the operating conditions, lifts VDDA to 2.329 V at ff, -40 C.

The corners are listed below.

| Corner | Process | Temperature | Passives |
|--------|---------|-------------|----------|
| tt | typical | 27 C | typical |
| ss | slow | -40 C | res high, cap low |
| ff | fast | -40 C | res low, cap high |
| sf | fast nfet, slow pfet | 125 C | typical |
| fs | slow nfet, fast pfet | -40 C | typical |

The crossings of process, temperature, supply and passives that these corners do not hold
were run outside CI for every block bench (doc/crossings.md).

## 5. Timing


### 5.1 Clock

A read must have reset its wordline before the clock falls, so the clock-high time covers a
whole read, and in the low range also the lift of VDDA that comes before the wordline. The
clock-low time covers the end of a write, whose wordline ends at the falling edge, and the
precharge of the bitlines before the next edge. The clock limits of each range are listed
below. They hold at every locked corner at the lowest supply of the range.

| Parameter | Normal range, 1.62 to 1.98 V | Low range, 1.40 to 1.60 V | Unit |
|-----------|------------------------------|---------------------------|------|
| Clock-high time, minimum | 1.77 | 5.12 | ns |
| Clock-low time, minimum | 1.69 | 2.88 | ns |
| Clock period, minimum | 3.46 | 8.00 | ns |

Each limit is the shortest passing time of a bisection at ss, -40 C (1.62 V in the normal
range, 1.40 V in the low range) plus a margin of 0.25 ns in the normal range and 0.5 ns in
the low range. The clock-high time was searched with 5 ns of clock low, and the clock-low
time with the clock-high limit of the table. A run passes with zero bit errors, every read
wordline below VDD/2 before the clock falls through VDD/2, and at most 20 mV of lift on VDDA
while a write wordline is high. The bounds found at ss are listed below.

| Range | Searched | Held | Passes at | Fails at | Read access at the pass |
|-------|----------|------|-----------|----------|-------------------------|
| normal, 1.62 V | clock high | 5 ns of clock low | 1.516 ns | 1.469 ns, wordline up at the falling edge | 1.628 ns |
| normal, 1.62 V | clock low | 1.766 ns of clock high | 1.438 ns | 1.400 ns, 16 bit errors | 1.786 ns |
| low, 1.40 V | clock high | 5 ns of clock low | 4.617 ns | 4.547 ns, wordline up at the falling edge | 4.829 ns |
| low, 1.40 V | clock low | 5.117 ns of clock high | 2.375 ns | 2.300 ns, 56 bit errors | 4.884 ns |

The other four locked corners (tt, ff, sf, fs) pass at the limits of the first table at
1.62 V and at 1.40 V, so no locked corner is worse than ss. Note that reads at ss still
returned the right word with 1.0 ns of clock high in the normal range and 3.0 ns in the low
range, with the wordline still up as the clock fell. The clock-high limits therefore come
from the wordline reset, not from bit errors. The clock-low limits come from bit errors, and
the read access grows as the clock-low time nears its limit.

### 5.2 Setup and hold

Every input but RANGE is captured by latches that close at the rising clock edge. The input
timing is listed below.

| Parameter | Pins | Minimum | Unit |
|-----------|------|---------|------|
| Setup time before the rising edge | A[3:0], D[15:0] | 0.6 | ns |
| Setup time before the rising edge, normal range | RST_N, CEN, WEN | 2.4 | ns |
| Setup time before the rising edge, low range | RST_N, CEN, WEN | 4.5 | ns |
| Hold time after the rising edge | RST_N, CEN, WEN, A[3:0], D[15:0] | 0.3 | ns |
| Setup of RANGE | RANGE | one clock cycle, before an idle edge (section 2) | |

The setup search moves every input but RANGE together, tsu before the edge that samples it,
with the bench clock of each range (10 ns with 5 ns high in the normal range, 20 ns with
15 ns high in the low range). Setup is taken at ss at the lowest supply of each range, where
a late input is slowest, and at ff at the highest supply of each range, where the clock
closes the latches earliest. A run passes with zero bit errors. The bounds of each bisection
are listed below.

| Corner | Supply | Range | Passes at | Fails at | Margin to 0.6 ns |
|--------|--------|-------|-----------|----------|------------|
| ss | 1.40 V | low | 0.375 ns | 0.350 ns | 0.225 ns |
| ss | 1.62 V | normal | 0.350 ns | 0.300 ns | 0.250 ns |
| ff | 1.98 V | normal | 0.300 ns | 0.250 ns | 0.300 ns |
| ff | 1.60 V | low | 0.300 ns | 0.250 ns | 0.300 ns |

The hold time comes from the holdtime bench at ff, -40 C, 1.98 V, where the inputs are
fastest against the clock. The macro reads back without error with every input changing
0.05 ns after the edge and loses 36 bits at 0 ns (`signoff sim signoff/sram16x16.toml holdtime --corner ff --at vdd=1.98 --at
low_range=0 --at tin=0.05n`, and the same with `--at tin=0`, on the work tree of section
8.3, 95 s of CPU each). The 0.3 ns hold time therefore keeps at least 0.25 ns of margin.

The pin groups were not searched apart, so the setup time is that of the slowest group. In
the failing runs both a write at a new address and the first read after a write were lost.
RST_N, CEN and WEN reach the control latches through the sequencer model, whose READ and
WRITE bridges carry the shortest routed delays of its flow at ff (246 ps rising and 175 ps
falling) so that hold races show. At ss_n40C_1v40 the longest routed delay from these pins to
READ and WRITE is 1.977 ns (WRITE rising, flow bench of the same CI run as section 4), so
these pins need up to 1.73 ns more setup than the bench shows, and 2.4 ns is stated for the
normal range.

In the low range the same pins also reach the control block's BOOST latch. The sequencer
model delays BOOST by 3.476 ns after any input change, and the longest routed path from them
to BOOST is 2.249 ns at ss_n40C_1v40 (CEN rising, `python3 flow/run.py`). A BOOST that misses
its latch cannot lift a write or an idle cycle, because BOOST_ACT also needs the latched READ,
but the read then runs without lift. The setup bench therefore passes only with 0 bit errors,
at least 0.15 V of lift in every read and no more than 20 mV of lift in any write or idle
cycle. A bisection at 1.40 V passed from 3.95 ns at ss and 3.80 ns at fs, and failed at 3.90
and 3.75 ns with the reads after a write or an idle cycle unboosted (design notes, section
23), so 4.5 ns is stated. The rows setup_low_errors, setup_low_write_lift, setup_low_rest_lift
and setup_low_read_lift hold ss and fs at 4.5 ns. RANGE
reaches only the sequencer register, whose setup to the idle edge is met with 0.457 ns of
slack at the slow corner of the flow (section 10).

### 5.3 Source of the figures

Every figure of this section and the energy split of section 6 are from transistors: the schematic with junction areas and
estimated wire loads, with the replica column, se_driver, sense_amp and precharge simulated
from their extracted layouts, and the sequencer as its co-simulated model. The runs were made
by `python3 characterise/run.py period setup energy` (the body of `make characterise`) on the
work tree on top of commit b5f3db7, each a call of `signoff sim characterise/timing.toml BENCH
--corner C --at vdd=V --at low_range=R` with tsu, or tcyc and thigh, added. Every run, with
its command, figures, wall and CPU time, is listed in the record *Characterisation runs*. The
CPU time of each kind of run is listed below. Three runs went at once, each on one ngspice
thread, and the wall time of every run was within 1 s of its CPU time.

| Run | Simulated time | Runs | CPU, mean | CPU, longest |
|-----|----------------|------|-----------|--------------|
| setup, normal range | 125 ns | 12 | 96 s | 107 s |
| setup, low range | 245 ns | 13 | 121 s | 130 s |
| period, normal range | 43 to 95 ns | 20 | 82 s | 103 s |
| period, low range | 69 to 209 ns | 21 | 94 s | 123 s |
| energy, normal range | 105 ns | 1 | 80 s | 80 s |
| energy, low range | 205 ns | 1 | 92 s | 92 s |

The curves below are drawn by doc/plots/characterise_plots.py from the same records. The
first shows the bit errors of the setup search at each point. The two ff points coincide.

![Setup search](plots/setup_search.png)

The second shows the read wordline margin (clock fall less wordline fall) of the clock-high
search at ss. Runs with bit errors are marked with a cross.

![Clock-high search](plots/period_search.png)

## 6. Read energy

Read energy is the charge drawn from VDD over one read cycle, including the precharge that
follows the read, times VDD. It includes the routed sequencer, which the march runs on the
kit's cells beside its co-simulation. The march gives it at every corner and supply point, as
listed below from the CI run of commit abc4cbd (`.ci/run` on a clean clone, `signoff run
signoff/sram16x16.toml`).

| Corner | 1.40 V, low | 1.60 V, low | 1.62 V | 1.80 V | 1.98 V |
|--------|------|------|------|------|------|
| tt | 5.48 | 7.26 | 4.79 | 5.97 | 7.30 |
| ss | 5.21 | 6.92 | 4.68 |  | 7.16 |
| ff | 5.50 | 7.29 | 4.63 |  | 7.08 |
| sf | 5.59 | 7.40 | 4.87 |  | 7.47 |
| fs | 5.47 | 7.24 | 4.78 |  | 7.27 |

The figures are in pJ per read.

The energy bench splits it by block. It reads words 3 and 12 in turn, so every bitline
pair and every Q bit flips at each read, and its macro is a copy of the netlist, made by
characterise/branch_macro.py at run time, that feeds each top-level block from VDD through its
own 0 V source. The split at the typical corner is listed below, in pJ per read, from
`signoff sim characterise/timing.toml energy --corner tt --at vdd=1.80 --at low_range=0` and
the same at 1.40 V in the low range, run on commit 8796e5f, whose circuits are those of the
CI run above.

| Block | Contents | tt, 1.80 V, normal range | tt, 1.40 V, low range |
|-------|----------|--------------------------|-----------------------|
| array | precharge, write drivers, sense amplifiers, output latches and Q loads of 16 columns | 2.984 | 1.783 |
| control | clock buffer, mode latches, WLEN, precharge control, BOOST_ACT | 1.475 | 0.959 |
| row_decoder | address latches, predecoders, wordline, RWL, RWLC and dummy-row drivers | 0.693 | 0.352 |
| se_driver | RBL detector, SE and SEB drivers | 0.582 | 0.336 |
| boost | header, plate driver and lift capacitors, and through the header the array rail VDDA with every cell and replica cell | 0.000 | 1.899 |
| sequencer | the routed sequencer on the kit's cells | 0.135 | 0.081 |
| total | | 5.870 | 5.409 |

The blocks add up to the energy drawn from the supply source within 0.001 pJ. In the
low range the boost takes 35% of the read energy, because the plate driver charges the
four lift units to VDD at every read and the header then restores the charge that the
lifted rail gave to the cells. The other blocks draw roughly in proportion to the square of
the supply. The total differs from the march figure (section 4), which averages over the
reads of the march, where fewer Q bits change in the unique-word pass. Against the split
before the replica rows were scaled and the sequencer was added (commit 17b0c97: 5.884 and
5.653 pJ), the row decoder draws 0.17 pJ less at 1.80 V and the boost 0.20 pJ less at 1.40 V,
where the replica column no longer drains the lifted rail (design notes, sections 24 and 25).
The bar chart below is from the earlier characterisation run and has no sequencer bar.

The co-simulated sequencer draws nothing from VDD, so the march and the energy bench run a
copy of its routed netlist on the kit's standard cells beside it (cells/hier/sequencer_cells.sp,
typed out from the flow's final netlist by flow/sequencer_netlist.py). The copy takes the same
pins, runs from the macro's VDD and drives copies of the control block's latch inputs. Its
charge is in every read-energy figure of this section and of section 4, and the energy bench
gives it a line of its own. The kit's cells carry no junction areas and the routed wires are
left out, so the sequencer's share is low. OpenSTA on the routed sequencer gives 28.0 uW at
tt_025C_1v80 and 100 MHz with every input toggling once in ten cycles, or about 0.28 pJ a
cycle (flow bench, section 10).

![Read energy by block](plots/read_energy_split.png)

### 6.1 Bitline split at sense enable

The split of column 0's bitlines when SE crosses half the supply, the largest over the reads
of the march, is listed below in mV from the same CI run, with its fraction of VDD in
brackets. The high bitline sits above VDD after the precharge turns off, so the split can
exceed the supply. The read senses at full swing at every point (section 3 of
doc/architecture.md), and the rows partial_swing_low and partial_swing_normal, which hold the
fraction to 0.5, stay open.

| Corner | 1.40 V, low | 1.60 V, low | 1.62 V | 1.80 V | 1.98 V |
|--------|------|------|------|------|------|
| tt | 1370 (0.98) | 1523 (0.95) | 1362 (0.84) | 1481 (0.82) | 1594 (0.81) |
| ss | 1433 (1.02) | 1618 (1.01) | 1538 (0.95) |  | 1743 (0.88) |
| ff | 1434 (1.02) | 1621 (1.01) | 1570 (0.97) |  | 1861 (0.94) |
| sf | 1339 (0.96) | 1503 (0.94) | 1344 (0.83) |  | 1574 (0.79) |
| fs | 1348 (0.96) | 1502 (0.94) | 1298 (0.80) |  | 1551 (0.78) |

## 7. Bit-fail model

The bit-fail probability is predicted by a Python model (model/) from block simulations that
it makes itself at the corner of the sign-off run, through the corner's models and the cell
netlists, with the drawn blocks extracted. It runs as the bench `model` of
signoff/sram16x16.toml at 1.40 V in the low range (`make model CORNER=ss` runs one corner).
The block runs are listed below.

| Run | Circuit | Result |
|-----|---------|--------|
| boost | boost block on the counted rail load | VDDA after BOOST_GO |
| cell current | one bitcell holding 0, BL swept from above VDD to 0 | I(V) at that rail, wordline at VDD |
| bitline load | one column, wordlines low, a 50 uA sink after precharge | C(V) and the level the bitline starts from |
| interval | wordline driver copies, replica column, se_driver, one column | T from the wordline to SE, both at half supply |
| sense node | one column with BL forced to the predicted waveform | sense-node split at SE |
| offset | 50 sense amplifiers, mismatch on, bisection on the input split | Gaussian of the input offset |
| noise margin | 50 half-cell pairs cut from the netlist's bitcell, fresh and with the pull-up 30 mV weaker | Gaussian of the largest square of the butterfly |
| cell spread | 50 bitcells with BL at VDD, mismatch on | relative sigma of the read current |

The bitline split at SE comes from integrating C(V) dV/dt = -I(V) from the starting level over
T, and is compared with the model's own run of the whole macro's split deck at that corner
with mismatch off (the split bench, stopped at the falling clock edge of the read). The
amplifier sees the split at its own nodes after the PMOS isolation, which is about a third of
the bitline split here, so the offset is set against the sense-node split S:

    P_sense = Q((S - |mu_offset|) / sqrt(sigma_offset^2 + sigma_S^2))
    P_rnm   = Q(mu_rnm / sigma_rnm)
    P       = 1 - (1 - P_sense)(1 - P_rnm)

where sigma_S carries the spread of the cell read current into S through the sensitivity of
the split to the current. The tails are evaluated in log space. The end-of-life figure repeats
P_rnm with the pull-up threshold 30 mV higher. The sweep repeats every block run at 1.40, 1.30,
1.20 and 1.10 V in the low range with the same mismatch draws, and vmin is where log10 P
crosses -6.

The figures at each corner are listed below, from the CI run of commit abc4cbd (`.ci/run` on a clean clone, `signoff run signoff/sram16x16.toml`). The transistor split is the mean
of the 16 columns of the model's own whole-macro run.

| Corner | Rail | T | I at VDD | C | Split, model | Split, transistors | Error | S | Offset | Read noise margin | P | P, end of life | Sigma of P | Sigma of P, end of life |
|--------|------|---|----------|---|--------------|--------------------|-------|---|--------|-------------------|---|----------------|------------|-------------------------|
| tt | 1.621 | 0.461 | 122.9 | 28.4 | 1420.8 | 1354.7 | 4.88 | 454.2 | 1.0, 12.0 | 439.8, 13.2 | 2.33e-244 | 9.33e-242 | 33.36 | 33.18 |
| ss | 1.604 | 0.675 | 110.6 | 28.1 | 1454.4 | 1431.5 | 1.60 | 386.9 | 0.7, 11.8 | 455.5, 13.5 | 4.08e-233 | 4.08e-233 | 32.58 | 32.58 |
| ff | 1.624 | 0.422 | 172.1 | 26.9 | 1458.7 | 1430.6 | 1.96 | 464.2 | 1.2, 12.0 | 439.0, 12.8 | 3.97e-259 | 6.49e-257 | 34.37 | 34.22 |
| sf | 1.628 | 0.414 | 128.4 | 27.6 | 1397.4 | 1324.1 | 5.54 | 438.2 | 1.8, 11.8 | 361.6, 13.0 | 4.61e-170 | 4.20e-167 | 27.77 | 27.53 |
| fs | 1.602 | 0.497 | 111.7 | 29.5 | 1412.7 | 1323.1 | 6.77 | 495.1 | 0.7, 12.1 | 488.9, 14.0 | 1.43e-232 | 1.43e-232 | 32.54 | 32.54 |

The units are V, ns, uA, fF, mV, mV, %, mV, mV (mean and sigma) and mV (mean and sigma). The
sigma of P is the distance x at which the upper tail Q(x) of a unit Gaussian equals P (the
model's fail_sigma and fail_sigma_eol). Every P is the tail of Gaussians fitted to 50
samples, evaluated 27.5 to 34.4 sigma out, far beyond any sample, so it is an extrapolation
that shows how wide the margins are, not a failure rate that a run could confirm. The
bitline starts 58 to 71 mV above VDD after the precharge turns off (design notes, section 9),
and the integration starts there. The split is nearly the whole supply at every corner, so
the sense-node split S lies 32 to 41 offset sigmas from the offset, and the read noise margin
on the boosted rail lies 28 to 35 of its sigmas from zero. The probability is far below the
1e-6 row at every corner, and is least far at sf, where the read noise margin is smallest.

The curve below gives log10 P against supply from the same runs (doc/plots/model_plots.py).
P stays below 1e-6 at every corner down to 1.10 V, the lowest supply of the sweep, so vmin
lies below 1.10 V, and the stretch row's 1.30 V is met. The model says nothing of the
circuits' timing at those supplies, which the march probes at the end of this section cover.

![Bit-fail probability against supply](plots/bitfail_curve.png)

The model covers the sense-amplifier offset, the split spread from the cell read current and
the read noise margin. It leaves out write failure, leakage and retention, timing failures of
the decoder and control, and the sense amplifier's resolve time.

The march itself was run below the low range at the two corners that bound it, outside CI, to
show where the circuits' timing ends operation before the cells do. Each probe is one run of
the whole-macro march in the low range (`signoff sim signoff/sram16x16.toml march --corner C
--at vdd=V --at low_range=1`, commit dfe06a3, with 15 ns of clock high and 5 ns of clock low).
The results are listed below.

| Corner | Supply | Bit errors | Read access | Least lift | CPU |
|--------|--------|------------|-------------|------------|-----|
| ss, -40 C | 1.30 V | 0 | 6.68 ns | 0.168 V | 607 s |
| ss, -40 C | 1.25 V | 0 | 8.22 ns | 0.159 V | 655 s |
| ss, -40 C | 1.20 V | 272 | | | 467 s |
| sf, 125 C | 1.30 V | 0 | 3.72 ns | 0.198 V | 590 s |
| sf, 125 C | 1.20 V | 0 | 4.56 ns | 0.181 V | 536 s |
| sf, 125 C | 1.10 V | 0 | 5.85 ns | 0.166 V | 572 s |
| sf, 125 C | 1.00 V | 0 | 8.10 ns | 0.149 V | 526 s |
| sf, 125 C | 0.90 V | 504 | | | 364 s |

With 5 ns of clock low the march reads correctly down to 1.25 V at ss, -40 C and down to
1.00 V at sf, 125 C, against a model vmin below 1.10 V at every corner. At both corners the
input latches set the limit, not the cells or the sense amplifiers. A write wordline ends at
the falling clock edge, and the latches reopen only once the dummy row is down, so after a
write they are open only for what is left of the clock-low time. At ss, 1.20 V they reopen
0.19 ns before the next edge, the address latch cannot load a new address and a read after a
write never starts (design notes, section 21). Operation below 1.40 V is not specified.

## 8. Curves

The curves below are drawn by doc/plots/make_plots.py from the raw files of the CI run of commit abc4cbd (`.ci/run` on a clean clone, `signoff run signoff/sram16x16.toml`). The first
shows the read of word 1 at tt, 1.80 V in the normal range, with BL0 and BLB0 of column 0,
RBL, SE, the wordline and Q0. The wordline rises 0.35 ns after the clock, RBL crosses half
supply at 0.40 ns and SE at 0.59 ns, when BLB0 has already fallen to 0.40 V while BL0 stays
at 1.87 V. That swing of about 1.5 V at SE, where a few hundred millivolts would do, is why the
read energy has little margin (design notes, sections 25 and 26). The wordline falls at
1.00 ns and Q0 rises at 0.95 ns.

![Read, normal range](plots/read_normal.png)

The second shows the same read at tt, 1.40 V in the low range. VDDA rises by up to 0.23 V
before the wordline, which rises at 2.09 ns. SE fires at 2.56 ns with BLB0 at 0.09 V, Q0
follows at 3.20 ns, and the wordline falls at 3.27 ns.

![Boosted read, low range](plots/read_low.png)

The third shows the bitlines of two columns around sense enable at ss, 1.40 V, -40 C, in the
mismatch sample with the smallest split (sample 3).

![Bitlines at sense enable](plots/split_ss.png)

## 9. Blocks


The leaf blocks and their main sizes are listed below (W/L in um). The replica column, se_driver, sense_amp and precharge are drawn (doc/plots/layout_*.png).

| Block | Contents |
|-------|----------|
| bitcell | 6T, PD 1.26/0.15, PG 0.64/0.15, PU 0.42/0.15, rail and n-well on VDDA |
| replica_column | 16 drawn 6T cells on RBL, each with its storage node low when it reads; cells 1 and 2 on RWL, cells 3 and 4 on RWLC; load gates bring RWL and RWLC to 32 gates each; RBL precharge (typed out by cells/gen_replica_column.py) |
| se_driver | skewed RBL detector, NAND with READ, SE driver 6/3 into about 90 fF, SEB driver 2/4 |
| sense_amp | PMOS isolation 0.5/0.15, NMOS pair 2 x 1.0/0.3 interdigitated, PMOS pair 2 x 0.5/0.3, tail 2 x 0.42/0.15 |
| precharge | two 3.5/0.15 pull-ups and a 0.84/0.15 equaliser |
| write_driver | data latch, two stacks of 2.0/0.15 pull-downs |
| row_decoder | address latches, 2-to-4 NAND predecoders, NOR3 with WLEN_N, two-stage drivers, RWL, RWLC blocked by the latched range, dummy row with 32 load gates, WL_OFF |
| output_latch | SEB-gated NOR inputs (pfets 0.5/0.15), NOR set-reset latch, Q driver 2.0/1.0 |
| control | clock buffer, OPEN, mode latches, done latch, WLEN_N gating, write drive, precharge, BOOST_ACT gated by the latched READ |
| boost | header 4 x 6/0.15 with its gate driver on VDDA, clamp 1.0/0.15, 4 lift and 11 rail MIM units of 10 x 10 um, plate driver 5 x 10/0.15 |
| sequencer | SystemVerilog, co-simulated; bridges at VDD/2 with the routed delays of its flow (section 10) |

The drawn blocks are shown below.

![Replica column](plots/layout_replica_column.png)

![Sense-enable driver](plots/layout_se_driver.png)

![Sense amplifier](plots/layout_sense_amp.png)

![Precharge](plots/layout_precharge.png)

## 10. Sequencer

The sequencer decodes the access and holds the range. READ and WRITE follow CEN, WEN and
RST_N without a register. LOW samples RANGE at every rising edge, and follows RANGE while
RST_N is low and until the first edge after the release. BOOST is READ and LOW. In the
macro's benches the sequencer runs as its RTL through d_cosim (rtl/sequencer_cosim.sv,
cells/hier/sequencer.sp). Its ports are listed below.

| Port  | Direction | Function |
|-------|-----------|----------|
| CLK   | input     | macro clock |
| RST_N | input     | reset, active low, asynchronous |
| CEN   | input     | chip enable, active low |
| WEN   | input     | write enable, active low |
| RANGE | input     | range pin |
| READ  | output    | read access decoded |
| WRITE | output    | write access decoded |
| LOW   | output    | range sampled at the last edge |
| BOOST | output    | READ and LOW |

The sequencer goes through the stock OpenROAD flow on sky130hd by flow/run.py, at a 10 ns
clock with CORNERS slow and fast (ss_n40C_1v40 and ff_n40C_1v95) and a 5% derate. It gives
23 instances and 199 um2 of cells. The routed timing from OpenSTA on the extracted netlist,
one corner loaded at a time, is listed below. Delays run from the input pin (READ, WRITE) or
from CLK (LOW, BOOST) into 10 fF, rising and falling.

| Figure | ss_n40C_1v40 | ff_n40C_1v95 | Unit |
|--------|--------------|--------------|------|
| Worst setup slack, 10 ns clock | 0.457 | 4.093 | ns |
| Worst hold slack | 0.399 | 0.325 | ns |
| READ from CEN, WEN, RST_N, shortest | 1.193 / 1.393 | 0.246 / 0.257 | ns |
| READ from CEN, WEN, RST_N, longest | 1.624 / 1.697 | 0.312 / 0.295 | ns |
| WRITE from CEN, WEN, RST_N, shortest | 1.727 / 0.845 | 0.279 / 0.175 | ns |
| WRITE from CEN, WEN, RST_N, longest | 1.977 / 1.498 | 0.318 / 0.269 | ns |
| LOW from CLK, longest | 3.311 / 4.247 | 0.647 / 0.750 | ns |
| BOOST from CLK, longest | 3.476 / 3.612 | 0.660 / 0.641 | ns |
| Power at 100 MHz, inputs toggling once in ten cycles | 14.7 | 32.3 | uW |

The bridges of cells/hier/sequencer.sp carry these delays. READ and WRITE take the shortest
figure at ff (246 ps rising, 175 ps falling), so that hold races show. LOW and BOOST take the
longest at ss (3.48 ns rising, 4.25 ns falling), so that access times are not optimistic.
Sensing and the output ramp add about 55 ps at half supply. Timing repair after the clock
tree put one delay cell on RST_N and one on RANGE to meet hold against the 0.3 ns input hold
time (design notes, section 15).

The self-checking testbench (benches/sequencer_bench.sv) compares all four outputs with a
behavioural model written apart from the RTL (benches/sequencer_reference.sv). It covers
read, write and idle in both ranges, RANGE changes at idle edges and at access edges (where
the access must run in the old range), resets with the clock running, entered and released
at phases from 0.4 to 9.5 ns after the edge, resets with the clock stopped low and stopped
high, and 400 random cycles with a fixed seed. The reset test (benches/sequencer_reset.sv)
starts every input unknown and counts unknown outputs from 1 ns after the inputs are driven
until seven accesses after the release, with the clock running or stopped and in both ranges.

## 11. Verification


The benches drive every input through 500 ohm with 100 ps edges, 0.3 ns after the rising
edge, feed VDD through 1 ohm and load each Q with 10 fF. The clock runs at 100 MHz with
5 ns high in the normal range and at 50 MHz with 15 ns high and 5 ns low in the low range.

| Bench | What it does | Figures |
|-------|--------------|---------|
| march | writes 16 different words and reads them back, then the checkerboard (read 0 to 15) and its inverse (read 15 to 0); a transistor copy of the routed sequencer runs on the macro's supply | errors, access_ns, rail_max_v, lift_min_v, write_lift_max_v, read_energy_pj, split_at_se_mv, split_at_se_fraction |
| split | whole macro with mismatch on every device, writes 0x5555 to one row and reads it | split_mv (signed by the expected bit), sense_split_mv, errors |
| hold | a read with 500 ns of clock high, then a write of the complement elsewhere with 500 ns of clock high | rest_lift_v, q_hold_errors |
| holdtime | write, read and write right after read with every input changing tin after the edge | errors |
| range_change | RANGE changed at idle edges in both directions at 1.60 V, reads at the next edges | errors, rail_max_v |
| misuse | RANGE = 1 at 1.98 V, outside the operating conditions, gating nothing | errors, rail_max_v |
| cycles | a few cycles of write, read and write after read, both values | errors, bitline_max_v, pchg_to_wl_ps |
| setup | writes and idle cycles right after reads, and reads right after writes and idle cycles, on words 3 and 12, every input but RANGE changing tsu before the edge | errors, write_lift_max_v, rest_lift_v, lift_min_v |
| long_high | a write and an idle cycle with 1 us of clock high, then reads | errors, se_rest_max_v, rbl_rest_min_v, q_rest_changes |
| period | the same accesses with the clock period and clock-high time set per run | errors, access_ns, wordline_margin_ns, write_lift_max_v |
| energy | alternate reads of words 3 and 12, each block fed through its own 0 V source | read_energy_pj and one figure per block |
| bitcell_read, bitcell_write | one cell on its bitlines, 50 mismatch samples | read_current_ua, rnm_mv, write_margin_mv |
| boost | the boost block on the counted array rail | lift_min_v, rail_max_v, header and plate timing |
| replica, sense_amp, precharge | the drawn blocks, extracted, loaded by their next stage | rwl_to_se_ns, offset_mv, resolve_ns, recovery_ns |
| model | the bit-fail model with its own block runs and its own whole-macro split run (section 7) | fail_probability, split_error_pct, vmin_v, fail_probability_eol |
| sequencer_bench | the sequencer's RTL against its behavioural reference in Icarus | failures |
| sequencer_reset | resets with the clock running and stopped, unknown outputs counted | unknown_outputs |
| flow | the sequencer through the stock OpenROAD flow, OpenSTA at ss_n40C_1v40 and ff_n40C_1v95 | route_violations, setup_slack_ns, hold_slack_ns |

The unique-word pass catches a decoder that maps two addresses onto one row, which the
checkerboard alone cannot. Access time is taken from CLK at 50% to the slowest Q bit at 50%
on every read whose expected word differs from the one before, and a read whose expected
edge never comes counts as an error. Read energy is the mean over all reads of the charge
drawn from VDD over the cycle, times VDD. Lifts are VDDA - VDD while the addressed wordline
is above VDD/2.

RBL is not precharged while the clock is high in a write or an idle cycle, so a long clock
high lets it leak. The long_high bench holds the clock high for 1 us in a write and in an idle
cycle and then reads. At sf, 125 C, 1.98 V (`signoff sim characterise/timing.toml long_high
--corner sf --at vdd=1.98 --at low_range=0`, on commit 4c0ec74) RBL fell to no lower than
1.928 V, SE rose to no more than 0.051 V outside the reads, no Q bit changed outside a read and
every read was right, so the bench carries no row. A clock held high for tens of
microseconds was not run.

The hold-time runs are given in section 5.2. The misuse rail comes from `signoff sim
signoff/sram16x16.toml misuse --corner ff --at vdd=1.98 --at low_range=1` (2.329 V, 0
errors) on the design of this datasheet. The crossing runs of every block bench are in
doc/crossings.md.

Four faults are planted in copies of the project by the sign-off run, and each must turn a
passing row into a failing one. Each patch says in its first lines that it is a deliberate
test bug. They are listed below, with the outcome in the CI run of commit abc4cbd (`.ci/run` on a clean clone, `signoff run signoff/sram16x16.toml`).

| Patch | Slip | Row that catches it |
|-------|------|---------------------|
| tests/faults/boost_lift_to_ground.patch | two of the four lift capacitors with their bottom plate on VSS | boost_least_lift |
| tests/faults/sense_bitlines_swapped.patch | BL and BLB swapped at the column's sense amplifier | fail_probability (model) |
| tests/faults/layout_pair_gate_open.patch | the mcon joining the pair's inner gates to SAP left out in the layout | lvs of the sense amplifier |
| tests/faults/sequencer_sync_reset.patch | a synchronous reset on the flag that keeps LOW on RANGE until the first edge after reset | sequencer_bench |

Every one was caught. The sense-amplifier layout fault runs in signoff/sense_amp.toml, the
others in signoff/sram16x16.toml.

## 12. Not covered


The verification leaves out the items below.

- Noise of the clocked circuits. The transient benches have no device noise, and no .noise
  estimate has been made for the sense amplifier or the latches.
- Ageing beyond the end-of-life case of the bit-fail model, a 30 mV shift of the cell
  pull-up threshold. No other device ages in any bench, and no timing figure is given at end
  of life.
- Mismatch in the timing and energy figures. The clock limits, setup, hold and read energy
  are taken without mismatch. Mismatch is drawn only in the split bench and in the block
  benches of the cell and the sense amplifier.
- Layout of the array, the row decoder, the control block, the boost, the write drivers and
  the output latches. These are schematics with estimated wire loads, and no layout of the
  whole macro exists, so coupling between wordlines and bitlines and the resistance of the
  rails and wells are estimates.
- The sequencer's timing beyond one fixed routed delay for each of READ, WRITE, LOW and
  BOOST. Its energy comes from its routed netlist on the kit's cells, whose junction areas
  and routed wires are left out, so it is low.
- Failure mechanisms outside the bit-fail model: write failure, retention and leakage,
  timing failures of the decoder and control, and the sense amplifier's resolve time.
- Supply droop beyond the 1 ohm feed of the benches. No package, bond wire or power grid is
  modelled, and the extraction holds no inductance.
- Temperatures other than those of the locked corners in the timing searches. The crossing
  runs show the sense amplifier slower at ss, 125 C than at -40 C at 1.40 V, and the clock
  and setup limits were not searched there.
- Standby and leakage current, supply ramps and power-on. Every bench starts with the supply
  at its level.
- ESD, latch-up and radiation (soft errors).
