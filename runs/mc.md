# Mismatch samples of the zs bench and the datasheet filter

| Item | Value |
|---|---|
| Command | `make mc` |
| Circuit | commit 09af008 (Merge branch 'trim'), spice/, rtl/, signoff/ and cmult/ as committed |
| Tree | clean |
| Date | 2026-12-24 01:19 |
| Wall time | 81.7 min on at most 2 cores |
| Netlists | cmult_core extracted from its layout (capacitance only); cmult_seq from build/cmult_seq.spice; every other cell schematic |

The zs bench at tt with fixed-seed mismatch samples (seeds 1 to 200), each a whole draw of every device's mismatch.

| Corner | Process | Supply | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal | nominal |

| Figure | Value |
|---|---|
| samples with figures | 200 of 200 |
| sigma/mean of k_2k, signoff's k_sigma statistic | 0.01875, met on the schematic (at most 0.04) |
| k_2k, mean and sample sigma | 21.6998, 0.4068 |
| k_2k, least and greatest | 20.7046, 22.7296 |
| pin offset (zs.pin_offset_na), mean | 1.1 nA |
| pin offset, sample sigma | 174.0 nA |
| pin offset, least and greatest | -410.1 nA, 635.3 nA |
| least \|Q\| from 1 to 5 kHz (zs.q_min_band), least over the samples | 12.305 (seed 146) |
| q_min_band, mean and sample sigma | 13.660, 0.531 |
| nominal run: k_2k, pin offset, q_min_band | 21.7240, 10.1 nA, 13.684 |

No row of the specification bounds the pin offset. The project's row pin_offset_sigma holds it to the architecture's target of at most 70 nA sigma at tt (edelweiss-cmult architecture, section Mismatch) over the first 40 of these seeds, and this run judges the same row over all of them.

The specification holds the nominal part to at least 10 for the least |Q| from 1 to 5 kHz. Every sample meets that figure too.

## Datasheet filter

The filter bench (758 kOhm of res_xhigh_po against this Ceq, driven at half the supply) over the same seeds. The output offset is the filter output against its driver at the operating point.

| Figure | Value |
|---|---|
| samples with figures | 200 of 200 |
| output offset, mean and sample sigma | -0.79 mV, 129.05 mV |
| output offset, least and greatest | -469.93 mV, 304.64 mV |
| resistance at the operating point, mean and sample sigma | 754.9 kOhm, 1.36 kOhm |

## Offset trim

The trim bench with the datasheet filter beside its 10 kOhm driver, over the same seeds at each corner. Each sample's code is found at 27 C by bisection on the sign of the pin current and then held at -40 C and 85 C in the same run. The filter's output offset is taken with the 10 kOhm driver opened, at 27 C, at code 100000 and at the sample's code. The spread is three sample sigmas about the mean.

### tt

| Figure | Mean | 3 sigma | Least | Greatest |
|---|---|---|---|---|
| pin offset, untrimmed, 27 C | -1.6 nA | 565.9 nA | -514.5 nA | 552.9 nA |
| pin offset, trimmed, 27 C | -1.1 nA | 31.4 nA | -19.3 nA | 19.9 nA |
| pin offset, trimmed, -40 C | 5.1 nA | 55.6 nA | -42.7 nA | 66.1 nA |
| pin offset, trimmed, 85 C | -3.6 nA | 49.8 nA | -45.2 nA | 38.9 nA |
| filter output offset, untrimmed, 27 C | 1.3 mV | 420.1 mV | -408.5 mV | 386.4 mV |
| filter output offset, trimmed, 27 C | 0.8 mV | 23.3 mV | -14.7 mV | 14.3 mV |

Samples with figures: 198 of 200. Codes 17 to 47, at least 16 steps from either end.

### ss_cold

| Figure | Mean | 3 sigma | Least | Greatest |
|---|---|---|---|---|
| pin offset, untrimmed, 27 C | -2.9 nA | 569.0 nA | -522.3 nA | 553.4 nA |
| pin offset, trimmed, 27 C | -0.4 nA | 30.9 nA | -18.9 nA | 41.9 nA |
| pin offset, trimmed, -40 C | 7.9 nA | 64.4 nA | -38.5 nA | 66.6 nA |
| pin offset, trimmed, 85 C | -4.2 nA | 46.0 nA | -50.9 nA | 40.2 nA |
| filter output offset, untrimmed, 27 C | 2.5 mV | 483.7 mV | -468.3 mV | 445.4 mV |
| filter output offset, trimmed, 27 C | 0.3 mV | 26.3 mV | -35.7 mV | 16.1 mV |

Samples with figures: 197 of 200. Codes 13 to 46, at least 13 steps from either end.

## Failures and errors

- `signoff sim` exited with 1.
- row q_wide, missed on the schematic: 9.88063 (at least 10) at tt
- row pin_offset_sigma, missed on the schematic: 173.9903 nA (at most 70) at tt, sigma of 200 samples
- tt: `signoff sim` exited with 1.
- ss_cold: `signoff sim` exited with 1.
- trim_filter sample 131: figures missing from build/work/runs/mc_trim_tt/spec/trim_filter/tt_sample_131/command.log at tt
- trim_filter sample 175: figures missing from build/work/runs/mc_trim_tt/spec/trim_filter/tt_sample_175/command.log at tt
- trim_filter sample 20: figures missing from build/work/runs/mc_trim_ss_cold/spec/trim_filter/ss_cold_sample_20/command.log at ss_cold
- trim_filter sample 78: figures missing from build/work/runs/mc_trim_ss_cold/spec/trim_filter/ss_cold_sample_78/command.log at ss_cold
- trim_filter sample 169: figures missing from build/work/runs/mc_trim_ss_cold/spec/trim_filter/ss_cold_sample_169/command.log at ss_cold

## Simulations

| Command | Exit | Wall time |
|---|---|---|
| `signoff sim benches/long.toml zs filter --corner tt --samples 200 -j 2 --out build/work/runs/mc` | 1 | 1406 s |
| `signoff sim benches/long.toml trim_filter --corner tt --samples 200 -j 2 --out build/work/runs/mc_trim_tt` | 1 | 1596 s |
| `signoff sim benches/long.toml trim_filter --corner ss_cold --samples 200 -j 2 --out build/work/runs/mc_trim_ss_cold` | 1 | 1900 s |
