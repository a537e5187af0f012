# sram16x16 design notes

Each entry is a design failure met while building the macro, with its cause and its fix.
Run times are CPU time on one ngspice thread of this machine.

## 1. March run time over budget

The first whole-macro march at tt, 1.80 V took 16.8 min of CPU for 1.005 us of simulated
time (22,838 time points at about 44 ms each; `signoff sim signoff/sram16x16.toml march
--corner tt`, maximum step 100 ps). The point cost is the device evaluation of about 2,600
BSIM4 transistors at four Newton iterations a point, so the solver (KLU is already on) and
device bypass gained little (8% in a scratch run of 85 ns). The fix is a maximum step of
250 ps: every input edge is a PWL breakpoint, so the edges still get their own points. On
the 85 ns scratch deck this took the points from 1,215 to 820 and moved the access time by
2 ps.

## 2. Sequencer LOW unknown after a reset with the clock stopped

With LOW as a flop on RANGE and a multiplexer on RST_N, a reset during which the clock did
not run left the flop unknown, so LOW went unknown when RST_N rose. A second flop, cleared by
RST_N and set by the first clock edge after it, keeps LOW on RANGE until the flop has sampled
it once.

## 3. d_cosim vector order

The Icarus shim of d_cosim puts the first node of each vector on the most significant bit.
The bridge lists in cells/hier/sequencer.sp therefore start with RANGE and BOOST, and the
wrapper's vectors are declared to match.

## 4. Lift capacitor alone cannot hold both rail bounds

With the rail load counted bottom-up, the kit's well junction spreads by about 19% between
ss and ff, so the effective rail load runs from 1.13 to 1.87 pF, and the MIM itself changes
by 1.3 times between cap low and cap high. No single lift capacitor met both rail bounds of the
architecture: two 9 x 9 um units gave 178.7 mV of least lift (ss, 1.40 V, cap low, high load) with a
1.998 V rail (ff, 1.60 V, cap high, low load), and two 10 x 10 um units gave 216.5 mV with
2.066 V. Eleven further MIM units from VDDA to VSS make the fixed part of the rail load
dominate, and four lift units then give 215.8 mV and 1.922 V on the stand-in rail (scratch
block bench of the boost over tt, ss, ff, sf, fs, 1.40 and 1.60 V, -40 and 125 C).

## 5. Boost timing at the corners

Four long-channel stages delayed the header turn-on by 4.3 ns at ss, so two stages at
l = 0.6 um replaced them. At ff the header then came back on before the plate had fallen,
which the stronger plate release path and a slightly longer delay cured (at least 0.18 ns
between plate at 10% and header gate at 50% over all corners). The HEADER_ON sense inverter
with a 0.42 um nfet cost 180 ps on the boost path and went to 1 um. After the lift capacitor
grew, BOOST_GO rose at ff with the lift only 90% complete, so the plate sense got a slow
falling edge (nfet l = 0.5 um) and the plate driver a fifth finger: at least 96% everywhere,
1.27 ns from BOOST_ACT to BOOST_GO at ss, 1.40 V, -40 C. The clamp at 0.42/0.5 um carried
only 8.6 nA at 0.9 V of lift, and went to 1.0/0.15 um.

## 6. Rail n-well load above the architecture's range

The first array level modelled the pull-up wells as one diode of 1,600 um2 and 1,700 um of
perimeter, which the kit's junction model puts at 1.14 pF, above the 0.17 to 0.76 pF of the
architecture, because the sidewall term dominates. Mirrored column pairs share one well strip, so nine
strips of 2.0 x 50 um (900 um2, 940 um) are the drawn estimate, about 0.6 pF.

## 7. Run time of the march

One march run, with the 250 ps maximum step, took 1,043 s of CPU at tt, 1.80 V (18,140 time
points) and 1,305 s at tt, 1.40 V (23,892 points over 2.0 us, low-range clock), each measured
with four or five other simulations sharing the machine (`signoff run
signoff/sram16x16.toml -j 5` and `signoff sim signoff/sram16x16.toml march --corner tt --at
vdd=1.4 --at low_range=1`). That is above the 10 min per run of the architecture's budget, so
the whole sign-off run takes more than an hour on eight cores instead of 30 min. The cost
is the device evaluation at every point. Cutting the simulated time, for example sharing one
supply point between the march and the hold bench, is left open, and the CI time is stated
with each run.

The CI run of commit 3049709 (`.ci/run` on a clean clone with an empty HOME, eight cores)
took 3,563 s of wall time, almost all of it the 21 march runs, 50 split samples and 10 hold
runs of `signoff run`. On a machine with two cores the same run would take about four hours,
above the two-hour limit of CI, so the march run time has to come down before the project
can move to a smaller machine.

## 8. Replica cells held LOW_N as a storage node

When the replica column was drawn as sixteen full 6T cells, cells 3 and 4 took LOW_N on their
qb node, so the right inverter of each cell drove LOW_N and the two cells latched it. The
LOW_N driver of the control block (pfet 2.0/0.15 um) cannot pull up against two 1.26 um
pull-downs, so a cell that powered up with q high held LOW_N at about 0.13 V. In a march at
tt, 1.80 V the macro then ran the normal range with its LOW latch at 1, the fight drew about
350 uA between accesses, and the read energy came out at 9.81 pJ, where a run that happened
to power up the other way gave 6.44 pJ (`signoff sim` of the march at tt, 1.80 V, with
default and with looser tolerances). The same cells would have held LOW_N low after every
change from the low range to the normal range. In cells 3 and 4, LOW_N now drives only the
left inverter's gates, and the right inverter drives the cell's own qb, so LOW_N meets gates
only. The replica bench drives LOW_N through an inverter sized as the control block's and
switches from the low range to the normal range before the read: LOW_N reaches 1.809 V at tt,
1.80 V and RWL to SE is 0.2194 ns, as with an ideal drive (`signoff sim
signoff/replica_column.toml replica --samples 0 --corner tt --at vdd=1.80 --at low_range=0`).
The old cell in the same bench left LOW_N at 0.132 V and RWL to SE at 0.277 ns.

## 9. Bitlines above VDD after precharge

At fs, -40 C, 1.98 V every bitline rises from 1.980 V to about 2.07 V when PCHG_N rises, and
stays there until the precharge turns on again (`signoff sim signoff/sram16x16.toml cycles
--corner fs --at vdd=1.98 --at low_range=0`: bitline_max_v 2.0745 V, errors 0). The charge
couples through the gate overlap of the precharge and equaliser pfets after they have turned
off. The wordline and the write drivers add only 4 to 12 mV, since the rise is the same in
idle cycles with no wordline. PCHG_N crosses half supply 59 ps before the wordline there and
63 ps at ss, -40 C, 1.98 V (pchg_to_wl_ps, least over the run). Three mends were tried, and
none brings the bitline to VDD:

1. A slower PCHG_N edge on one column: ramps of 100, 400 and 1,600 ps leave 91, 61 and 41 mV,
   because the swing after the pfets turn off still couples.
2. Cancelling capacitors on BL and BLB driven by a local inverter: the final level is
   nulled but the peak stays at 26 to 42 mV, because the opposing edge lags.
3. The PCHG_N pull-up of the control block cut from 16 to 4 um in the whole macro: 2.040 V,
   but the wordline then rose 73 ps before the precharge was off. Four inverters before the
   WLEN gate restored the order (+76 ps) at 2.042 V and cost 0.12 ns of access.

Even an ideal opposing edge left 7 to 17 mV. A PMOS precharge to VDD therefore cannot meet the
bitline_max row as written, and the row stays open with its best figure. The overshoot is
a level of about 0.1 V above a 1.98 V supply for the length of an access, on junctions
and on the pass-gate drain.

## 10. Input hold time

Every bench changes its inputs 0.3 ns after the edge, and READ and WRITE reach the control
latches without a register. The holdtime bench (write, read and write right after read,
both values) changes every input tin after each edge. At ff, -40 C, 1.98 V with the drawn core
in place it reads back without error at tin = 0.05 ns and loses 36 bits at tin = 0, where the
address latch takes the next address (`signoff sim signoff/sram16x16.toml holdtime --corner ff
--at vdd=1.98 --at low_range=0 --at tin=0.05n`, and `--at tin=0`). The stated hold time of
0.3 ns therefore has at least 0.25 ns of margin, and the hold_margin row holds every corner to
0 bits at tin = 0.1 ns.

## 11. Run time of the march, tolerances

The XSPICE bridges of the sequencer make ngspice tighten trtol to 1 for the whole circuit, and
device evaluation takes most of each time point. A relative tolerance of 2e-3 with device
bypass was checked on the full march with the drawn core extracted in place, each pair run
side by side on the same tree (`signoff sim` of the march at tt with `.options klu` and with
`.options klu reltol=2e-3 bypass=1`).

| Supply | Range | CPU, defaults | CPU, looser | Ratio | Access | Read energy | Errors |
|--------|-------|---------------|-------------|-------|--------|-------------|--------|
| 1.80 V | normal | 904.8 s | 663.8 s | 0.73 | 0.9623 to 0.9651 ns (+0.29%) | 6.3362 to 6.3365 pJ | 0 and 0 |
| 1.40 V | low | 1,251.8 s | 898.4 s | 0.72 | 3.3053 to 3.3372 ns (+0.97%) | 6.0145 to 6.0179 pJ | 0 and 0 |

The 1.40 V pair ran before the fix of section 8, which does not act in the low range, since
LOW_N is then driven low. The looser tolerances are used in every whole-macro deck. The
march is written as March elements, up(w unique), up(r unique, w checkerboard), down(r
checkerboard, w inverse), up(r inverse), with a write right after each read of the same
word. That is 96 accesses and 100 cycles with reset and idle, the same length as before, so
the run time comes from the tolerances alone. Before this change one march took 1,043 s at
tt, 1.80 V and 1,305 s at tt, 1.40 V on the schematic (section 7), and the CI run of commit
3049709 took 3,563 s of wall time.

## 12. Read energy over the limit once the core was extracted

With the drawn blocks extracted in place the march read energy at tt, 1.80 V rose from 5.53 pJ
to 6.34 pJ, over the 6 pJ row. Runs of the first 254 ns of the march with one block extracted
at a time put 0.37 pJ a read on the sense amplifiers, 0.16 pJ on the precharge and 0.12 pJ on
the replica column and sense-enable driver. A split of the VDD current by block (zero-volt
sources in a scratch copy) gave, per read, 2.13 pJ through the precharge (the bitlines and
the sense node that fell), 1.42 pJ in the control block, 0.85 pJ in the sense-enable driver,
0.67 pJ in the decoder and 0.36 to 0.52 pJ in the output latches. The bitline swing is full
at 1.80 V, because a 16-cell bitline falls in about 0.2 ns while the replica path takes
longer, so the cuts went to the sense node and to SE and SEB:

| Change | Read energy of reads 21 and 23 | Check |
|--------|-------------------------------|-------|
| pair 2 x 1.0/0.5 to 2 x 1.0/0.30, tail 2 x 1.0 to 2 x 0.42, isolation 2 x 1.0 to 2 x 0.5 | -0.33 pJ | offset sigma 11.1 mV at fs, 1.80 V (extracted) |
| SE driver 16/6 to 6/3 um, SEB pull-up 4 to 2 um | -0.10 pJ | SE rise 0.41 ns at ss, 1.40 V |
| output-latch pfets on SAP, SAN and SEB 1.0 to 0.5 um | -0.10 pJ | access +42 ps at tt, 1.80 V |

A pair of 2 x 0.7/0.35 um gave 17.1 mV of offset sigma when extracted (10.8 mV on the
schematic) and was dropped, and isolation pfets of 0.42 um took the precharge recovery to
1.026 ns at ss. The full march now gives 5.778 pJ at tt, 1.80 V with an access of 1.046 ns,
and 5.607 pJ with 3.423 ns at tt, 1.40 V in the low range, errors 0 (`signoff sim
signoff/sram16x16.toml march --corner tt --at vdd=1.80 --at low_range=0`, and `--at
vdd=1.40 --at low_range=1`). The narrower isolation pfets leave the precharge recovery at
0.964 ns at ss against the 1.0 ns row, and 1.091 ns at the ss crossing with cap high, which is
listed as open.

With the drawn core extracted in place and the tolerances above, the CI run of commit 2b4142d
(`.ci/run` on a clean clone with an empty HOME, eight cores) took 3,207 s of wall time and
ended SIGNOFF OPEN for the macro and SIGNOFF PASS for the four drawn blocks.

## 13. Precharge recovery met only with the schematic sense amplifier

The crossing runs gave a precharge recovery of 1.091 ns at ss, -40 C with cap high, against
the 1.0 ns row that the precharge configuration met at 0.964 ns at ss. The capacitor corner
was not the cause. The crossing configuration extracts the sense amplifier beside the
precharge, while the precharge configuration simulated the sense amplifier's schematic, and
the sense nodes are restored through the bitlines. With both blocks extracted, ss and ss with
cap high give the same figure. The precharge configuration now extracts the sense amplifier
too, and the bitline pull-ups went from 2.5 to 3.5 um.

| Precharge, sense amplifier extracted | Recovery at ss, -40 C, cap high, 1.40 V |
|--------------------------------------|------------------------------------------|
| pull-ups 2.5 um, equaliser 0.84 um (schematic) | 1.072 ns |
| pull-ups 3.0 um, equaliser 0.84 um (schematic) | 0.989 ns |
| pull-ups 2.5 um, equaliser 1.5 um (schematic) | 1.012 ns |
| pull-ups 2.5 um, equaliser 2.5 um (schematic) | 0.966 ns |
| pull-ups 3.5 um, equaliser 0.84 um (schematic) | 0.921 ns |
| pull-ups 3.5 um, equaliser 0.84 um (extracted) | 0.940 ns |

The wider pull-ups load PCHG_N, so the read energy at tt, 1.80 V went from 5.778 pJ to
5.931 pJ (`signoff sim signoff/sram16x16.toml march --corner tt --at vdd=1.80 --at
low_range=0`, errors 0, access 1.045 ns, with the sequencer's routed bridge delays), which
leaves 69 fJ under the 6 pJ row. At fs, -40 C, 1.98 V the highest bitline is 2.081 V and
PCHG_N crosses half supply 51 ps before the wordline (59 ps before), with every bit read
correctly (cycles bench). `signoff run signoff/precharge.toml` gives 0.940 ns at ss.

## 14. Sequencer port buffers were delay cells

In the first flow runs the resizer put sky130_fd_sc_hd__clkdlybuf4s18_1 on every port of the
sequencer. Each adds about 1 ns at ss_n40C_1v40, so LOW from CLK reached 4.62 ns and RANGE
to LOW 7.3 ns at the slow corner. The flow now names sky130_fd_sc_hd__buf_2 for the port
buffers (BUFFER_PORTS_ARGS in flow/config.mk), `python3 flow/run.py`.

## 15. Hold at the range and reset flops after the clock tree

Once the clock tree was built, the clock reached the two flops up to 0.7 ns after CLK at the
slow corner, while the inputs are held only 0.3 ns after the edge. Before repair the reset
release check on the loaded flag was at -1.236 ns and RANGE into the range flop also missed
hold. Timing repair after the tree added one dlygate4sd3_1 on RST_N and one on RANGE, and the
routed hold slack is 0.325 ns at ff_n40C_1v95 and 0.399 ns at ss_n40C_1v40 (`python3
flow/run.py`). The cell on RANGE lengthens RANGE to LOW at the slow corner, which matters
only while LOW follows the pin during and just after reset. The bridge delays of
cells/hier/sequencer.sp now come from this routed netlist (LOW and BOOST 3.48 ns rising and
4.25 ns falling, against the 1.28 and 1.00 ns of a lone flip-flop before), and the shorter
WRITE fall (175 ps, from 212 ps) was checked on the holdtime bench at ff, 1.98 V with inputs
changing 0.1 and 0.05 ns after the edge (0 errors, schematic core).

## 16. Offset search on a latch that had not resolved

In the model's first offset runs at ss, 1.40 V, the fifty latches ended the last bisection
step only 43 mV apart on average, because a latch within a millivolt of its offset is still
regenerating 1.4 ns after SE. At 1.10 V even the early steps reached only 265 mV, and the
offset sigma there came out 9.6 mV instead of 11.4 mV, so the probability was not monotonic in
supply. The search now reads only the sign of the sense nodes at the end of each step, fails
unless the widest mean spread over the steps exceeds an eighth of the supply, and lengthens the
run as (1.4/V) cubed at lower supplies.

## 17. Planted model fault

A bitcell pull-down drawn at the pass-gate width (0.64 um) or at the least width (0.42 um) was
tried as the planted fault of the model. In a scratch run at sf, 1.40 V, on a 1.60 V rail, the read noise margin
stayed at 265 mV (sigma 14 mV) and 209 mV (sigma 21 mV), or log10 P of -75 and -22, because
the boosted rail keeps the cell far from its read limit. Neither fails the 1e-6 row, so the
planted fault swaps BL and BLB at the sense amplifier of the column level, which the model
reports as a negative sense-node split and a probability of 1 at sf.

## 18. CI time with the model, the sequencer flow and the planted faults

The CI run of commit 92a109d (`.ci/run` on a clean clone with an empty HOME, eight cores)
took 3,878 s of wall time, against 3,207 s before the bit-fail model, the sequencer's benches
and flow, and the planted model and logic faults were added. The spec check took 3,567 s and
the faults 297 s. The macro ended SIGNOFF OPEN with only bitline_max open, and the four drawn
blocks SIGNOFF PASS. The model takes 106 to 131 s of wall time a corner, the flow about 70 s
on two threads, and the planted model fault runs the model again at all five corners.

The 21 march runs set the time, and the ten in the low range take the longest. Two cuts of
the low-range march were measured at tt, 1.40 V on an idle machine (`signoff sim
signoff/sram16x16.toml march --corner tt --at vdd=1.40 --at low_range=1`):

| Low-range march | CPU | Access | Read energy | Least lift |
|-----------------|-----|--------|-------------|------------|
| 20 ns clock, 15 ns high, 250 ps step (as run) | 993.6 s | 3.4249 ns | 5.6931 pJ | 0.2020 V |
| 15 ns clock, 10 ns high | 941.5 s | 3.4243 ns | 5.6924 pJ | 0.2017 V |
| 15 ns clock, 10 ns high, 500 ps step | 887.2 s | 3.4275 ns | 5.6943 pJ | 0.2018 V |

The 15 ns clock also held at ss, 1.40 V (access 4.8345 ns, least lift 0.183 V, errors 0).
Both cuts together save about 11% of a low-range march, or about two minutes of the CI run,
which would still take over an hour, so neither was adopted and the run stays at about 65
minutes.

The CI run of commit 7341670, which drops an out_of_reach key that the sign-off command reads
as a list of record files, gave the same values in every row and took 3,870 s.

## 19. CI within 30 minutes

The CI run of commit 5664843 (`.ci/run` on a clean clone with an empty HOME, timed with
/usr/bin/time) took 3,230 s of wall time and 24,463 s of CPU on eight cores, so on a machine
with two cores it would run past CI's two hours. The cost of each part is listed below. Each
CPU figure is one run of that bench on this machine at the corner named, times the run count
of `signoff run`. The two march figures are single runs of commit 5664843 at tt, and the
others were taken on commit dfe06a3, whose benches other than the march are those of 5664843.
The sum lies 1.1% under the measured total.

| Part | Runs | CPU a run | CPU |
|------|------|-----------|-----|
| march, normal range, 100 cycles | 11 | 685 s (tt, 1.80 V) | 7,535 s |
| march, low range, 100 cycles | 10 | 877 s (tt, 1.40 V) | 8,770 s |
| split, 50 mismatch samples | 50 | 65 s (ss, 1.40 V) | 3,270 s |
| hold | 10 | 104 s (ss, 1.40 V) and 80 s (tt, 1.98 V) | 920 s |
| range_change | 5 | 139 s (tt) | 695 s |
| holdtime | 5 | 72 s (ff) | 360 s |
| cycles | 1 | 189 s (fs) | 189 s |
| misuse | 1 | 71 s (ff) | 71 s |
| bitcell_read, bitcell_write, boost | 157 | | 108 s |
| model | 5 | 127 s (ss) | 637 s |
| planted model fault, model rerun at each corner | 5 | 127 s | 637 s |
| other planted faults (boost, sequencer; the layout fault is in sense_amp) | 2 | | 3 s |
| replica_column configuration | | | 597 s |
| sense_amp configuration, with its layout fault | | | 287 s |
| se_driver and precharge configurations | | | 44 s |
| sequencer bench, reset test and flow | 3 | | 61 s |
| unit tests | | | 10 s |
| sum | | | 24,194 s |

The march is two thirds of it. Each lever below was measured with an accuracy table against a
tight run, at reltol 1e-3 without bypass at a maximum step of 100 ps, with trtol at the 1 that
the XSPICE bridges force. The acceptance was access within 2%, read energy within 1%, least
lift within 5 mV and no errors, at tt, 1.80 V in the normal range and tt, 1.40 V in the low
range (`signoff sim signoff/sram16x16.toml march --corner tt --at vdd=V --at low_range=R`).

A march of three March elements, up(w checkerboard), up(r checkerboard, w inverse),
down(r inverse), was tried first: 64 accesses and 68 cycles with reset and idle, against 96
accesses and 100 cycles of the four elements in use. A read of its second element follows
the write of every lower word with its inverse, so two addresses that reach one row read back
wrong. tests/test_pattern.py passed that check for every pair of addresses on it, and runs
the same check on the four-element march now in use. It took a
march from 685 to 465 s at tt, 1.80 V and from 877 to 574 s at tt, 1.40 V. Every read after
the first returns the complement of the read before it, so every Q bit toggles at every
read, and the read energy at tt, 1.80 V rose from 5.931 to 6.012 pJ, over the 6 pJ row. The
four-element march was therefore kept until the read energy is cut (section 20).

The simulator settings of the march were measured on the three-element march, as listed below.
CPU varied by up to 20% between identical runs with the load of the machine, so the Newton
iteration count is given as the steadier measure.

| Settings | CPU, 1.80 V | Iterations | Access | Energy | CPU, 1.40 V | Iterations | Access | Energy | Least lift |
|----------|-------------|------------|--------|--------|-------------|------------|--------|--------|------------|
| tight reference | 744 s | | 1.0430 ns | 6.0153 pJ | 1,051 s | | 3.3928 ns | 5.7416 pJ | 0.2019 V |
| reltol 2e-3, bypass, 250 ps (before) | 465 to 623 s | 47,766 | +0.21% | -0.05% | 574 to 705 s | 61,428 | +1.08% | -0.05% | -0.2 mV |
| xtrtol 2 | 380 s | | +0.97% | +0.09% | 488 s | | +3.30% | -0.01% | -0.5 mV |
| xtrtol 3 | 362 s | | +1.00% | +0.20% | 477 s | | +4.98% | +0.14% | -1.1 mV |
| reltol 5e-3 | 391 s | 36,210 | +0.96% | -0.02% | 486 s | | +3.04% | -0.01% | -0.3 mV |
| reltol 3e-3 | | | | | 554 s | 55,962 | +1.40% | +0.01% | -0.3 mV |
| chgtol 1e-13 | | | | | 423 s | 38,718 | +8.52% | +0.64% | -3.2 mV |
| 500 ps maximum step | 500 s | 45,302 | +0.12% | -0.05% | 597 s | 55,932 | +0.95% | +0.03% | +0.1 mV |
| 1 ns maximum step | | | | | 516 s | 53,450 | +1.02% | +0.02% | +0.1 mV |
| vntol 1e-4, abstol 1e-10 | 464 s | 45,424 | +0.09% | +0.14% | 571 s | 56,662 | +0.95% | 0.00% | +1.0 mV |
| vntol 1e-3, abstol 1e-9, 1 ns | 414 s | 39,957 | +0.35% | +0.23% | 433 s | 48,409 | +1.11% | +0.10% | +1.1 mV |
| reltol 3e-3, vntol 1e-3, abstol 1e-9, 1 ns (adopted) | 316 to 426 s | 35,059 | +0.65% | +0.22% | 378 to 501 s | 43,422 | +1.83% | +0.19% | +1.3 mV |

The adopted settings were also run at ss, 1.40 V, -40 C, where the reference gave 4.7911 ns,
5.4601 pJ and 0.1833 V in 1,461 s. They gave +1.84%, +0.43% and +2.0 mV in 552 s, against
+1.25%, +0.03% and 0.0 mV in 805 s before. They take 0.71 to 0.73 of the Newton iterations.
Their access error lies close to the 2% bar, because in the low range the wordline waits
about 2 ns for the boost block, and the truncation error of that wait sets the access error.
An xtrtol of 2 or 3, a reltol of 5e-3 and a chgtol of 1e-13 all loosen the step control and
moved the low-range access by 3 to 8.5%, so none was kept. xtrtol is read as a whole number,
so 2 is the least loosening it allows, and `.options trtol` alone does nothing in these decks.

The other benches were measured the same way at the corner of their worst figure, as listed
below. The hold and range_change benches take the march's settings, the split deck takes only
the Newton floors, and the replica bench takes a 20 ps maximum step in place of the 5 ps that
its print step implied.

| Bench, point | Settings | CPU | Figures |
|--------------|----------|-----|---------|
| split, ss, 1.40 V, sample 1 | tight reference | 120 s | split 1430.6 mV, sense split 349.2 mV, 0 errors |
| | reltol 2e-3, bypass, 250 ps (before) | 81 s | 1431.4 mV (+0.05%), 344.1 mV (-1.5%), 0 |
| | and vntol 1e-4, abstol 1e-9 (adopted) | 62 s | 1431.1 mV (+0.04%), 347.0 mV (-0.6%), 0 |
| hold, ss, 1.40 V | tight reference | 611 s | rest lift 74.1 uV, 0 and 0 bits |
| | reltol 2e-3, bypass, 1 ns (before) | 123 s | 78.0 uV, 0 and 0 |
| | march settings (adopted) | 95 s | 97.3 uV, 0 and 0 |
| range_change, ff, 1.60 V | tight reference | 298 s | rail 1.88005 V, 0 errors |
| | reltol 2e-3, bypass, 250 ps (before) | 165 s | 1.87995 V, 0 |
| | march settings (adopted) | 105 s | 1.88095 V, 0 |
| replica, ss, 1.40 V, 10 samples and two nominal runs | 5 ps step (before) | 117 s | RWL to SE sigma 21.2 ps, RBL to SE 469.9 to 508.5 ps |
| | 20 ps maximum step (adopted) | 51 s | 21.1 ps, 470.5 to 509.1 ps, every delay within 1.5 ps |
| sense_amp, ss, 10 samples and two nominal runs | 10 ps step | 48 s | offset sigma 10.28 mV, resolve 0.1805 ns |
| | 25 ps maximum step (not kept) | 43 s | 10.30 mV, 0.1796 ns |

The split schedule also lost its second idle cycle, which only followed the read. The split
is taken at SE within the read cycle, so the figures are those of the longer run. The
holdtime bench was left at its settings, because its hold_margin row looks for races of a
fraction of a nanosecond, and cycles and misuse run once each. The sense amplifier's maximum
step saved 11% only, so it was not kept.

The planted model fault swaps BL and BLB at the sense amplifier and reran the whole model at
every corner. The model now stops once the sense-node split at the supply of the row has the
wrong sign, where every read resolves the wrong way and the bit-fail probability is 1
exactly, and prints that probability without the mismatch runs and the whole-macro split.
The fault's run at sf fell from 127 s to 53 s of CPU and still fails fail_probability with 1.
The order in which runs start is not a setting of the sign-off command.

The CI run of commit 9a02dfb, with the four-element march at the adopted settings and every
cut above, took 2,501 s of wall time and 19,235 s of CPU (`.ci/run` on a clean clone with an
empty HOME, under /usr/bin/time and characterise/cpu_by_run.py, which samples /proc every
0.5 s and files each process under its run folder). The split is listed below. The
unresolved part is the CPU of processes shorter than the sampling interval.

| Part | Runs | CPU before | CPU after |
|------|------|------------|-----------|
| march, 100 cycles | 21 | 16,305 s | 12,003 s |
| split, 50 mismatch samples | 50 | 3,270 s | 2,977 s |
| model | 5 | 637 s | 690 s |
| hold | 10 | 920 s | 635 s |
| range_change | 5 | 695 s | 383 s |
| holdtime | 5 | 360 s | 331 s |
| replica_column configuration | | 597 s | 335 s |
| sense_amp configuration | | 287 s | 269 s |
| planted model fault | 5 | 637 s | 206 s |
| cycles and misuse | 2 | 260 s | 244 s |
| flow, bitcell, boost, se_driver and precharge runs | | 213 s | 103 s |
| other processes (unit tests, post scripts, KLayout, Magic, netgen, OpenROAD) | | 10 s | 100 s |
| unresolved | | | 959 s |
| total | | 24,194 s (24,463 s measured) | 19,235 s |

Eight marches ran at once for most of the run, and each took 572 s of CPU on average, where
0.7 of the single runs of 685 to 877 s would give 480 to 614 s. The
marches alone still hold 12,003 s, so 12,000 s of CPU and 30 minutes are out of reach with
the four-element march, and the run stays open in signoff/pending as ci_budget. The
three-element march would take the marches to about 8,200 s and the whole run to about
15,400 s, once the read energy allows it (section 20). The rest would need a cheaper point
on the march's time axis: device evaluation of the kit's models is about 72% of every run,
at 3 to 5 Newton iterations a point, and every lever that loosened the step control moved the
low-range access by 3% or more.

## 20. Read energy margin

The read energy at tt, 1.80 V is 5.931 pJ against the 6 pJ row, and the aim is 5.4 pJ, so
that the wires of the drawn array and columns still fit under the row. The bitlines swing
nearly fully before SE, because a 16-cell bitline falls in about 0.2 ns while the replica
and the sense-enable chain take about 0.4 ns, and the wordline ends only through SE, done,
WLEN_N and the decoder. The control block was therefore given the replica bitline, with a
detector that ends the wordline enable as RBL falls, in parallel with SE, and the decoder
separate enables for the data wordlines and RWL. In a scratch run of the energy bench at tt,
1.80 V (`signoff sim characterise/timing.toml energy --corner tt --at vdd=1.80 --at
low_range=0` on a copy of the macro with that control block and decoder) the read energy fell
from 5.884 to 5.437 pJ, the array's share from 2.985 to 2.361 pJ and the control block's rose
from 1.461 to 1.610 pJ. The shorter wordline also shortens the bitline split at SE, which the
split rows at ss, 1.40 V and the bit-fail model's integration interval have to follow, and
that design was not yet run at the other corners or through the model, so it was not
adopted. The read energy margin stays open in signoff/pending with the figure of the CI run,
5.947 pJ at tt, 1.80 V in the CI run of commit 9a02dfb.

## 21. Input latches after a write below 1.40 V

The low-range march was run below the range at ss, -40 C and sf, 125 C, outside CI, on commit
dfe06a3 (`signoff sim signoff/sram16x16.toml march --corner ss --at vdd=1.20 --at low_range=1`,
and the same for each corner and supply of the last table of section 7 of the datasheet). At ss,
1.20 V no latch node could rise after a write. A write wordline ends at the falling clock
edge, and OPEN rises only once CLK is low and WL_OFF is high. From the falling edge WLEN_N
rose after 0.85 ns, the wordline and the dummy row were down after 1.84 ns, WL_OFF rose after
2.47 ns through its 0.42 um pull-up, OPEN rose after 4.06 ns (to 1.06 V only) and OPEN_N fell
after 4.81 ns, which left 0.19 ns before the next edge. The address latch node reached 0.52 V,
so every write of the first March element landed on word 0. The read and boost latch nodes
reached 0.91 V as OPEN closed and were pulled back by the feedback, so each read after a
write raised no wordline, fired no boost and left Q at its power-up 0. Reads after reads
passed with 148 to 152 mV of lift, because SE ends those wordlines before the clock falls.
This is the failure that an earlier probe had seen as reads returning 0 with no lift.

The same chain, from the falling edge to the settled address latch node, takes 3.49 ns at
ss, 1.30 V, 4.31 ns at ss, 1.25 V and 4.17 ns at sf, 1.00 V. At sf, 0.90 V OPEN peaks at
0.63 V and the latches never reopen. The slow stages are the wordline fall, the WL_OFF
pull-up, the OPEN pull-up and the OPEN_N inverter. No change was made, because the macro is
specified from 1.40 V, where the chain leaves more than 3 ns of the 5 ns clock-low time. A
supply extension below 1.40 V would start with this path.

## 22. Make targets on a fresh clone

`make`, `make split` and `make model` depended on the sequencer but not on the drawn core, so
on a fresh clone `signoff sim` stopped on a missing build/layout/se_driver.gds and every row
was not measured. CI passed only because `make check` draws the layout first. Every target
that simulates now depends on rtl, layout and generated. tests/test_makefile.py copies the
tracked files into a folder without build/, runs `make -n` for all, march, split, model,
characterise, crossings and check, and fails if a simulation line comes before the lines that
build the sequencer, draw the layout and write the generated files. Run against the Makefile
of commit 5664843 it failed for six targets: all, march, split and model simulated before
building layout and the generated files, characterise and crossings before the generated
files, and check passed. `make` on a fresh clone of commit 817d60c, with a new HOME, drew the
core, built the sequencer, ran the march at its five points at tt in 583 s of wall time and
2,580 s of CPU, and ended with every row met but read_energy_margin (5.947 pJ against 5.4 pJ,
open in signoff/pending), so it exits with status 2. With HOME unset, Magic crashed while
extracting the se_driver (exit -11), so a user's shell must set HOME, as every login shell
does.

## 23. Boost on writes and idle cycles at the stated setup

The control block latched the sequencer's BOOST level while the clock was low and started
BOOST_ACT from the buffered clock and the latched level alone. The sequencer model delays
BOOST by 3.476 ns after any input change, so with CEN and WEN 2.4 ns before the edge, the
setup then stated, BOOST missed its latch and each read's boost landed in the cycle after
it. The setup bench now measures the rail (write_lift_max_v, rest_lift_v over every idle
cycle and the clock-high of each write, lift_min_v over the low-range reads) on a schedule
with writes and idle cycles right after reads. On the control block before the fix (commit
27b5561 with the new bench, `signoff sim signoff/sram16x16.toml setup --corner fs --at
vdd=1.40 --at low_range=1 --at tsu=2.4n`, and the same at ss) it gave:

| Corner | tsu | Write lift | Rest lift | Least read lift | Bits wrong |
|--------|-----|------------|-----------|-----------------|------------|
| ss | 2.4 ns | 0.1915 V | 0.2112 V | -0.0082 V | 0 |
| fs | 2.4 ns | 0.1982 V | 0.2209 V | -0.0109 V | 0 |
| ss | 4.5 ns | 1.08 mV | 1.15 mV | 0.1834 V | 0 |
| fs | 4.5 ns | 1.33 mV | 1.43 mV | 0.1933 V | 0 |

No bit was lost, so the old bench, which counted bits only, passed. BOOST_ACT now also takes
the latched READ (a fourth series device in its NAND), so a missed BOOST can no longer lift
a write or an idle cycle: at 2.4 ns the write and rest lifts fall to about 1 mV, and the reads
after a write or an idle cycle run without lift. The low-range setup of RST_N, CEN and WEN is
therefore stated from the path into the control latches with BOOST included. A bisection of
the setup bench passed from 3.95 ns at ss and 3.80 ns at fs (1.40 V, low range), where only
the least read lift decided, and 4.5 ns is stated. The flow's longest routed path from CEN to
BOOST is 2.249 ns at ss_n40C_1v40 (`python3 flow/run.py`), so the bench's model delay of
3.476 ns sets the figure. At 4.5 ns every row passed at every corner, and the rows hold ss and
fs at 4.5 ns, and the interlock alone at fs at 2.4 ns. Each setup run takes about 240 s of CPU.

## 24. Replica count cells pulled RBL up in the low range

Cells 3 and 4 of the replica column held q at VDDA in the low range while their pass gates
were on RWL, so they sourced current into RBL against cells 1 and 2 for the whole wordline
time. RBL floored at 0.10 to 0.17 V and the replica column drew 69 to 118 uA from the boosted
rail during a read (replica bench, nominal, 1.40 V, low range). Cells 3 and 4 now keep their
storage node low in both ranges and sit on RWLC, a copy of the RWL decoder row whose spare
input takes the latched range. The replica column is typed out by cells/gen_replica_column.py,
whose two counts the layout script reads too. After the change (`signoff sim
signoff/replica_column.toml replica --samples 0 --corner tt,ss,ff,sf,fs --at vdd=1.40 --at
low_range=1`) RBL reaches ground at every corner (-0.3 to 0.01 mV), the mean rail current
into the replica column while RWL is high is 0.31 to 0.49 uA, and RWL to SE fell from 0.728
to 0.643 ns at ss. The low-range march at tt, 1.40 V read 0 bits wrong with 0.2245 V of least
lift (0.2031 V before) and 5.504 pJ (5.717 pJ before), on the four-element march with the
co-simulated sequencer only. `signoff run signoff/replica_column.toml` ends SIGNOFF PASS, and
the replica delay spread is 15.0 ps against 21.9 ps before.

RWLC as a full row of 32 gates added a data row's wordline charge to every normal-range read,
about 0.15 pJ at 1.80 V. Scaled to half (a 2.5/1.0 um driver on 16 gates and 6.5 fF), RWL to
SE moved by 4 ps at ss and ff, 1.40 V (0.647 and 0.404 ns, `signoff sim
signoff/replica_column.toml replica --samples 0 --corner tt,ss,ff,sf,fs --at vdd=1.40 --at
low_range=1`). Both rows are now scaled to a quarter (section 25). The rows rbl_floor (at most
20 mV) and replica_rail_current (at most 5 uA) of the replica configuration hold the fix.

## 25. Read energy with the sequencer

The read energy left out the sequencer, which is co-simulated and draws nothing. Its routed
netlist from the flow is now typed out as the kit's standard cells by flow/sequencer_netlist.py
(cells/hier/sequencer_cells.sp, 23 cells and 196 transistors; `make sequencer-cells-check`
reruns the flow, which gave a byte-identical netlist in five runs, and fails on any
difference). The march and energy benches run it beside the co-simulation, fed by the same
pins and supplied from the macro's VDD, with each output loaded by a copy of its control
latch. At tt, 1.80 V on the four-element march it added 0.182 pJ to the read energy (5.945 to
6.127 pJ) and 17% to the CPU of a march (664 to 778 s, two runs side by side); the energy
bench gives it 0.135 pJ. The kit's cells carry no junction areas and the routed wires are not
in it, so the figure is low. With it, and with the RWLC row of section 24 at full size, the
march gave 6.154 pJ, over the locked read_energy row of 6 pJ. The replica rows RWL and RWLC
were then scaled to a quarter of a data row (8 gates, a 1.25/0.5 um driver, 3.25 fF of wire)
and the dummy row DWL to half (16 gates, 2.5/1.0 um, 6.5 fF), driver and load together so
that each keeps a data row's edge. The march gave 5.974 pJ at tt, 1.80 V, access 1.026 ns,
0 bits wrong, in 639 s of CPU (`signoff sim signoff/sram16x16.toml march --corner tt --at
vdd=1.80 --at low_range=0`). With DWL at half, the cycles bench at fs, 1.98 V read 0 bits
wrong with PCHG_N 55 ps ahead of the wordline and the bitlines at 2.0817 V, and the holdtime
bench at ff, 1.98 V, tin 0.1 ns read 0 bits wrong. The replica configuration passes DRC,
LVS, extraction and its rows with the quarter rows.

Two ways of ending the data wordlines earlier were tried at tt, 1.80 V on the march, neither
kept:

| Change | Wordline pulse | Least bitline | Read energy | Split at SE |
|--------|----------------|---------------|-------------|-------------|
| before | 510 ps | -0.03 V | 5.945 pJ (four elements) | |
| RBL detector in the control block ends WLEN_N for the data rows, RWL on its own enable until done | 510 ps | -0.03 V | 6.074 pJ (four elements) | 1,605 mV |
| the same detector pulls each data row's NOR output low through a 0.84 um kill device | 310 ps | 0.12 V | 6.174 pJ (three elements) | 1,597 mV |

At tt, 1.80 V a 16-cell bitline falls from 1.80 V to 0.12 V within 310 ps of the wordline, so
a wordline that ends 200 ps sooner still swings it almost fully, and the added gates cost more
than they save. The read energy stays open in signoff/pending with its figure.

## 26. Sense enable at a partial swing

SE fires 0.4 to 0.7 ns after the wordline, when the bitline split has reached the supply at
every corner. The budget of the architecture (doc/architecture.md, section 3) asks for SE 180
to 258 ps after the wordline at ss, 1.40 V, low range, and before 163 ps at ff. The march now
prints the largest split of column 0 at SE (split_at_se_mv, split_at_se_fraction), and the
rows partial_swing_low and partial_swing_normal hold it to half the supply. Three attempts
were made on the replica bench at 1.40 V, low range (schematic replica column with K cells
on RWL and 10 fF of RBL wire, otherwise the bench as committed):

| Attempt | SE after the wordline, ss | Split at SE, ss | SE after the wordline, ff | Split at SE, ff |
|---------|---------------------------|-----------------|---------------------------|-----------------|
| 2 cells, as drawn | 601 ps | 1,446 mV | 374 ps | 1,446 mV |
| 4, 8 and 16 cells | 520, 469, 435 ps | 1,416, 1,371, 1,320 mV | 325, 293, 271 ps | 1,413, 1,363, 1,308 mV |
| 16 cells, detector 4.0/0.84 um, NAND 8 um, SE driver 16 um | 308 ps | 917 mV | 185 ps | 865 mV |

The third attempt, with every replica cell on RBL, still fires SE past half the supply at
both corners, because three gates into the 130 fF of SE take about 250 ps at ss. With the
wordline ending before SE (section 25) the split at SE stays at 1.6 V at tt, 1.80 V. The rows
stay open with their figures. A slower bitline (a read wordline below VDD, or a weaker pass
gate) is the remaining lever, and it moves the cell's mismatch and write rows.

## 27. CI cost with the sequencer's cells

The CI run of commit abc4cbd (`.ci/run` on a clean clone with an empty HOME, under
/usr/bin/time and characterise/cpu_by_run.py) passed in 3,266 s of wall time and 22,274 s of
CPU, against 2,501 s and 19,235 s for commit 9a02dfb on another machine. Its parts are listed
below.

| Part | Runs | CPU |
|------|------|-----|
| march, normal range | 11 | 7,315 s |
| march, low range | 10 | 7,687 s |
| split, 50 mismatch samples | 50 | 3,035 s |
| model | 5 | 668 s |
| hold | 10 | 655 s |
| setup, 4.5 ns at ss and fs and 2.4 ns at fs | 3 | 511 s |
| range_change | 5 | 438 s |
| holdtime | 5 | 344 s |
| replica_column configuration | | 355 s |
| sense_amp configuration | | 273 s |
| cycles and misuse | 2 | 298 s |
| planted model fault | 5 | 211 s |
| flow in the generated-file check and in the sign-off run, bitcell, boost and the other blocks | | 236 s |
| other processes and unresolved | | 248 s |

The marches hold 15,002 s, 25% more than the 12,003 s of commit 9a02dfb. About 17% of that is
the routed sequencer's 196 transistors in every march (section 25), and the rest the machine.
The macro's sign-off runs seven benches at once instead of eight, because a march with the
sequencer's cells holds 2.43 GB, so the wall time grew more than the CPU.

The low-range march at tt, 1.40 V was run beside commit 5664843 on this machine (`signoff
sim signoff/sram16x16.toml march --corner tt --at vdd=1.40 --at low_range=1`, under
/usr/bin/time, the two started together with a third march beside them):

| Tree | March | CPU | Access | Read energy |
|------|-------|-----|--------|-------------|
| commit 5664843 | four elements, reltol 2e-3, 250 ps | 1,096 s | 3.4249 ns | 5.693 pJ |
| this work, three elements (not kept) | three elements, adopted settings, sequencer's cells | 528 s | 3.4278 ns | 5.656 pJ |
| this work, four elements, replica rows at half | four elements, adopted settings, sequencer's cells | 808 s | 3.3887 ns | 5.560 pJ |

The three-element march would take half the CPU of commit 5664843 (0.48), and it was tried
again: at tt, 1.80 V it gave 6.42 pJ with the sequencer and the full RWLC row, over the
locked 6 pJ row, because every read flips all 16 Q bits. The four-element march is kept until
the read energy is cut, so the 12,000 s and 30 minute budget stays open (ci_budget).
