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
and the other blocks are schematics with junction areas and estimated wire loads.

## 2. Pins

The macro pins are listed below. Inputs are set up before the rising clock edge and held
0.3 ns after it. At ff, -40 C, 1.98 V the macro still reads back correctly with every input
changing 0.05 ns after the edge and fails at 0 ns, so the hold time keeps at least 0.25 ns
of margin.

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
replica wordline RWL rise together. Four replica cells discharge RBL, which fires the
sense-enable chain. SE isolates the bitlines from the sense amplifiers, fires them and ends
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
the wordline. Two replica cells discharge RBL in this range, which moves SE later for the
lower cell current. BOOST_ACT ends once the read is done and every wordline is down, the
plate falls at once, and the header turns on after a fixed delay. The lift therefore lasts
for the read alone, whatever the clock-high time.

### 3.4 Write

The wordline rises as for a read and RWL stays low. The write drivers pull one bitline of
each column to VSS while WLEN is high, and the wordline ends at the falling clock edge. A
write wordline waits for HEADER_ON, so a write never meets a lifted rail.

### 3.5 Reset and power-up

While RST_N is low the sequencer holds READ, WRITE and BOOST low, and LOW follows RANGE.
Cells power up in unknown states, so every bench writes before it reads.

## 4. Characteristics

The characteristics below come from the CI run of commit 3049709 (`.ci/run` on a clean clone, `signoff run signoff/sram16x16.toml`). Each figure is the worst over the five
corners listed at the end of this section and the supply points given, from the schematic.

| Parameter | Condition | Limit | Value | Unit |
|-----------|-----------|-------|-------|------|
| Bit errors, checkerboard, inverse and unique words | all corners, 1.40 to 1.98 V | 0 | 0 | bits |
| Read access, normal range | 1.62 and 1.98 V | at most 6 | 1.336 (ss, 1.62 V) | ns |
| Read access, low range | 1.40 and 1.60 V | at most 15 (stretch 10) | 4.198 (ss, 1.40 V) | ns |
| Bitline split at sense enable, 50 mismatch samples | ss, 1.40 V, -40 C | at least 50 | 1155 | mV |
| Read energy per word | tt, 1.80 V, 27 C | at most 6 | 5.533 | pJ |
| Highest boosted rail | ff, 1.60 V, -40 C | at most 1.98 | 1.890 | V |
| Least lift during a read | low range, all corners | at least 0.15 | 0.213 (ss, 1.40 V) | V |
| Highest lift during a write | low range, all corners | at most 0.02 | 0.0024 | V |
| Lift 10 ns after the read wordline falls, 500 ns clock high | 1.40 V, all corners | at most 0.02 | 0.0001 | V |
| Q bits lost in a 500 ns write after a read | 1.40 and 1.98 V, all corners | 0 | 0 | bits |

The read access over all normal-range points runs from 0.637 ns (ff, 1.98 V) to 1.336 ns, and
over the low-range points from 1.886 ns (ff, 1.60 V) to 4.198 ns. The split is close to the full
supply at every sample, because a bitline of 16 cells (about 20 fF) discharges within about
0.5 ns of the wordline while the replica and sense-enable chain take longer. Read energy at
1.98 V reaches 6.95 pJ (sf) and at 1.60 V in the low range 7.06 pJ (sf). The specification
bounds it at 1.80 V only.

The corners are listed below.

| Corner | Process | Temperature | Passives |
|--------|---------|-------------|----------|
| tt | typical | 27 C | typical |
| ss | slow | -40 C | res high, cap low |
| ff | fast | -40 C | res low, cap high |
| sf | fast nfet, slow pfet | 125 C | typical |
| fs | slow nfet, fast pfet | -40 C | typical |

The bit-fail probability, the end-of-life figure, vmin and the model's split agreement come
from the bit-fail model, which is not built yet. No figure here is from an extracted layout.

## 5. Curves

The curves below are drawn by doc/plots/make_plots.py from the raw files of the same run.
The first shows a read at tt, 1.80 V in the normal range, where the wordline rises 0.33 ns
after the clock and Q0 follows at 0.80 ns.

![Read, normal range](plots/read_normal.png)

The second shows a boosted read at tt, 1.40 V. VDDA rises by about 0.23 V before the wordline,
and falls back to VDD once the wordline is down, 10 ns before the clock falls.

![Boosted read, low range](plots/read_low.png)

The third shows the bitlines of two columns around sense enable at ss, 1.40 V, -40 C, in the
mismatch sample with the smallest split (sample 29).

![Bitlines at sense enable](plots/split_ss.png)

## 6. Blocks

The leaf blocks and their main sizes are listed below (W/L in um). The replica column, se_driver, sense_amp and precharge are drawn (doc/plots/layout_*.png).

| Block | Contents |
|-------|----------|
| bitcell | 6T, PD 1.26/0.15, PG 0.64/0.15, PU 0.42/0.15, rail and n-well on VDDA |
| replica_column | 16 drawn 6T cells on RBL, 4 of them on RWL; cells 3 and 4 take LOW_N on their gates and stop discharging in the low range; RWL load gates, RBL precharge |
| se_driver | skewed RBL detector, NAND with READ, SE driver 6/3 into about 90 fF, SEB driver 2/4 |
| sense_amp | PMOS isolation 0.5/0.15, NMOS pair 2 x 1.0/0.3 interdigitated, PMOS pair 2 x 0.5/0.3, tail 2 x 0.42/0.15 |
| precharge | two 2.5/0.15 pull-ups and a 0.84/0.15 equaliser |
| write_driver | data latch, two stacks of 2.0/0.15 pull-downs |
| row_decoder | address latches, 2-to-4 NAND predecoders, NOR3 with WLEN_N, two-stage drivers, RWL, dummy row with 32 load gates, WL_OFF |
| output_latch | SEB-gated NOR inputs (pfets 0.5/0.15), NOR set-reset latch, Q driver 2.0/1.0 |
| control | clock buffer, OPEN, mode latches, done latch, WLEN_N gating, write drive, precharge, BOOST_ACT |
| boost | header 4 x 6/0.15 with its gate driver on VDDA, clamp 1.0/0.15, 4 lift and 11 rail MIM units of 10 x 10 um, plate driver 5 x 10/0.15 |
| sequencer | SystemVerilog, co-simulated; bridges at VDD/2 with the clock-to-Q of sky130_fd_sc_hd__dfxtp_1 (0.21 ns at ff_n40C_1v95 for READ and WRITE, 1.28/1.00 ns at ss_n40C_1v40 for LOW and BOOST), standing in until the sequencer's own flow gives its timing |

The sequencer is a digital model and draws no charge in the benches. Its energy is not in
the read energy figure, since its flow is not run yet.

## 7. Verification

The benches drive every input through 500 ohm with 100 ps edges, 0.3 ns after the rising
edge, feed VDD through 1 ohm and load each Q with 10 fF. The clock runs at 100 MHz with
5 ns high in the normal range and at 50 MHz with 15 ns high and 5 ns low in the low range.

| Bench | What it does | Figures |
|-------|--------------|---------|
| march | writes 16 different words and reads them back, then the checkerboard (read 0 to 15) and its inverse (read 15 to 0) | errors, access_ns, rail_max_v, lift_min_v, write_lift_max_v, read_energy_pj |
| split | whole macro with mismatch on every device, writes 0x5555 to one row and reads it | split_mv (signed by the expected bit), sense_split_mv, errors |
| hold | a read with 500 ns of clock high, then a write of the complement elsewhere with 500 ns of clock high | rest_lift_v, q_hold_errors |
| holdtime | write, read and write right after read with every input changing tin after the edge | errors |
| range_change | RANGE changed at idle edges in both directions at 1.60 V, reads at the next edges | errors, rail_max_v |
| misuse | RANGE = 1 at 1.98 V, outside the operating conditions, gating nothing | errors, rail_max_v |
| cycles | a few cycles of write, read and write after read, both values | errors, bitline_max_v, pchg_to_wl_ps |
| bitcell_read, bitcell_write | one cell on its bitlines, 50 mismatch samples | read_current_ua, rnm_mv, write_margin_mv |
| boost | the boost block on the counted array rail | lift_min_v, rail_max_v, header and plate timing |
| replica, sense_amp, precharge | the drawn blocks, extracted, loaded by their next stage | rwl_to_se_ns, offset_mv, resolve_ns, recovery_ns |

The unique-word pass catches a decoder that maps two addresses onto one row, which the
checkerboard alone cannot. Access time is taken from CLK at 50% to the slowest Q bit at 50%
on every read whose expected word differs from the one before, and a read whose expected
edge never comes counts as an error. Read energy is the mean over all reads of the charge
drawn from VDD over the cycle, times VDD. Lifts are VDDA - VDD while the addressed wordline
is above VDD/2.

The hold-time figures of section 2 come from `signoff sim signoff/sram16x16.toml holdtime
--corner ff --at vdd=1.98 --at low_range=0 --at tin=0.05n` (0 errors) and the same with
`--at tin=0` (36 errors), and the misuse rail from `signoff sim signoff/sram16x16.toml misuse
--corner ff --at vdd=1.98 --at low_range=1` (2.327 V, 0 errors), each on the design of this
datasheet. The crossing runs of every block bench are in doc/crossings.md.
