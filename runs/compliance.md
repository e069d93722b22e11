# Pin compliance at low supply

| Item | Value |
|---|---|
| Command | `make compliance LONG_JOBS=3` |
| Circuit | commit b91e90c (Array gate three times wider: at ss_cold the trim's end code took 275 mV across the standard devices and least Q fell to 6.9; the attempts and the design notes of the trim under ripple and the quiet wake-up recorded), spice/, rtl/, signoff/ and cmult/ as committed |
| Tree | clean |
| Date | 2026-12-24 09:16 |
| Wall time | 39.3 min on at most 3 cores |
| Netlists | cmult_core extracted from its layout (capacitance only); cmult_seq from build/cmult_seq.spice; every other cell schematic |

The large bench (0.4 V peak at 5 kHz through 10 kOhm) with its source moved by pin_dc, at the corners of low supply. It gives the DC range around half the supply in which the pin still takes a 0.4 V peak signal, which bounds the driver's resistance against the pin's offset current. Netlists: cmult_core extracted from its layout (capacitance only); cmult_seq from build/cmult_seq.spice; every other cell schematic.

| Corner | Process | Supply | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high | high |
| ss_hot | ss | 1.62 V | 85 C | high | high |
| ff_hot_1v62 | ff | 1.62 V | 85 C | nominal | nominal |

## Result

With the pin held off half the supply by a DC offset, a 0.4 V peak, 5 kHz sine met THD at most 3% and k_dev at most 10% at every corner of the sweep up to 0.35 V above and 0.35 V below half the supply (the sweep's steps, so the true edge lies between the step reached and the next one).

## Sweep

| Pin offset (V) | ss_cold: THD (%), k_dev (%) | ss_hot: THD (%), k_dev (%) | ff_hot_1v62: THD (%), k_dev (%) |
|---|---|---|---|
| -0.4 | 6.411, 0.427, missed | 7.587, 0.724, missed | 9.099, 0.877, missed |
| -0.35 | 1.765, 0.047 | 2.256, 0.140 | 2.543, 0.155 |
| -0.3 | 1.059, 0.008 | 1.100, 0.034 | 1.031, 0.032 |
| -0.25 | 0.961, 0.051 | 0.760, 0.021 | 0.625, 0.023 |
| -0.2 | 0.981, 0.079 | 0.631, 0.057 | 0.512, 0.050 |
| -0.1 | 1.025, 0.132 | 0.588, 0.074 | 0.485, 0.060 |
| +0 | 0.994, 0.136 | 0.571, 0.074 | 0.477, 0.060 |
| +0.1 | 0.930, 0.469 | 0.559, 0.050 | 0.471, 0.047 |
| +0.2 | 0.880, 4.890 | 0.546, 0.048 | 0.455, 0.036 |
| +0.25 | 0.856, 0.900 | 0.546, 0.023 | 0.488, 0.002 |
| +0.3 | 0.810, 0.136 | 0.758, 0.057 | 0.831, 0.091 |
| +0.35 | 1.280, 0.051 | 2.028, 0.235 | 2.401, 0.281 |
| +0.4 | 6.351, 0.509, missed | 7.690, 0.930, missed | 9.005, 1.097, missed |

## Failures and errors

- `signoff sim` exited with 1.
- row thd, missed on the schematic: 9.09933 % (at most 3) at ff_hot_1v62 pin_dc=-0.4; 39 values from 0.45549 to 9.0993, 6 outside

## Simulations

| Command | Exit | Wall time |
|---|---|---|
| `signoff sim benches/long.toml large --corner ss_cold,ss_hot,ff_hot_1v62 --samples 0 -j 3 --out build/work/runs/compliance --at pin_dc=-0.4,-0.35,-0.3,-0.25,-0.2,-0.1,0,0.1,0.2,0.25,0.3,0.35,0.4` | 1 | 2360 s |
