# Offset trim over mismatch samples

| Item | Value |
|---|---|
| Command | `make trim_mc` |
| Circuit | commit c8148a7 (Trim bench with the filter: the filter's branch current adds to the pin current), spice/, rtl/, signoff/ and cmult/ as committed |
| Tree | not clean: `doc/design_notes.md` (M) |
| Date | 2026-12-24 00:29 |
| Wall time | 45.8 min on at most 2 cores |
| Netlists | cmult_core extracted from its layout (capacitance only); cmult_seq from build/cmult_seq.spice; every other cell schematic |

Fixed-seed mismatch samples (seeds 1 to 200) at tt and ss_cold. Netlists: cmult_core extracted from its layout (capacitance only); cmult_seq from build/cmult_seq.spice; every other cell schematic.

| Corner | Process | Supply | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal | nominal |
| ss_cold | ss | 1.62 V | -40 C | high | high |

## Offset trim

The trim bench with the datasheet filter beside its 10 kOhm driver, over the same seeds at each corner. Each sample's code is found at 27 C by bisection on the sign of the pin current and then held at -40 C and 85 C in the same run. The filter's output offset is taken with the 10 kOhm driver opened, at 27 C, at code 100000 and at the sample's code. The spread is three sample sigmas about the mean.

### tt

| Figure | Mean | 3 sigma | Least | Greatest |
|---|---|---|---|---|
| pin offset, untrimmed, 27 C | 3.7 nA | 571.1 nA | -657.4 nA | 482.0 nA |
| pin offset, trimmed, 27 C | 1.5 nA | 82.5 nA | -19.7 nA | 361.7 nA |
| pin offset, trimmed, -40 C | 8.6 nA | 111.5 nA | -38.7 nA | 444.5 nA |
| pin offset, trimmed, 85 C | -22877.3 nA | 970539.8 nA | -4575170.0 nA | 316.0 nA |
| filter output offset, untrimmed, 27 C | -2.7 mV | 425.9 mV | -359.3 mV | 490.2 mV |
| filter output offset, trimmed, 27 C | -1.1 mV | 61.5 mV | -269.7 mV | 14.7 mV |

Samples with figures: 200 of 200. Codes 19 to 51, at least 12 steps from either end.

### ss_cold

| Figure | Mean | 3 sigma | Least | Greatest |
|---|---|---|---|---|
| pin offset, untrimmed, 27 C | -31536.8 nA | 1317894.1 nA | -6118710.0 nA | 481.6 nA |
| pin offset, trimmed, 27 C | 0.5 nA | 42.5 nA | -17.4 nA | 116.5 nA |
| pin offset, trimmed, -40 C | 751.6 nA | 997483.3 nA | -3193490.0 nA | 3337420.0 nA |
| pin offset, trimmed, 85 C | 21380.9 nA | 893565.8 nA | -62.8 nA | 4148640.0 nA |
| filter output offset, untrimmed, 27 C | -2.7 mV | 494.4 mV | -411.4 mV | 564.7 mV |
| filter output offset, trimmed, 27 C | -0.4 mV | 36.5 mV | -99.8 mV | 14.9 mV |

Samples with figures: 194 of 200. Codes 17 to 51, at least 12 steps from either end.

## Failures and errors

- ss_cold: `signoff sim` exited with 1.
- trim_filter sample 57: figures missing from build/work/runs/mc_trim_ss_cold/spec/trim_filter/ss_cold_sample_57/command.log at ss_cold
- trim_filter sample 86: figures missing from build/work/runs/mc_trim_ss_cold/spec/trim_filter/ss_cold_sample_86/command.log at ss_cold
- trim_filter sample 123: figures missing from build/work/runs/mc_trim_ss_cold/spec/trim_filter/ss_cold_sample_123/command.log at ss_cold
- trim_filter sample 133: figures missing from build/work/runs/mc_trim_ss_cold/spec/trim_filter/ss_cold_sample_133/command.log at ss_cold
- trim_filter sample 166: figures missing from build/work/runs/mc_trim_ss_cold/spec/trim_filter/ss_cold_sample_166/command.log at ss_cold
- trim_filter sample 196: figures missing from build/work/runs/mc_trim_ss_cold/spec/trim_filter/ss_cold_sample_196/command.log at ss_cold

## Simulations

| Command | Exit | Wall time |
|---|---|---|
| `signoff sim benches/long.toml trim_filter --corner tt --samples 200 -j 2 --out build/work/runs/mc_trim_tt` | 0 | 1320 s |
| `signoff sim benches/long.toml trim_filter --corner ss_cold --samples 200 -j 2 --out build/work/runs/mc_trim_ss_cold` | 1 | 1430 s |
