# sram16x16 crossing runs

## 1. Crossings

The five locked corners put every process at one temperature. The crossings below are the
combinations of process, temperature, supply and passives that the specification's ranges
allow and those corners do not hold. Each block bench is run once at each crossing, outside
CI, with `make crossings`, which calls crossings/run.py on each configuration in crossings/
and writes doc/crossings_record.md with every command, its exit status and its figures.

| Crossing | Process | Temperature | Supply | Passives |
|----------|---------|-------------|--------|----------|
| ss_cold_high | ss | -40 C | 1.98 V | res high, cap low |
| ss_hot_low | ss | 125 C | 1.40 V, low range | res high, cap low |
| ff_hot_low | ff | 125 C | 1.40 and 1.60 V, low range | res low, cap high |
| ff_cold_low | ff | -40 C | 1.40 V, low range | res low, cap high |
| sf_cold | sf | -40 C | 1.62 V | typical |
| fs_hot | fs | 125 C | 1.40 V, low range | typical |
| ss_passives_high | ss | -40 C | 1.40 V, low range | res high, cap high |
| ff_passives_low | ff | -40 C | 1.60 V, low range | res low, cap low |

The drawn blocks run from their extracted layouts. The configurations are crossings/column.toml
(sense_amp, precharge), crossings/replica.toml (replica, with the replica column and se_driver
extracted) and crossings/blocks.toml (bitcell_read, bitcell_write, boost and the whole-macro
cycles bench, with the drawn blocks extracted as in the macro).

## 2. Results

The runs of the present design are in doc/crossings_record.md. Every run ended with exit 0.
The worst figure of each bench is compared below with the worst at the locked corners and
with its row.

| Bench | Figure | Worst crossing | Value | Locked corners | Row |
|-------|--------|----------------|-------|----------------|-----|
| bitcell_read | read current, 1.40 V | ss_hot_low | 88.0 uA | 109.3 uA (ss) | at least 40 uA |
| bitcell_read | read noise margin, nominal | sf_cold | 337.8 mV | 301.4 mV (sf, 125 C) | mismatch row at sf, 125 C |
| bitcell_write | write margin, nominal | fs_hot | 354.7 mV | 249.2 mV, mean less 3 sigma (fs, -40 C) | mismatch row at fs, -40 C |
| boost | least lift | ss_hot_low | 0.203 V | 0.204 V (ss) | at least 0.15 V |
| boost | highest rail | ff_hot_low, 1.60 V | 1.873 V | 1.882 V (ff) | at most 1.98 V |
| replica | RBL to SE, low range | ss_passives_high | 0.550 ns | 0.511 ns (ss) | at most 0.8 ns |
| replica | RBL to SE, normal range | sf_cold | 0.255 ns | 0.254 ns (ss) | at most 0.6 ns |
| replica | SE rise | ss_passives_high | 0.412 ns | 0.411 ns (ss) | at most 0.8 ns |
| sense_amp | resolve time, 1.40 V | ss_hot_low | 0.220 ns | 0.184 ns | at most 0.5 ns |
| sense_amp | resolve time, 1.62 V | sf_cold | 0.088 ns | 0.132 ns | at most 0.3 ns |
| precharge | recovery, 1.40 V | ss_passives_high | 0.940 ns | 0.940 ns (ss) | at most 1.0 ns |
| cycles | bit errors | every crossing | 0 | 0 | 0 |
| cycles | highest bitline | ss_cold_high | 2.076 V | 2.081 V (fs) | at most 1.98 V, missed |
| cycles | precharge-to-wordline gap | ff_passives_low | 47.4 ps | 51 ps (fs) | none |

One figure misses its row at a crossing. The highest bitline at ss_cold_high is the precharge
coupling of section 9 of the design notes, already open at fs. The precharge recovery missed
its row at ss_passives_high (1.091 ns) in the first crossing runs, because the precharge
configuration had simulated the sense amplifier's schematic. Section 13 of the design notes
gives the mend (wider pull-ups, the sense amplifier extracted in the precharge configuration),
after which the crossings above were run again. The wider pull-ups load PCHG_N, so the
precharge now turns off 47 ps before the wordline at ff_passives_low, and every bit still
reads correctly.

The sense amplifier resolves more slowly hot than cold at 1.40 V (0.220 ns at ss, 125 C,
against 0.184 ns at the locked corners), where the access budget assumes ss at -40 C is the
slowest. Its row keeps more than twice that as margin. The crossings run without mismatch,
so the mismatch rows keep the corner where their nominal figure is worst.
