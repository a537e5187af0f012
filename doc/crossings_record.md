# Crossing runs

Written by crossings/report.py from the output of crossings/run.py in build/crossings;
edit neither this file nor the runs by hand. Each row is one command,
`signoff sim CONFIG BENCH --corner CROSSING --out FOLDER --at SETTING ...`, with its
exit status and the figures it printed.

## sense_amp (crossings/column.toml)

| Crossing | Settings | Exit | offset_mv | resolve_ns |
|---|---|---|---|---|
| ss_cold_high | vdd=1.98, low_range=0 | 0 | 0.47607 | 0.092406 |
| ss_hot_low | vdd=1.40, low_range=1 | 0 | -0.62256 | 0.21957 |
| ff_hot_low | vdd=1.40, low_range=1 | 0 | 0.036621 | 0.13859 |
| ff_hot_low | vdd=1.60, low_range=1 | 0 | 0.40283 | 0.1104 |
| ff_cold_low | vdd=1.40, low_range=1 | 0 | -0.1831 | 0.1196 |
| sf_cold | vdd=1.62, low_range=0 | 0 | 0.40283 | 0.088475 |
| fs_hot | vdd=1.40, low_range=1 | 0 | -0.62256 | 0.21704 |
| ss_passives_high | vdd=1.40, low_range=1 | 0 | -0.6958 | 0.18051 |
| ff_passives_low | vdd=1.60, low_range=1 | 0 | 0.32959 | 0.091607 |

## precharge (crossings/column.toml)

| Crossing | Settings | Exit | bl_start_mv | recovery_ns |
|---|---|---|---|---|
| ss_cold_high | vdd=1.98, low_range=0 | 0 | -58.159 | 0.57104 |
| ss_hot_low | vdd=1.40, low_range=1 | 0 | -51.765 | 0.97855 |
| ff_hot_low | vdd=1.40, low_range=1 | 0 | -54.577 | 0.65765 |
| ff_hot_low | vdd=1.60, low_range=1 | 0 | -59.033 | 0.56437 |
| ff_cold_low | vdd=1.40, low_range=1 | 0 | -50.437 | 0.70885 |
| sf_cold | vdd=1.62, low_range=0 | 0 | -54.7 | 0.75788 |
| fs_hot | vdd=1.40, low_range=1 | 0 | -50.297 | 0.7137 |
| ss_passives_high | vdd=1.40, low_range=1 | 0 | -47.472 | 1.0912 |
| ff_passives_low | vdd=1.60, low_range=1 | 0 | -53.639 | 0.55331 |

## replica (crossings/replica.toml)

| Crossing | Settings | Exit | low_n_v | rwl_to_se_ns | rwl_to_rbl_ns | rbl_to_se_ns | se_rise_ns | se_to_seb_ns | wl_to_50mv_ns | se_lead_ns | split_at_se_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high | vdd=1.98, low_range=0 | 0 | 1.9894 | 0.23879 | 0.061718 | 0.17707 | 0.19128 | 0.059581 | 0.015652 | 0.23768 | 1940 |
| ss_hot_low | vdd=1.40, low_range=1 | 0 | 0.004313 | 0.57674 | 0.21384 | 0.3629 | 0.29503 | 0.13584 | 0.054649 | 0.54501 | 1365.2 |
| ff_hot_low | vdd=1.40, low_range=1 | 0 | 0.0044127 | 0.39057 | 0.13986 | 0.25071 | 0.24058 | 0.10212 | 0.031863 | 0.37562 | 1380.1 |
| ff_hot_low | vdd=1.60, low_range=1 | 0 | 0.0050874 | 0.31015 | 0.10863 | 0.20152 | 0.20327 | 0.07604 | 0.019548 | 0.3052 | 1561.5 |
| ff_cold_low | vdd=1.40, low_range=1 | 0 | 0.0019333 | 0.48083 | 0.14208 | 0.33875 | 0.29746 | 0.11368 | 0.038472 | 0.46262 | 1449.4 |
| sf_cold | vdd=1.62, low_range=0 | 0 | 1.6273 | 0.32918 | 0.074257 | 0.25493 | 0.28346 | 0.082744 | 0.021 | 0.33298 | 1678.3 |
| fs_hot | vdd=1.40, low_range=1 | 0 | 0.0053003 | 0.48001 | 0.20444 | 0.27557 | 0.23586 | 0.12353 | 0.05281 | 0.44479 | 1236.5 |
| ss_passives_high | vdd=1.40, low_range=1 | 0 | 0.001672 | 0.78575 | 0.23579 | 0.54996 | 0.41188 | 0.16936 | 0.070671 | 0.74948 | 1446.5 |
| ff_passives_low | vdd=1.60, low_range=1 | 0 | 0.0025455 | 0.33668 | 0.098943 | 0.23774 | 0.223 | 0.075748 | 0.020444 | 0.33151 | 1653.8 |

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
| ss_cold_high | vdd=1.98, low_range=0 | 0 | 0 | 2.0796 | 67.156 |
| ss_hot_low | vdd=1.40, low_range=1 | 0 | 0 | 1.4765 | 180.77 |
| ff_hot_low | vdd=1.40, low_range=1 | 0 | 0 | 1.4861 | 107.19 |
| ff_hot_low | vdd=1.60, low_range=1 | 0 | 0 | 1.6966 | 78.318 |
| ff_cold_low | vdd=1.40, low_range=1 | 0 | 0 | 1.4747 | 97.186 |
| sf_cold | vdd=1.62, low_range=0 | 0 | 0 | 1.7013 | 78.251 |
| fs_hot | vdd=1.40, low_range=1 | 0 | 0 | 1.479 | 164.04 |
| ss_passives_high | vdd=1.40, low_range=1 | 0 | 0 | 1.4651 | 195.64 |
| ff_passives_low | vdd=1.60, low_range=1 | 0 | 0 | 1.6872 | 62.626 |
