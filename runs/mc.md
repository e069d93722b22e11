# Mismatch samples of the zs bench

| Item | Value |
|---|---|
| Command | `make mc` |
| Circuit | commit 4eaacc7 (Crossings, mismatch samples and drift re-run on the extracted core; design notes in one order with the extracted figures; review rows C1 to C7 and R10 to R12; README commands for the layout and the long runs), spice/, rtl/, signoff/ and cmult/ as committed |
| Tree | clean |
| Date | 2026-12-23 15:56 |
| Wall time | 5.5 min on at most 2 cores |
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

## Failures and errors

- `signoff sim` exited with 1.
- row q_wide, missed on the schematic: 9.75333 (at least 10) at tt
- row pin_offset_sigma, missed on the schematic: 178.7646 nA (at most 70) at tt, sigma of 200 samples

## Simulations

| Command | Exit | Wall time |
|---|---|---|
| `signoff sim benches/long.toml zs --corner tt --samples 200 -j 2 --out build/work/runs/mc` | 1 | 328 s |
