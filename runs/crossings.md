# Crossing corners

| Item | Value |
|---|---|
| Command | `make crossings LONG_JOBS=2` |
| Circuit | commit 36c6e87 (Wake, wake_live and filter_wake solve the run-state reference and the woken macro each alone: together they failed every operating-point method at two cold crossings, and the transient operating point gave a wrong reference), spice/, rtl/, signoff/ and cmult/ as committed |
| Tree | clean |
| Date | 2026-12-24 10:58 |
| Wall time | 29.4 min on at most 2 cores |
| Netlists | cmult_core extracted from its layout (capacitance only); cmult_seq from build/cmult_seq.spice; every other cell schematic |

The zs, pd and wake benches, nominal and without mismatch, at seven crossings of process, supply, temperature and passives that the four corners of the limits leave out. Each corner is one `signoff sim` run of the three benches, and the status beside each figure is that run's verdict on the row, against the limit of the specification or of the project as written in the configuration. Netlists: cmult_core extracted from its layout (capacitance only); cmult_seq from build/cmult_seq.spice; every other cell schematic.

| Corner | Process | Supply | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| sf_hot | sf | 1.62 V | 85 C | nominal | nominal |
| sf_cold | sf | 1.62 V | -40 C | nominal | nominal |
| fs_hot | fs | 1.62 V | 85 C | nominal | nominal |
| fs_cold | fs | 1.62 V | -40 C | nominal | nominal |
| ff_hot_1v62 | ff | 1.62 V | 85 C | nominal | nominal |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low | low |
| ff_hot_rc_high | ff | 1.98 V | 85 C | high | high |

## Rows

| Row | Figure | Limit | sf_hot | sf_cold | fs_hot | fs_cold | ff_hot_1v62 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|---|
| k_2k | zs.k_2k | at least 19, at most 23 | 21.72, met | 21.7, met | 21.73, met | 21.73, met | 21.72, met | 21.76, met | 21.7, met |
| q_band | zs.q_min_band | at least 10 | 12.41, met | 15.45, met | 12.54, met | 15.48, met | 12.44, met | 17.14, met | 11.41, met |
| q_wide | zs.q_min_wide | at least 10 (stretch), asked at tt only | 8.948, missed | 11.24, met | 9.04, missed | 11.25, met | 8.976, missed | 12.51, met | 8.21, missed |
| pin_peaking | zs.peaking_db | at most 1 dB | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met |
| i_pd | pd.i_vdd_na | at most 100 nA | 12.46, met | 10.71, met | 14.51, met | 14.01, met | 15.51, met | 12.6, met | 23.41, met |
| t_wake | wake.t_wake_us | at most 150 us | 35.89, met | 37.67, met | 36.09, met | 38.92, met | 35.68, met | 37.4, met | 35.94, met |
| qfg_offset | zs.qfg_offset_mv | at most 1 mV | 0.01029, met | 0.003963, met | 0.03822, met | 0.02489, met | 0.01375, met | 0.01921, met | 0.02026, met |
| pre_release_error | wake.in_error_mv | at most 0.5 mV | 0.02735, met | 0.1588, met | 0.0351, met | 0.3555, met | 0.0365, met | 0.1374, met | 0.02262, met |
| pin_offset_abs | zs.pin_offset_abs_na | at most 20 nA | 9.148, met | 10.5, met | 7.424, met | 7.327, met | 9.42, met | 7.99, met | 12.52, met |
| bench_iref | zs.iref_error_pct | at least -0.5, at most 0.5 % | 0.06891, met | 0.00372, met | 0.06447, met | 0.01311, met | 0.07654, met | -0.0009416, met | 0.1337, met |
| q_band_hot | zs.q_min_band | at least 10.5, asked at ss_hot only | 12.41, met | 15.45, met | 12.54, met | 15.48, met | 12.44, met | 17.14, met | 11.41, met |
| k_2k_trim_ends | zs.k_2k | at least 19, at most 23 | 21.72, met | 21.7, met | 21.73, met | 21.73, met | 21.72, met | 21.76, met | 21.7, met |
| q_band_trim_ends | zs.q_min_band | at least 10.5 | 12.41, met | 15.45, met | 12.54, met | 15.48, met | 12.44, met | 17.14, met | 11.41, met |
| i_pd_budget | pd.i_vdd_na | at most 25 nA | 12.46, met | 10.71, met | 14.51, met | 14.01, met | 15.51, met | 12.6, met | 23.41, met |

Missed or not measured: q_wide at sf_hot (missed on the schematic), q_wide at fs_hot (missed on the schematic), q_wide at ff_hot_1v62 (missed on the schematic), q_wide at ff_hot_rc_high (missed on the schematic).

## Other figures

| Figure | Unit | sf_hot | sf_cold | fs_hot | fs_cold | ff_hot_1v62 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| zs.i_array_ua | uA | 4.74 | 4.731 | 4.813 | 4.777 | 4.757 | 4.807 | 4.775 |
| zs.pin_offset_na | nA | 9.148 | 10.5 | 7.424 | 7.327 | 9.42 | 7.99 | 12.52 |
| zs.gm_in_us | uS | 8.778 | 11.23 | 8.897 | 11.32 | 8.815 | 11.3 | 8.913 |
| zs.cpar_in_pf | pF | 2.478 | 2.62 | 2.453 | 2.591 | 2.463 | 2.351 | 2.505 |
| zs.rp_mohm | MOhm | 46.34 | 28.28 | 48.9 | 32.31 | 44.1 | 31.81 | 49.29 |
| pd.i_seq_na | nA | 5.567 | 3.931 | 6.082 | 3.908 | 7.801 | 3.81 | 13.33 |
| wake.t_pre_us | us | 60.54 | 60.54 | 60.54 | 60.54 | 60.54 | 60.54 | 60.54 |

## Failures and errors

- sf_hot: row q_wide, missed on the schematic: 8.94826 (at least 10) at sf_hot
- fs_hot: row q_wide, missed on the schematic: 9.04037 (at least 10) at fs_hot
- ff_hot_1v62: row q_wide, missed on the schematic: 8.97567 (at least 10) at ff_hot_1v62
- ff_hot_rc_high: row q_wide, missed on the schematic: 8.20972 (at least 10) at ff_hot_rc_high

## Simulations

| Command | Exit | Wall time |
|---|---|---|
| `signoff sim benches/long.toml zs pd wake --corner sf_hot --samples 0 -j 2 --out build/work/runs/crossings/sf_hot` | 0 | 232 s |
| `signoff sim benches/long.toml zs pd wake --corner sf_cold --samples 0 -j 2 --out build/work/runs/crossings/sf_cold` | 0 | 282 s |
| `signoff sim benches/long.toml zs pd wake --corner fs_hot --samples 0 -j 2 --out build/work/runs/crossings/fs_hot` | 0 | 283 s |
| `signoff sim benches/long.toml zs pd wake --corner fs_cold --samples 0 -j 2 --out build/work/runs/crossings/fs_cold` | 0 | 246 s |
| `signoff sim benches/long.toml zs pd wake --corner ff_hot_1v62 --samples 0 -j 2 --out build/work/runs/crossings/ff_hot_1v62` | 0 | 247 s |
| `signoff sim benches/long.toml zs pd wake --corner ss_cold_rc_low --samples 0 -j 2 --out build/work/runs/crossings/ss_cold_rc_low` | 0 | 292 s |
| `signoff sim benches/long.toml zs pd wake --corner ff_hot_rc_high --samples 0 -j 2 --out build/work/runs/crossings/ff_hot_rc_high` | 0 | 185 s |
