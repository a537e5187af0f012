# Characterisation runs

Written by characterise/report.py from the records that characterise/run.py leaves in
build/characterise/runs.jsonl. Edit neither this file nor the records by hand. Every run
is `signoff sim characterise/timing.toml BENCH`, with the drawn blocks simulated from
their extracted layouts and the rest from the schematics, on the work tree on top of commit b5f3db7.

## Setup

Each search bisects the setup time tsu of every input but RANGE. A pass is a run
with zero bit errors.

| Corner | Supply | Range | Passes at | Fails at | Runs |
|---|---|---|---|---|---|
| ss | 1.40 V | low | 0.375 ns | 0.350 ns | 7 |
| ss | 1.62 V | normal | 0.350 ns | 0.300 ns | 6 |
| ff | 1.98 V | normal | 0.300 ns | 0.250 ns | 6 |
| ff | 1.60 V | low | 0.300 ns | 0.250 ns | 6 |

## Clock period

Each search bisects the clock-high time with 5 ns of clock low, then the clock-low
time at the shortest passing clock-high time plus a margin. A pass is a run with
zero bit errors, every read wordline down before the clock falls and at most 20 mV
of lift while a write wordline is high.

| Corner | Supply | Range | Swept | Held | Passes at | Fails at | Runs |
|---|---|---|---|---|---|---|---|
| ss | 1.62 V | normal | thigh | tlow 5 ns | 1.516 ns | 1.469 ns | 8 |
| ss | 1.40 V | low | thigh | tlow 5 ns | 4.617 ns | 4.547 ns | 10 |
| ss | 1.62 V | normal | tlow | thigh 1.766 ns | 1.438 ns | 1.400 ns | 9 |
| ss | 1.40 V | low | tlow | thigh 5.117 ns | 2.375 ns | 2.300 ns | 8 |

The other locked corners were run once at the stated clock of each range, the
passing clock-high and clock-low times of the slow corner plus the margin.

| Corner | Supply | Range | Clock high | Clock low | Result |
|---|---|---|---|---|---|
| sf | 1.40 V | low | 5.117 ns | 2.875 ns | pass |
| ff | 1.40 V | low | 5.117 ns | 2.875 ns | pass |
| tt | 1.40 V | low | 5.117 ns | 2.875 ns | pass |
| tt | 1.62 V | normal | 1.766 ns | 1.688 ns | pass |
| fs | 1.40 V | low | 5.117 ns | 2.875 ns | pass |
| ff | 1.62 V | normal | 1.766 ns | 1.688 ns | pass |
| sf | 1.62 V | normal | 1.766 ns | 1.688 ns | pass |
| fs | 1.62 V | normal | 1.766 ns | 1.688 ns | pass |

## Read energy

Mean energy of a read cycle drawn from VDD, and its part in each block's VDD pin, in pJ.
The sequencer draws nothing in the benches and is not in the figures.

| Corner | Supply | Range | Errors | Total | control | row_decoder | se_driver | boost | array | Unassigned |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.40 V | low | 0 | 5.653 | 0.947 | 0.497 | 0.333 | 2.095 | 1.781 | 2.5e-13 |
| tt | 1.80 V | normal | 0 | 5.884 | 1.461 | 0.859 | 0.579 | 0.001 | 2.985 | 2.6e-13 |

## Run time

Wall and CPU time of each kind of run, on one ngspice thread.

| Bench | Range | Runs | Wall, mean | CPU, mean | CPU, longest |
|---|---|---|---|---|---|
| period | normal | 20 | 82 s | 82 s | 103 s |
| period | low | 21 | 94 s | 94 s | 123 s |
| setup | low | 13 | 121 s | 121 s | 130 s |
| setup | normal | 12 | 96 s | 96 s | 107 s |
| energy | normal | 1 | 80 s | 80 s | 80 s |
| energy | low | 1 | 92 s | 92 s | 92 s |

## Runs

Every run in the order it ended.

| Command | Exit | Figures | Wall | CPU |
|---|---|---|---|---|
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.62_low_range_0_tcyc_7.5n_thigh_2.5n --at vdd=1.62 --at low_range=0 --at tcyc=7.5n --at thigh=2.5n` | 0 | errors=0, access_ns=1.627, wordline_margin_ns=0.9884, write_lift_max_v=0.001979 | 94 s | 94 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.40_low_range_1_tcyc_17n_thigh_12n --at vdd=1.40 --at low_range=1 --at tcyc=17n --at thigh=12n` | 0 | errors=0, access_ns=4.832, wordline_margin_ns=7.385, write_lift_max_v=0.001067 | 123 s | 123 s |
| `signoff sim characterise/timing.toml setup --corner ss --out build/characterise/runs/setup_ss_vdd_1.40_low_range_1_tsu_0.8n --at vdd=1.40 --at low_range=1 --at tsu=0.8n` | 0 | errors=0 | 130 s | 130 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.62_low_range_0_tcyc_6n_thigh_1n --at vdd=1.62 --at low_range=0 --at tcyc=6n --at thigh=1n` | 0 | errors=0, access_ns=1.628, wordline_margin_ns=-0.4245, write_lift_max_v=0.001979 | 84 s | 84 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.40_low_range_1_tcyc_8n_thigh_3n --at vdd=1.40 --at low_range=1 --at tcyc=8n --at thigh=3n` | 0 | errors=0, access_ns=4.822, wordline_margin_ns=-0.879, write_lift_max_v=0.0009964 | 101 s | 102 s |
| `signoff sim characterise/timing.toml setup --corner ss --out build/characterise/runs/setup_ss_vdd_1.40_low_range_1_tsu_0n --at vdd=1.40 --at low_range=1 --at tsu=0n` | 0 | errors=56 | 129 s | 129 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.62_low_range_0_tcyc_6.75n_thigh_1.75n --at vdd=1.62 --at low_range=0 --at tcyc=6.75n --at thigh=1.75n` | 0 | errors=0, access_ns=1.631, wordline_margin_ns=0.2438, write_lift_max_v=0.001979 | 100 s | 101 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.40_low_range_1_tcyc_12.5n_thigh_7.5n --at vdd=1.40 --at low_range=1 --at tcyc=12.5n --at thigh=7.5n` | 0 | errors=0, access_ns=4.829, wordline_margin_ns=2.894, write_lift_max_v=0.00102 | 115 s | 116 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.62_low_range_0_tcyc_6.375n_thigh_1.375n --at vdd=1.62 --at low_range=0 --at tcyc=6.375n --at thigh=1.375n` | 0 | errors=0, access_ns=1.624, wordline_margin_ns=-0.1353, write_lift_max_v=0.001983 | 88 s | 88 s |
| `signoff sim characterise/timing.toml setup --corner ss --out build/characterise/runs/setup_ss_vdd_1.40_low_range_1_tsu_0.4n --at vdd=1.40 --at low_range=1 --at tsu=0.4n` | 0 | errors=0 | 129 s | 129 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.40_low_range_1_tcyc_10.25n_thigh_5.25n --at vdd=1.40 --at low_range=1 --at tcyc=10.25n --at thigh=5.25n` | 0 | errors=0, access_ns=4.849, wordline_margin_ns=0.6425, write_lift_max_v=0.001017 | 106 s | 107 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.62_low_range_0_tcyc_6.562n_thigh_1.562n --at vdd=1.62 --at low_range=0 --at tcyc=6.562n --at thigh=1.562n` | 0 | errors=0, access_ns=1.633, wordline_margin_ns=0.05497, write_lift_max_v=0.001984 | 102 s | 103 s |
| `signoff sim characterise/timing.toml setup --corner ss --out build/characterise/runs/setup_ss_vdd_1.40_low_range_1_tsu_0.2n --at vdd=1.40 --at low_range=1 --at tsu=0.2n` | 0 | errors=48 | 127 s | 128 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.40_low_range_1_tcyc_9.125n_thigh_4.125n --at vdd=1.40 --at low_range=1 --at tcyc=9.125n --at thigh=4.125n` | 0 | errors=0, access_ns=4.832, wordline_margin_ns=-0.4808, write_lift_max_v=0.001008 | 100 s | 100 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.62_low_range_0_tcyc_6.469n_thigh_1.469n --at vdd=1.62 --at low_range=0 --at tcyc=6.469n --at thigh=1.469n` | 0 | errors=0, access_ns=1.632, wordline_margin_ns=-0.03925, write_lift_max_v=0.001983 | 81 s | 82 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.62_low_range_0_tcyc_6.516n_thigh_1.516n --at vdd=1.62 --at low_range=0 --at tcyc=6.516n --at thigh=1.516n` | 0 | errors=0, access_ns=1.628, wordline_margin_ns=0.00344, write_lift_max_v=0.001979 | 91 s | 90 s |
| `signoff sim characterise/timing.toml setup --corner ss --out build/characterise/runs/setup_ss_vdd_1.40_low_range_1_tsu_0.3n --at vdd=1.40 --at low_range=1 --at tsu=0.3n` | 0 | errors=48 | 129 s | 129 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.40_low_range_1_tcyc_9.688n_thigh_4.688n --at vdd=1.40 --at low_range=1 --at tcyc=9.688n --at thigh=4.688n` | 0 | errors=0, access_ns=4.812, wordline_margin_ns=0.09399, write_lift_max_v=0.001015 | 107 s | 107 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.62_low_range_0_tcyc_6.766n_thigh_1.766n --at vdd=1.62 --at low_range=0 --at tcyc=6.766n --at thigh=1.766n` | 0 | errors=0, access_ns=1.626, wordline_margin_ns=0.2593, write_lift_max_v=0.001979 | 86 s | 86 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.40_low_range_1_tcyc_9.406n_thigh_4.406n --at vdd=1.40 --at low_range=1 --at tcyc=9.406n --at thigh=4.406n` | 0 | errors=0, access_ns=4.827, wordline_margin_ns=-0.1999, write_lift_max_v=0.001012 | 91 s | 91 s |
| `signoff sim characterise/timing.toml setup --corner ss --out build/characterise/runs/setup_ss_vdd_1.40_low_range_1_tsu_0.35n --at vdd=1.40 --at low_range=1 --at tsu=0.35n` | 0 | errors=16 | 111 s | 110 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.62_low_range_0_tcyc_1.966n_thigh_1.766n --at vdd=1.62 --at low_range=0 --at tcyc=1.966n --at thigh=1.766n` | 1 | d_1.62_low_range_0_tcyc_1.966n_thigh_1.766n/spec/period/ss_low_range_0.0_tcyc_1.966n_thigh_1.766n_vdd_1.62/post.log Not a sign-off. Schematic of control, row_decoder, boost, bitcell, write_driver and 1 more; runs in build/characterise/runs/period_ss_vdd_1.62_low_range_0_tcyc_1.966n_thigh_1.766n/spec | 42 s | 42 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.40_low_range_1_tcyc_9.547n_thigh_4.547n --at vdd=1.40 --at low_range=1 --at tcyc=9.547n --at thigh=4.547n` | 0 | errors=0, access_ns=4.822, wordline_margin_ns=-0.07525, write_lift_max_v=0.001013 | 99 s | 99 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.62_low_range_0_tcyc_4.366n_thigh_1.766n --at vdd=1.62 --at low_range=0 --at tcyc=4.366n --at thigh=1.766n` | 0 | errors=0, access_ns=1.633, wordline_margin_ns=0.2599, write_lift_max_v=0.001946 | 82 s | 82 s |
| `signoff sim characterise/timing.toml setup --corner ss --out build/characterise/runs/setup_ss_vdd_1.40_low_range_1_tsu_0.375n --at vdd=1.40 --at low_range=1 --at tsu=0.375n` | 0 | errors=0 | 109 s | 109 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.62_low_range_0_tcyc_3.166n_thigh_1.766n --at vdd=1.62 --at low_range=0 --at tcyc=3.166n --at thigh=1.766n` | 0 | errors=16, access_ns=1.743, wordline_margin_ns=0.05343, write_lift_max_v=0.00187 | 80 s | 80 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.40_low_range_1_tcyc_9.617n_thigh_4.617n --at vdd=1.40 --at low_range=1 --at tcyc=9.617n --at thigh=4.617n` | 0 | errors=0, access_ns=4.829, wordline_margin_ns=0.01133, write_lift_max_v=0.001015 | 98 s | 97 s |
| `signoff sim characterise/timing.toml setup --corner ss --out build/characterise/runs/setup_ss_vdd_1.62_low_range_0_tsu_0.8n --at vdd=1.62 --at low_range=0 --at tsu=0.8n` | 0 | errors=0 | 104 s | 103 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.62_low_range_0_tcyc_3.766n_thigh_1.766n --at vdd=1.62 --at low_range=0 --at tcyc=3.766n --at thigh=1.766n` | 0 | errors=0, access_ns=1.626, wordline_margin_ns=0.2587, write_lift_max_v=0.001927 | 82 s | 82 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.40_low_range_1_tcyc_10.117n_thigh_5.117n --at vdd=1.40 --at low_range=1 --at tcyc=10.117n --at thigh=5.117n` | 0 | errors=0, access_ns=4.817, wordline_margin_ns=0.5366, write_lift_max_v=0.001017 | 87 s | 87 s |
| `signoff sim characterise/timing.toml setup --corner ss --out build/characterise/runs/setup_ss_vdd_1.62_low_range_0_tsu_0n --at vdd=1.62 --at low_range=0 --at tsu=0n` | 0 | errors=57 | 83 s | 83 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.40_low_range_1_tcyc_5.317n_thigh_5.117n --at vdd=1.40 --at low_range=1 --at tcyc=5.317n --at thigh=5.117n` | 1 | dd_1.40_low_range_1_tcyc_5.317n_thigh_5.117n/spec/period/ss_low_range_1.0_tcyc_5.317n_thigh_5.117n_vdd_1.4/post.log Not a sign-off. Schematic of control, row_decoder, boost, bitcell, write_driver and 1 more; runs in build/characterise/runs/period_ss_vdd_1.40_low_range_1_tcyc_5.317n_thigh_5.117n/spec | 42 s | 41 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.62_low_range_0_tcyc_3.466n_thigh_1.766n --at vdd=1.62 --at low_range=0 --at tcyc=3.466n --at thigh=1.766n` | 0 | errors=0, access_ns=1.633, wordline_margin_ns=0.2588, write_lift_max_v=0.001912 | 69 s | 69 s |
| `signoff sim characterise/timing.toml setup --corner ss --out build/characterise/runs/setup_ss_vdd_1.62_low_range_0_tsu_0.4n --at vdd=1.62 --at low_range=0 --at tsu=0.4n` | 0 | errors=0 | 93 s | 93 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.62_low_range_0_tcyc_3.316n_thigh_1.766n --at vdd=1.62 --at low_range=0 --at tcyc=3.316n --at thigh=1.766n` | 0 | errors=0, access_ns=1.705, wordline_margin_ns=0.1826, write_lift_max_v=0.001886 | 71 s | 70 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.40_low_range_1_tcyc_7.717n_thigh_5.117n --at vdd=1.40 --at low_range=1 --at tcyc=7.717n --at thigh=5.117n` | 0 | errors=0, access_ns=4.883, wordline_margin_ns=0.4425, write_lift_max_v=0.0005908 | 94 s | 93 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.40_low_range_1_tcyc_6.517n_thigh_5.117n --at vdd=1.40 --at low_range=1 --at tcyc=6.517n --at thigh=5.117n` | 0 | errors=56, wordline_margin_ns=-0.8695, write_lift_max_v=-0.002012 | 61 s | 61 s |
| `signoff sim characterise/timing.toml setup --corner ss --out build/characterise/runs/setup_ss_vdd_1.62_low_range_0_tsu_0.2n --at vdd=1.62 --at low_range=0 --at tsu=0.2n` | 0 | errors=50 | 86 s | 86 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.62_low_range_0_tcyc_3.241n_thigh_1.766n --at vdd=1.62 --at low_range=0 --at tcyc=3.241n --at thigh=1.766n` | 0 | errors=0, access_ns=1.778, wordline_margin_ns=0.1064, write_lift_max_v=0.001887 | 77 s | 77 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.40_low_range_1_tcyc_7.117n_thigh_5.117n --at vdd=1.40 --at low_range=1 --at tcyc=7.117n --at thigh=5.117n` | 0 | errors=56, wordline_margin_ns=-0.8674, write_lift_max_v=-0.0003638 | 76 s | 75 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.62_low_range_0_tcyc_3.204n_thigh_1.766n --at vdd=1.62 --at low_range=0 --at tcyc=3.204n --at thigh=1.766n` | 0 | errors=0, access_ns=1.786, wordline_margin_ns=0.09847, write_lift_max_v=0.001887 | 85 s | 85 s |
| `signoff sim characterise/timing.toml setup --corner ss --out build/characterise/runs/setup_ss_vdd_1.62_low_range_0_tsu_0.3n --at vdd=1.62 --at low_range=0 --at tsu=0.3n` | 0 | errors=50 | 88 s | 88 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.40_low_range_1_tcyc_7.417n_thigh_5.117n --at vdd=1.40 --at low_range=1 --at tcyc=7.417n --at thigh=5.117n` | 0 | errors=16, access_ns=4.826, wordline_margin_ns=0.387, write_lift_max_v=-0.0008876 | 84 s | 84 s |
| `signoff sim characterise/timing.toml setup --corner ss --out build/characterise/runs/setup_ss_vdd_1.62_low_range_0_tsu_0.35n --at vdd=1.62 --at low_range=0 --at tsu=0.35n` | 0 | errors=0 | 96 s | 96 s |
| `signoff sim characterise/timing.toml setup --corner ff --out build/characterise/runs/setup_ff_vdd_1.98_low_range_0_tsu_0.8n --at vdd=1.98 --at low_range=0 --at tsu=0.8n` | 0 | errors=0 | 107 s | 107 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.40_low_range_1_tcyc_7.567n_thigh_5.117n --at vdd=1.40 --at low_range=1 --at tcyc=7.567n --at thigh=5.117n` | 0 | errors=0, access_ns=4.88, wordline_margin_ns=0.4556, write_lift_max_v=0.0002003 | 91 s | 90 s |
| `signoff sim characterise/timing.toml setup --corner ff --out build/characterise/runs/setup_ff_vdd_1.98_low_range_0_tsu_0n --at vdd=1.98 --at low_range=0 --at tsu=0n` | 0 | errors=48 | 96 s | 95 s |
| `signoff sim characterise/timing.toml setup --corner ff --out build/characterise/runs/setup_ff_vdd_1.60_low_range_1_tsu_0.8n --at vdd=1.60 --at low_range=1 --at tsu=0.8n` | 0 | errors=0 | 118 s | 117 s |
| `signoff sim characterise/timing.toml period --corner ss --out build/characterise/runs/period_ss_vdd_1.40_low_range_1_tcyc_7.492n_thigh_5.117n --at vdd=1.40 --at low_range=1 --at tcyc=7.492n --at thigh=5.117n` | 0 | errors=0, access_ns=4.884, wordline_margin_ns=0.4197, write_lift_max_v=-0.000167 | 91 s | 90 s |
| `signoff sim characterise/timing.toml setup --corner ff --out build/characterise/runs/setup_ff_vdd_1.98_low_range_0_tsu_0.4n --at vdd=1.98 --at low_range=0 --at tsu=0.4n` | 0 | errors=0 | 104 s | 103 s |
| `signoff sim characterise/timing.toml setup --corner ff --out build/characterise/runs/setup_ff_vdd_1.60_low_range_1_tsu_0n --at vdd=1.60 --at low_range=1 --at tsu=0n` | 0 | errors=48 | 110 s | 110 s |
| `signoff sim characterise/timing.toml energy --corner tt --out build/characterise/runs/energy_tt_vdd_1.80_low_range_0 --at vdd=1.80 --at low_range=0` | 0 | errors=0, read_energy_pj=5.884, control_pj=1.461, row_decoder_pj=0.8585, se_driver_pj=0.5791, boost_pj=0.0005556, array_pj=2.985, unassigned_pj=2.594e-13 | 80 s | 80 s |
| `signoff sim characterise/timing.toml setup --corner ff --out build/characterise/runs/setup_ff_vdd_1.98_low_range_0_tsu_0.2n --at vdd=1.98 --at low_range=0 --at tsu=0.2n` | 0 | errors=48 | 94 s | 94 s |
| `signoff sim characterise/timing.toml energy --corner tt --out build/characterise/runs/energy_tt_vdd_1.40_low_range_1 --at vdd=1.40 --at low_range=1` | 0 | errors=0, read_energy_pj=5.653, control_pj=0.9469, row_decoder_pj=0.4967, se_driver_pj=0.3331, boost_pj=2.095, array_pj=1.781, unassigned_pj=2.46e-13 | 92 s | 92 s |
| `signoff sim characterise/timing.toml setup --corner ff --out build/characterise/runs/setup_ff_vdd_1.60_low_range_1_tsu_0.4n --at vdd=1.60 --at low_range=1 --at tsu=0.4n` | 0 | errors=0 | 127 s | 126 s |
| `signoff sim characterise/timing.toml setup --corner ff --out build/characterise/runs/setup_ff_vdd_1.98_low_range_0_tsu_0.3n --at vdd=1.98 --at low_range=0 --at tsu=0.3n` | 0 | errors=0 | 103 s | 102 s |
| `signoff sim characterise/timing.toml setup --corner ff --out build/characterise/runs/setup_ff_vdd_1.60_low_range_1_tsu_0.2n --at vdd=1.60 --at low_range=1 --at tsu=0.2n` | 0 | errors=48 | 115 s | 115 s |
| `signoff sim characterise/timing.toml setup --corner ff --out build/characterise/runs/setup_ff_vdd_1.98_low_range_0_tsu_0.25n --at vdd=1.98 --at low_range=0 --at tsu=0.25n` | 0 | errors=48 | 97 s | 97 s |
| `signoff sim characterise/timing.toml setup --corner ff --out build/characterise/runs/setup_ff_vdd_1.60_low_range_1_tsu_0.3n --at vdd=1.60 --at low_range=1 --at tsu=0.3n` | 0 | errors=0 | 121 s | 121 s |
| `signoff sim characterise/timing.toml setup --corner ff --out build/characterise/runs/setup_ff_vdd_1.60_low_range_1_tsu_0.25n --at vdd=1.60 --at low_range=1 --at tsu=0.25n` | 0 | errors=48 | 116 s | 116 s |
| `signoff sim characterise/timing.toml period --corner sf --out build/characterise/runs/period_sf_vdd_1.40_low_range_1_tcyc_7.992n_thigh_5.117n --at vdd=1.40 --at low_range=1 --at tcyc=7.992n --at thigh=5.117n` | 0 | errors=0, access_ns=3.133, wordline_margin_ns=2.03, write_lift_max_v=0.001947 | 99 s | 98 s |
| `signoff sim characterise/timing.toml period --corner ff --out build/characterise/runs/period_ff_vdd_1.40_low_range_1_tcyc_7.992n_thigh_5.117n --at vdd=1.40 --at low_range=1 --at tcyc=7.992n --at thigh=5.117n` | 0 | errors=0, access_ns=2.987, wordline_margin_ns=2.159, write_lift_max_v=0.001773 | 103 s | 102 s |
| `signoff sim characterise/timing.toml period --corner tt --out build/characterise/runs/period_tt_vdd_1.40_low_range_1_tcyc_7.992n_thigh_5.117n --at vdd=1.40 --at low_range=1 --at tcyc=7.992n --at thigh=5.117n` | 0 | errors=0, access_ns=3.406, wordline_margin_ns=1.771, write_lift_max_v=0.001556 | 109 s | 108 s |
| `signoff sim characterise/timing.toml period --corner tt --out build/characterise/runs/period_tt_vdd_1.62_low_range_0_tcyc_3.454n_thigh_1.766n --at vdd=1.62 --at low_range=0 --at tcyc=3.454n --at thigh=1.766n` | 0 | errors=0, access_ns=1.283, wordline_margin_ns=0.5259, write_lift_max_v=0.002419 | 83 s | 82 s |
| `signoff sim characterise/timing.toml period --corner fs --out build/characterise/runs/period_fs_vdd_1.40_low_range_1_tcyc_7.992n_thigh_5.117n --at vdd=1.40 --at low_range=1 --at tcyc=7.992n --at thigh=5.117n` | 0 | errors=0, access_ns=3.556, wordline_margin_ns=1.644, write_lift_max_v=0.001315 | 95 s | 95 s |
| `signoff sim characterise/timing.toml period --corner ff --out build/characterise/runs/period_ff_vdd_1.62_low_range_0_tcyc_3.454n_thigh_1.766n --at vdd=1.62 --at low_range=0 --at tcyc=3.454n --at thigh=1.766n` | 0 | errors=0, access_ns=1.071, wordline_margin_ns=0.7049, write_lift_max_v=0.002949 | 86 s | 85 s |
| `signoff sim characterise/timing.toml period --corner sf --out build/characterise/runs/period_sf_vdd_1.62_low_range_0_tcyc_3.454n_thigh_1.766n --at vdd=1.62 --at low_range=0 --at tcyc=3.454n --at thigh=1.766n` | 0 | errors=0, access_ns=1.237, wordline_margin_ns=0.5513, write_lift_max_v=0.002768 | 71 s | 71 s |
| `signoff sim characterise/timing.toml period --corner fs --out build/characterise/runs/period_fs_vdd_1.62_low_range_0_tcyc_3.454n_thigh_1.766n --at vdd=1.62 --at low_range=0 --at tcyc=3.454n --at thigh=1.766n` | 0 | errors=0, access_ns=1.288, wordline_margin_ns=0.5304, write_lift_max_v=0.002173 | 85 s | 85 s |
