# Crossing corners

| Item | Value |
|---|---|
| Command | `make crossings` |
| Circuit | commit e92791a (Long runs draw the core first and name the netlists they simulate; a whole run on a fresh clone was made, so its pending row goes), spice/, rtl/, signoff/ and cmult/ as committed |
| Tree | clean |
| Date | 2026-12-23 15:13 |
| Wall time | 7.8 min on at most 2 cores |
| Netlists | cmult_core extracted from its layout (capacitance only); every other cell schematic |

The zs, pd and wake benches, nominal and without mismatch, at seven crossings of process, supply, temperature and passives that the four corners of the limits leave out. Each corner is one `signoff sim` run of the three benches, and the status beside each figure is that run's verdict on the row, against the limit of the specification or of the project as written in the configuration. Netlists: cmult_core extracted from its layout (capacitance only); every other cell schematic.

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
| k_2k | zs.k_2k | at least 19, at most 23 | 21.21, met | 21.2, met | 21.23, met | 21.23, met | 21.21, met | 21.26, met | 21.19, met |
| q_band | zs.q_min_band | at least 10 | 12.27, met | 15.28, met | 12.43, met | 15.45, met | 12.3, met | 17.07, met | 11.24, met |
| q_wide | zs.q_min_wide | at least 10 (stretch), asked at tt only | 8.842, missed | 11.12, met | 8.959, missed | 11.23, met | 8.872, missed | 12.47, met | 8.088, missed |
| pin_peaking | zs.peaking_db | at most 1 dB | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met |
| i_pd | pd.i_vdd_na | at most 100 nA | 2.78, met | 1.779, met | 2.788, met | 1.755, met | 3.496, met | 1.725, met | 6.453, met |
| t_wake | wake.t_wake_us | at most 150 us | 37.43, met | 40.53, met | 37.92, met | 44.95, met | 37.2, met | 39.63, met | 37.69, met |
| qfg_offset | zs.qfg_offset_mv | at most 1 mV | 0.01029, met | 0.003962, met | 0.03822, met | 0.02489, met | 0.01375, met | 0.01921, met | 0.02026, met |
| pre_release_error | wake.in_error_mv | at most 0.5 mV | 0.02669, met | 0.1359, met | 0.06835, met | 0.3615, met | 0.04226, met | 0.1254, met | 0.0281, met |
| pin_offset_abs | zs.pin_offset_abs_na | at most 20 nA | 9.546, met | 10.51, met | 7.706, met | 7.332, met | 9.755, met | 7.994, met | 12.85, met |
| q_band_hot | zs.q_min_band | at least 10.5, asked at ss_hot only | 12.27, met | 15.28, met | 12.43, met | 15.45, met | 12.3, met | 17.07, met | 11.24, met |

Missed or not measured: q_wide at sf_hot (missed on the schematic), q_wide at fs_hot (missed on the schematic), q_wide at ff_hot_1v62 (missed on the schematic), q_wide at ff_hot_rc_high (missed on the schematic).

## Other figures

| Figure | Unit | sf_hot | sf_cold | fs_hot | fs_cold | ff_hot_1v62 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| zs.i_array_ua | uA | 4.74 | 4.731 | 4.813 | 4.777 | 4.757 | 4.807 | 4.775 |
| zs.pin_offset_na | nA | 9.546 | 10.51 | 7.706 | 7.332 | 9.755 | 7.994 | 12.85 |
| zs.gm_in_us | uS | 8.788 | 11.24 | 8.908 | 11.34 | 8.825 | 11.32 | 8.921 |
| zs.cpar_in_pf | pF | 2.228 | 2.343 | 2.142 | 2.135 | 2.206 | 1.976 | 2.294 |
| zs.rp_mohm | MOhm | 46.33 | 28.25 | 48.88 | 32.22 | 44.08 | 31.75 | 49.28 |
| pd.i_seq_na | nA | 2.579 | 1.751 | 2.613 | 1.727 | 3.304 | 1.698 | 6.146 |
| wake.t_pre_us | us | 60.54 | 60.54 | 60.54 | 60.54 | 60.54 | 60.54 | 60.53 |

## Failures and errors

- sf_hot: row q_wide, missed on the schematic: 8.8424 (at least 10) at sf_hot
- fs_hot: row q_wide, missed on the schematic: 8.95892 (at least 10) at fs_hot
- ff_hot_1v62: row q_wide, missed on the schematic: 8.87222 (at least 10) at ff_hot_1v62
- ff_hot_rc_high: row q_wide, missed on the schematic: 8.08845 (at least 10) at ff_hot_rc_high

## Simulations

| Command | Exit | Wall time |
|---|---|---|
| `signoff sim benches/long.toml zs pd wake --corner sf_hot --samples 0 -j 2 --out build/work/runs/crossings/sf_hot` | 0 | 64 s |
| `signoff sim benches/long.toml zs pd wake --corner sf_cold --samples 0 -j 2 --out build/work/runs/crossings/sf_cold` | 0 | 70 s |
| `signoff sim benches/long.toml zs pd wake --corner fs_hot --samples 0 -j 2 --out build/work/runs/crossings/fs_hot` | 0 | 65 s |
| `signoff sim benches/long.toml zs pd wake --corner fs_cold --samples 0 -j 2 --out build/work/runs/crossings/fs_cold` | 0 | 64 s |
| `signoff sim benches/long.toml zs pd wake --corner ff_hot_1v62 --samples 0 -j 2 --out build/work/runs/crossings/ff_hot_1v62` | 0 | 64 s |
| `signoff sim benches/long.toml zs pd wake --corner ss_cold_rc_low --samples 0 -j 2 --out build/work/runs/crossings/ss_cold_rc_low` | 0 | 75 s |
| `signoff sim benches/long.toml zs pd wake --corner ff_hot_rc_high --samples 0 -j 2 --out build/work/runs/crossings/ff_hot_rc_high` | 0 | 69 s |
