# Wake-up of the datasheet filter over mismatch samples

| Item | Value |
|---|---|
| Command | `make filter_mc LONG_JOBS=2` |
| Circuit | commit b91e90c (Array gate three times wider: at ss_cold the trim's end code took 275 mV across the standard devices and least Q fell to 6.9; the attempts and the design notes of the trim under ripple and the quiet wake-up recorded), spice/, rtl/, signoff/ and cmult/ as committed |
| Tree | clean |
| Date | 2026-12-24 09:16 |
| Wall time | 78.5 min on at most 2 cores |
| Netlists | cmult_core extracted from its layout (capacitance only); cmult_seq from build/cmult_seq.spice; every other cell schematic |

The filter_wake_long deck (the datasheet's 500 Hz filter, eight res_xhigh_po segments with their temperature coefficient and noise against this Ceq, EN raised with the sequencer acting from the power-down operating point) at tt over fixed-seed mismatch samples (seeds 1 to 40). Each sample records 60 ms and is judged against its own mean output over the last 1 ms, because a second macro in the deck would draw another mismatch. A sample whose end value still moves by more than 0.1 mV over the last 10 ms gives no figures. Netlists: cmult_core extracted from its layout (capacitance only); cmult_seq from build/cmult_seq.spice; every other cell schematic.

| Corner | Process | Supply | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal | nominal |

| Figure | Value |
|---|---|
| samples with figures | 40 of 40 |
| largest output move after EN, least and greatest | -190.7 mV, 361.9 mV |
| largest output move after EN, mean absolute | 103.8 mV |
| time until the output stays within 1 mV of its end value, mean and sample sigma | 3134 us, 3190 us |
| the same, mean plus 3 sigma | 12703 us |
| the same, worst sample | 14676 us (seed 38) |
| samples over the filter_settle row's 2500 us | 12 |
| end value's move over the last 10 ms, largest | 0.002 mV |

## Trimmed parts at the slow corners

The trim_wake bench at ss_hot and ss_cold over fixed-seed mismatch samples (seeds 1 to 10). Each sample's code is found in the run state at the corner's own temperature, and its wake-up behind the datasheet filter is judged against the same part's run-state level.

### ss_hot

| Figure | Least | Greatest | Worst sample |
|---|---|---|---|
| glitch outside the band between the power-down and the settled level | 2.99 mV | 3.80 mV | seed 1 |
| largest move after EN | 3.38 mV | 10.12 mV | seed 4 |
| enable to within 1 mV of the run-state level | 37.96 us | 995.93 us | seed 3 |
| open plate against IN as CONN rises | -1.47 mV | 2.16 mV | seed 6 |
| plate move from PD falling to PRE release | 3.52 mV | 3.63 mV | seed 5 |

Samples with figures: 10 of 10. Samples over the 10 mV glitch bound: 0.

### ss_cold

| Figure | Least | Greatest | Worst sample |
|---|---|---|---|
| glitch outside the band between the power-down and the settled level | 3.02 mV | 5.24 mV | seed 7 |
| largest move after EN | 3.20 mV | 18.70 mV | seed 10 |
| enable to within 1 mV of the run-state level | 91.09 us | 1485.60 us | seed 8 |
| open plate against IN as CONN rises | -1.52 mV | 1.83 mV | seed 6 |
| plate move from PD falling to PRE release | -3.37 mV | 4.38 mV | seed 7 |

Samples with figures: 8 of 10. Samples over the 10 mV glitch bound: 0.

## Failures and errors

- ss_cold: `signoff sim` exited with 1.
- ss_cold: row filter_settle_trimmed, not measured: 2 of 10 runs gave no value: at ss_cold sample 2, the command of bench trim_wake exited with 1: trim_wake: tran 0.1u 0.005 0 5u: ngspice failed, see /work/lr/build/work/runs/filter_mc_trim_ss_cold/spec/trim_wake/ss_cold_sample_2/trim.log; see build/work/runs/filter_mc_trim_ss_cold/spec/trim_wake/ss_cold_sample_2/command.log
- ss_cold: row filter_wake_glitch_trimmed, not measured: 2 of 10 runs gave no value: at ss_cold sample 2, the command of bench trim_wake exited with 1: trim_wake: tran 0.1u 0.005 0 5u: ngspice failed, see /work/lr/build/work/runs/filter_mc_trim_ss_cold/spec/trim_wake/ss_cold_sample_2/trim.log; see build/work/runs/filter_mc_trim_ss_cold/spec/trim_wake/ss_cold_sample_2/command.log
- trim_wake sample 2: figures missing from build/work/runs/filter_mc_trim_ss_cold/spec/trim_wake/ss_cold_sample_2/command.log at ss_cold
- trim_wake sample 9: figures missing from build/work/runs/filter_mc_trim_ss_cold/spec/trim_wake/ss_cold_sample_9/command.log at ss_cold

## Simulations

| Command | Exit | Wall time |
|---|---|---|
| `signoff sim benches/long.toml filter_wake_long --corner tt --samples 40 -j 2 --out build/work/runs/filter_mc` | 0 | 3308 s |
| `signoff sim benches/long.toml trim_wake --corner ss_hot --samples 10 -j 2 --out build/work/runs/filter_mc_trim_ss_hot` | 0 | 581 s |
| `signoff sim benches/long.toml trim_wake --corner ss_cold --samples 10 -j 2 --out build/work/runs/filter_mc_trim_ss_cold` | 1 | 819 s |
