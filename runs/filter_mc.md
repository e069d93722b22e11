# Wake-up of the datasheet filter over mismatch samples

| Item | Value |
|---|---|
| Command | `make filter_mc` |
| Circuit | commit 291e1a8 (Mismatch record with the filter's output offset over 200 samples; its filter_wake samples failed against the reference macro's own mismatch, so the filter's wake-up under mismatch moves to make filter_mc, which settles each sample against its own tail), spice/, rtl/, signoff/ and cmult/ as committed |
| Tree | clean |
| Date | 2026-12-23 19:16 |
| Wall time | 67.2 min on at most 2 cores |
| Netlists | cmult_core extracted from its layout (capacitance only); every other cell schematic |

The filter_wake deck (758 kOhm of res_xhigh_po against this Ceq, EN raised with the sequencer acting) at tt over fixed-seed mismatch samples (seeds 1 to 40). Each sample's settled output is the asymptote of its own record's tail, not the reference macro's operating point, because that macro draws its own mismatch. Netlists: cmult_core extracted from its layout (capacitance only); every other cell schematic.

| Corner | Process | Supply | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal | nominal |

| Figure | Value |
|---|---|
| samples with figures | 32 of 40 |
| largest output move after EN, least and greatest | -557.2 mV, 790.6 mV |
| largest output move after EN, mean absolute | 579.2 mV |
| time until the output stays within 1 mV of its settled value, mean and sample sigma | 1684 us, 675 us |
| the same, greatest | 2702 us (seed 27) |

## Failures and errors

- `signoff sim` exited with 1.
- filter_wake_mc sample 4: no figures
- filter_wake_mc sample 8: no figures
- filter_wake_mc sample 14: no figures
- filter_wake_mc sample 15: no figures
- filter_wake_mc sample 18: no figures
- filter_wake_mc sample 19: no figures
- filter_wake_mc sample 22: no figures
- filter_wake_mc sample 23: no figures

## Simulations

| Command | Exit | Wall time |
|---|---|---|
| `signoff sim benches/long.toml filter_wake_mc --corner tt --samples 40 -j 2 --out build/work/runs/filter_mc` | 1 | 4031 s |
