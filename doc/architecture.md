# sram16x16 read path

## 1. Read timing

A read starts at the rising clock edge. The control block pulls WLEN_N low, so the addressed
wordline, the replica wordline RWL and, in the normal range, the count wordline RWLC rise
together. A data row drives 32 pass gates and 13 fF of wire. The two replica rows are the
same row scaled to a quarter (final driver, gates and wire together, 8 gates each), so they
rise with a data wordline at a quarter of its charge. The dummy row DWL is scaled to half
(16 gates), so WL_OFF still follows the fall of a data wordline. The
replica cells discharge RBL, and the skewed detector of the se_driver fires SE through a NAND
with READ_L and the SE driver. SE isolates the bitlines from the sense amplifiers, fires them
and sets the done latch, which ends WLEN_N, so every wordline of the read ends at SE. The
dummy row then returns WL_OFF, and the precharge restarts once WL_OFF and done are both high.

The order of the signals is listed below.

| Event | Source | Follows |
|-------|--------|---------|
| WL, RWL and RWLC rise | WLEN_N falls | rising clock, and BOOST_GO in a low-range read |
| RBL trip | replica cells | RWL |
| SE rises | se_driver | RBL trip |
| done set, WLEN_N rises, every wordline falls | control | SE |
| WL_OFF rises | dummy row | DWL down |
| precharge on, BOOST_ACT off | control | WL_OFF and done |

## 2. Replica count

Cells 1 and 2 of the replica column discharge RBL in every read. Cells 3 and 4 discharge it
in normal-range reads only. They hold their storage node low in both ranges, as cells 1 and
2 do, and their pass gates sit on RWLC, which the decoder drives from a copy of the RWL row
whose spare input takes the latched range (LOW_N, inverted in the decoder). A second full
row would cost a data row's wordline charge in every normal-range read (about 0.15 pJ at
1.80 V), which is why the replica rows are scaled down. No replica cell
holds its storage node at the rail while its pass gate is on, so no cell sources current into
RBL and RBL reaches ground in every read. The counts are set in cells/gen_replica_column.py,
which the layout script reads as well.

## 3. Sense-enable budget

SE must come late enough that the weakest cell under mismatch has given the sense amplifier
its split, and early enough that the split at SE stays under half the supply at the fastest
corner. The terms at the slowest corner (ss, 1.40 V, -40 C, low range) are listed below.

| Term | Value | Source |
|------|-------|--------|
| sense-amplifier offset, one sigma | 11.9 mV | sense_amp configuration, extracted, 50 samples |
| sense-node split floor, six offset sigmas with margin | 90 mV | project row sense_split |
| replica delay spread, one sigma | 15 ps | replica_column configuration, 50 samples |
| early SE at 4.75 sigma (1e-6) | 71 ps | from the line above |
| bitline slew, 100 to 350 mV, nominal cell | 3.3 mV/ps | replica bench |
| wordline at half supply to a 100 mV split | 92 ps | same |
| wordline at half supply to a 700 mV split (half the supply) | 258 ps | same |

A cell 4.75 sigma weak carries about 0.6 of the nominal current, so an SE that comes 71 ps
early must still leave 90 mV / (0.6 x 3.3 mV/ps), or about 45 ps of discharge after the split
starts at about 60 ps. SE must therefore fire at least about 180 ps after the wordline at ss,
and at most 258 ps after it, where the nominal split reaches half the supply. At ff, 1.40 V
the bitline reaches half the supply 163 ps after the wordline.

The replica and SE chain give 643 ps at ss and 400 ps at ff from RWL to SE in the low range
(replica bench, drawn replica column), so SE fires at full swing. In the normal range four
cells fire SE sooner, but the split at SE is still 1.42 V at ff, 1.98 V (72% of the supply).
Three gates into about 130 fF of SE load with its wire take about 250 ps at ss, 1.40 V, -40 C
even when two to three times wider, while a 16-cell bitline reaches half the supply 163 to
258 ps after the wordline, so the window cannot be met by the replica and the SE driver.
Ending the data wordlines from RBL ahead of SE does not cut the swing either, because the
detector trips 363 ps after the wordline at ss with two cells, and a wordline pulse of 310 ps
still discharges the bitline to 0.12 V at tt, 1.80 V. The attempts are recorded in the design
notes. A partial swing needs a slower bitline, such as a read wordline driven below VDD or a
weaker pass gate. Either moves the cell's mismatch and write rows, so it is left to the
drawing of the compact cell.

## 4. Boost interlock

BOOST_ACT is the AND of the buffered clock, the latched BOOST, the latched READ and not(done
and WL_OFF). A BOOST level that missed the control latch therefore cannot lift the rail in a
write or an idle cycle, whatever its value. A read whose BOOST missed the latch runs without
lift, so the setup time of CEN and WEN in the low range covers the path into the control
latches with BOOST included: 4.5 ns, where the setup bench needs 3.95 ns at ss and 3.80 ns at
fs with the sequencer model's 3.476 ns BOOST delay.
