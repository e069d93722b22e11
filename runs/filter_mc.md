# Wake-up of the datasheet filter over mismatch samples

| Item | Value |
|---|---|
| Command | `make filter_mc` |
| Circuit | commit ab6eaff (filter_wake_long holds the pin at the driver during its operating point, as filter_wake does), spice/, rtl/, signoff/ and cmult/ as committed |
| Tree | clean |
| Date | 2026-12-24 02:09 |
| Wall time | 43.2 min on at most 2 cores |
| Netlists | cmult_core extracted from its layout (capacitance only); cmult_seq from build/cmult_seq.spice; every other cell schematic |

The filter_wake_long deck (the datasheet's 500 Hz filter, eight res_xhigh_po segments with their temperature coefficient and noise against this Ceq, EN raised with the sequencer acting from the power-down operating point) at tt over fixed-seed mismatch samples (seeds 1 to 40). Each sample records 60 ms and is judged against its own mean output over the last 1 ms, because a second macro in the deck would draw another mismatch. A sample whose end value still moves by more than 0.1 mV over the last 10 ms gives no figures. Netlists: cmult_core extracted from its layout (capacitance only); cmult_seq from build/cmult_seq.spice; every other cell schematic.

| Corner | Process | Supply | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal | nominal |

| Figure | Value |
|---|---|
| samples with figures | 40 of 40 |
| largest output move after EN, least and greatest | -284.3 mV, 236.6 mV |
| largest output move after EN, mean absolute | 132.6 mV |
| time until the output stays within 1 mV of its end value, mean and sample sigma | 3582 us, 2999 us |
| the same, mean plus 3 sigma | 12580 us |
| the same, worst sample | 11343 us (seed 20) |
| samples over the filter_settle row's 2500 us | 18 |
| end value's move over the last 10 ms, largest | 0.005 mV |

## Failures and errors

None.

## Simulations

| Command | Exit | Wall time |
|---|---|---|
| `signoff sim benches/long.toml filter_wake_long --corner tt --samples 40 -j 2 --out build/work/runs/filter_mc` | 0 | 2595 s |
