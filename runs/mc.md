# Mismatch samples of the zs bench and the datasheet filter

| Item | Value |
|---|---|
| Command | `make mc` |
| Circuit | commit 7764592 (Merge branch 'seqflow'), spice/, rtl/, signoff/ and cmult/ as committed |
| Tree | clean |
| Date | 2026-12-23 17:37 |
| Wall time | 93.5 min on at most 2 cores |
| Netlists | cmult_core extracted from its layout (capacitance only); every other cell schematic |

The zs bench at tt with fixed-seed mismatch samples (seeds 1 to 200), each a whole draw of every device's mismatch.

| Corner | Process | Supply | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal | nominal |

| Figure | Value |
|---|---|
| samples with figures | 200 of 200 |
| sigma/mean of k_2k, signoff's k_sigma statistic | 0.01930, met on the schematic (at most 0.04) |
| k_2k, mean and sample sigma | 21.2493, 0.4101 |
| k_2k, least and greatest | 20.0699, 22.4607 |
| pin offset (zs.pin_offset_na), mean | 21.8 nA |
| pin offset, sample sigma | 178.8 nA |
| pin offset, least and greatest | -424.6 nA, 493.6 nA |
| least \|Q\| from 1 to 5 kHz (zs.q_min_band), least over the samples | 11.925 (seed 1) |
| q_min_band, mean and sample sigma | 13.493, 0.582 |
| nominal run: k_2k, pin offset, q_min_band | 21.2200, 10.1 nA, 13.507 |

No row of the specification bounds the pin offset. The project's row pin_offset_sigma holds it to the architecture's target of at most 70 nA sigma at tt (edelweiss-cmult architecture, section Mismatch) over the first 40 of these seeds, and this run judges the same row over all of them.

The specification holds the nominal part to at least 10 for the least |Q| from 1 to 5 kHz. Every sample meets that figure too.

## Datasheet filter

The filter bench (758 kOhm of res_xhigh_po against this Ceq, driven at half the supply) over the same seeds, and the filter_wake bench over the first 40. The output offset is the filter output against its driver at the operating point.

| Figure | Value |
|---|---|
| samples with figures, filter | 200 of 200 |
| output offset, mean and sample sigma | -16.22 mV, 133.31 mV |
| output offset, least and greatest | -367.64 mV, 317.49 mV |
| resistance at the operating point, mean and sample sigma | 758.6 kOhm, 1.37 kOhm |
| samples with figures, filter_wake | 1 of 40 |
| largest output move after EN, least and greatest | -511.4 mV, -511.4 mV |
| time until the output stays within 1 mV of its settled value, mean and greatest | 1088 us, 1088 us |

## Failures and errors

- `signoff sim` exited with 1.
- row q_wide, missed on the schematic: 9.75333 (at least 10) at tt
- row pin_offset_sigma, missed on the schematic: 178.7646 nA (at most 70) at tt, sigma of 200 samples
- `signoff sim` exited with 1.
- filter_wake sample 1: no figures
- filter_wake sample 2: no figures
- filter_wake sample 3: no figures
- filter_wake sample 4: no figures
- filter_wake sample 5: no figures
- filter_wake sample 6: no figures
- filter_wake sample 7: no figures
- filter_wake sample 8: no figures
- filter_wake sample 9: no figures
- filter_wake sample 10: no figures
- filter_wake sample 11: no figures
- filter_wake sample 12: no figures
- filter_wake sample 13: no figures
- filter_wake sample 15: no figures
- filter_wake sample 16: no figures
- filter_wake sample 17: no figures
- filter_wake sample 18: no figures
- filter_wake sample 19: no figures
- filter_wake sample 20: no figures
- filter_wake sample 21: no figures
- filter_wake sample 22: no figures
- filter_wake sample 23: no figures
- filter_wake sample 24: no figures
- filter_wake sample 25: no figures
- filter_wake sample 26: no figures
- filter_wake sample 27: no figures
- filter_wake sample 28: no figures
- filter_wake sample 29: no figures
- filter_wake sample 30: no figures
- filter_wake sample 31: no figures
- filter_wake sample 32: no figures
- filter_wake sample 33: no figures
- filter_wake sample 34: no figures
- filter_wake sample 35: no figures
- filter_wake sample 36: no figures
- filter_wake sample 37: no figures
- filter_wake sample 38: no figures
- filter_wake sample 39: no figures
- filter_wake sample 40: no figures

## Simulations

| Command | Exit | Wall time |
|---|---|---|
| `signoff sim benches/long.toml zs filter --corner tt --samples 200 -j 2 --out build/work/runs/mc` | 1 | 1183 s |
| `signoff sim benches/long.toml filter_wake --corner tt --samples 40 -j 2 --out build/work/runs/mc_filter_wake` | 1 | 4427 s |
