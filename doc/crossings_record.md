# Crossing runs

Written by crossings/report.py from the output of crossings/run.py in build/crossings;
edit neither this file nor the runs by hand. Each row is one command,
`signoff sim CONFIG BENCH --corner CROSSING --out FOLDER --at SETTING ...`, with its
exit status and the figures it printed.

## bitcell_read (crossings/blocks.toml)

| Crossing | Settings | Exit | q_max_v | read_current_ua | read_current_drop_ua | read_current_half_ua | read_disturb_mv | rnm_mv |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high | vdd=1.98, low_range=0 | 0 | 0.15879 | 272.13 | 265.59 | 247.25 | 158.79 | 472.94 |
| ss_hot_low | vdd=1.40, low_range=1 | 0 | 0.10756 | 88.012 | 84.485 | 78.442 | 107.56 | 407.91 |
| ff_hot_low | vdd=1.40, low_range=1 | 0 | 0.12619 | 134.43 | 126.85 | 115.01 | 126.19 | 374.19 |
| ff_hot_low | vdd=1.60, low_range=1 | 0 | 0.15579 | 186.7 | 178.02 | 160.87 | 155.79 | 388.79 |
| ff_cold_low | vdd=1.40, low_range=1 | 0 | 0.099 | 169.7 | 159.4 | 144.28 | 98.999 | 411.58 |
| sf_cold | vdd=1.62, low_range=0 | 0 | 0.13743 | 225.93 | 218.08 | 202.27 | 137.43 | 337.76 |
| fs_hot | vdd=1.40, low_range=1 | 0 | 0.10204 | 89.474 | 85.164 | 78.337 | 102.04 | 435.2 |
| ss_passives_high | vdd=1.40, low_range=1 | 0 | 0.081111 | 109.34 | 104.64 | 97.37 | 81.111 | 432.78 |
| ff_passives_low | vdd=1.60, low_range=1 | 0 | 0.12401 | 241.38 | 229.81 | 208.3 | 124.02 | 440.8 |

## bitcell_write (crossings/blocks.toml)

| Crossing | Settings | Exit | flip_v | write_margin_mv |
|---|---|---|---|---|
| ss_cold_high | vdd=1.98, low_range=0 | 0 | 0.80762 | 807.62 |
| ss_hot_low | vdd=1.40, low_range=1 | 0 | 0.43962 | 439.62 |
| ff_hot_low | vdd=1.40, low_range=1 | 0 | 0.47466 | 474.66 |
| ff_hot_low | vdd=1.60, low_range=1 | 0 | 0.59666 | 596.66 |
| ff_cold_low | vdd=1.40, low_range=1 | 0 | 0.48259 | 482.59 |
| sf_cold | vdd=1.62, low_range=0 | 0 | 0.71459 | 714.59 |
| fs_hot | vdd=1.40, low_range=1 | 0 | 0.35466 | 354.65 |
| ss_passives_high | vdd=1.40, low_range=1 | 0 | 0.43358 | 433.58 |
| ff_passives_low | vdd=1.60, low_range=1 | 0 | 0.61161 | 611.61 |

## boost (crossings/blocks.toml)

| Crossing | Settings | Exit | rail_max_v | lift_min_v | header_off_ns | plate_up_ns | boost_go_ns | plate_down_ns | header_on_ns |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high | vdd=1.98, low_range=0 | 0 | 1.98 |  |  |  |  |  |  |
| ss_hot_low | vdd=1.40, low_range=1 | 0 | 1.6067 | 0.20271 | 0.28204 | 0.6745 | 0.99844 | 0.54138 | 1.3109 |
| ff_hot_low | vdd=1.40, low_range=1 | 0 | 1.6384 | 0.21283 | 0.21136 | 0.52308 | 0.75418 | 0.44985 | 0.93675 |
| ff_hot_low | vdd=1.60, low_range=1 | 0 | 1.8727 | 0.23137 | 0.17182 | 0.42439 | 0.60792 | 0.37309 | 0.7243 |
| ff_cold_low | vdd=1.40, low_range=1 | 0 | 1.6466 | 0.23654 | 0.19882 | 0.56898 | 0.82304 | 0.44207 | 1.1757 |
| sf_cold | vdd=1.62, low_range=0 | 0 | 1.62 |  |  |  |  |  |  |
| fs_hot | vdd=1.40, low_range=1 | 0 | 1.6124 | 0.20301 | 0.25992 | 0.59447 | 0.86864 | 0.49054 | 1.0377 |
| ss_passives_high | vdd=1.40, low_range=1 | 0 | 1.6347 | 0.22633 | 0.28747 | 0.87993 | 1.2852 | 0.65406 | 1.7554 |
| ff_passives_low | vdd=1.60, low_range=1 | 0 | 1.8538 | 0.24401 | 0.15319 | 0.3877 | 0.54825 | 0.32257 | 0.7634 |

## cycles (crossings/blocks.toml)

| Crossing | Settings | Exit | errors | bitline_max_v | pchg_to_wl_ps |
|---|---|---|---|---|---|
| ss_cold_high | vdd=1.98, low_range=0 | 0 | 0 | 2.0762 | 53.239 |
| ss_hot_low | vdd=1.40, low_range=1 | 0 | 0 | 1.4795 | 158.7 |
| ff_hot_low | vdd=1.40, low_range=1 | 0 | 0 | 1.4847 | 89.486 |
| ff_hot_low | vdd=1.60, low_range=1 | 0 | 0 | 1.6896 | 63.52 |
| ff_cold_low | vdd=1.40, low_range=1 | 0 | 0 | 1.4751 | 77.082 |
| sf_cold | vdd=1.62, low_range=0 | 0 | 0 | 1.6976 | 59.339 |
| fs_hot | vdd=1.40, low_range=1 | 0 | 0 | 1.4815 | 146.28 |
| ss_passives_high | vdd=1.40, low_range=1 | 0 | 0 | 1.4658 | 166.38 |
| ff_passives_low | vdd=1.60, low_range=1 | 0 | 0 | 1.6843 | 47.371 |

## sense_amp (crossings/column.toml)

| Crossing | Settings | Exit | offset_mv | resolve_ns |
|---|---|---|---|---|
| ss_cold_high | vdd=1.98, low_range=0 | 0 | 0.47607 | 0.092407 |
| ss_hot_low | vdd=1.40, low_range=1 | 0 | -0.62256 | 0.21959 |
| ff_hot_low | vdd=1.40, low_range=1 | 0 | 0.036621 | 0.13859 |
| ff_hot_low | vdd=1.60, low_range=1 | 0 | 0.40283 | 0.1104 |
| ff_cold_low | vdd=1.40, low_range=1 | 0 | -0.1831 | 0.11961 |
| sf_cold | vdd=1.62, low_range=0 | 0 | 0.40283 | 0.088479 |
| fs_hot | vdd=1.40, low_range=1 | 0 | -0.62256 | 0.21705 |
| ss_passives_high | vdd=1.40, low_range=1 | 0 | -0.6958 | 0.18053 |
| ff_passives_low | vdd=1.60, low_range=1 | 0 | 0.32959 | 0.091609 |

## precharge (crossings/column.toml)

| Crossing | Settings | Exit | bl_start_mv | recovery_ns |
|---|---|---|---|---|
| ss_cold_high | vdd=1.98, low_range=0 | 0 | -57.444 | 0.50411 |
| ss_hot_low | vdd=1.40, low_range=1 | 0 | -50.884 | 0.8664 |
| ff_hot_low | vdd=1.40, low_range=1 | 0 | -53.314 | 0.5798 |
| ff_hot_low | vdd=1.60, low_range=1 | 0 | -57.8 | 0.50005 |
| ff_cold_low | vdd=1.40, low_range=1 | 0 | -49.635 | 0.61492 |
| sf_cold | vdd=1.62, low_range=0 | 0 | -53.857 | 0.66093 |
| fs_hot | vdd=1.40, low_range=1 | 0 | -49.449 | 0.62988 |
| ss_passives_high | vdd=1.40, low_range=1 | 0 | -46.671 | 0.94026 |
| ff_passives_low | vdd=1.60, low_range=1 | 0 | -52.881 | 0.48408 |

## replica (crossings/replica.toml)

| Crossing | Settings | Exit | low_n_v | rwl_to_se_ns | rwl_to_rbl_ns | rbl_to_se_ns | se_rise_ns | se_to_seb_ns | wl_to_50mv_ns | se_lead_ns | split_at_se_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high | vdd=1.98, low_range=0 | 0 | 1.9894 | 0.2388 | 0.061719 | 0.17708 | 0.19131 | 0.05958 | 0.015975 | 0.23736 | 1937.4 |
| ss_hot_low | vdd=1.40, low_range=1 | 0 | 0.0043129 | 0.57675 | 0.21383 | 0.36291 | 0.29505 | 0.13584 | 0.055467 | 0.5442 | 1365 |
| ff_hot_low | vdd=1.40, low_range=1 | 0 | 0.0044126 | 0.39057 | 0.13985 | 0.25072 | 0.2406 | 0.10212 | 0.032422 | 0.37506 | 1382.5 |
| ff_hot_low | vdd=1.60, low_range=1 | 0 | 0.0050873 | 0.31015 | 0.10863 | 0.20153 | 0.20328 | 0.076042 | 0.02003 | 0.30473 | 1562.7 |
| ff_cold_low | vdd=1.40, low_range=1 | 0 | 0.0019333 | 0.48083 | 0.14208 | 0.33875 | 0.29749 | 0.11369 | 0.038833 | 0.46227 | 1459.9 |
| sf_cold | vdd=1.62, low_range=0 | 0 | 1.6273 | 0.32919 | 0.074256 | 0.25494 | 0.28348 | 0.082746 | 0.021392 | 0.3326 | 1688.5 |
| fs_hot | vdd=1.40, low_range=1 | 0 | 0.0053003 | 0.48003 | 0.20445 | 0.27558 | 0.23587 | 0.12353 | 0.053526 | 0.4441 | 1227.7 |
| ss_passives_high | vdd=1.40, low_range=1 | 0 | 0.0016719 | 0.78576 | 0.23579 | 0.54997 | 0.4119 | 0.16937 | 0.071326 | 0.74883 | 1456.4 |
| ff_passives_low | vdd=1.60, low_range=1 | 0 | 0.0025455 | 0.33669 | 0.098934 | 0.23775 | 0.22302 | 0.075752 | 0.02073 | 0.33123 | 1664.4 |
