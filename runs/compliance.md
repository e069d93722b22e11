# Pin compliance at low supply

| Item | Value |
|---|---|
| Command | `make compliance` |
| Circuit | commit 35d7041 (Compliance sweep reads the swept value from signoff's own labels as a number), spice/, rtl/, signoff/ and cmult/ as committed |
| Tree | clean |
| Date | 2026-12-23 17:27 |
| Wall time | 51.9 min on at most 2 cores |
| Netlists | cmult_core extracted from its layout (capacitance only); every other cell schematic |

The large bench (0.4 V peak at 5 kHz through 10 kOhm) with its source moved by pin_dc, at the corners of low supply. It gives the DC range around half the supply in which the pin still takes a 0.4 V peak signal, which bounds the driver's resistance against the pin's offset current. Netlists: cmult_core extracted from its layout (capacitance only); every other cell schematic.

| Corner | Process | Supply | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high | high |
| ss_hot | ss | 1.62 V | 85 C | high | high |
| ff_hot_1v62 | ff | 1.62 V | 85 C | nominal | nominal |

## Result

With the pin held off half the supply by a DC offset, a 0.4 V peak, 5 kHz sine met THD at most 3% and k_dev at most 10% at every corner of the sweep up to 0.25 V above and 0.25 V below half the supply (the sweep's steps, so the true edge lies between the step reached and the next one).

## Sweep

| Pin offset (V) | ss_cold: THD (%), k_dev (%) | ss_hot: THD (%), k_dev (%) | ff_hot_1v62: THD (%), k_dev (%) |
|---|---|---|---|
| -0.25 | 0.932, 0.053 | 0.771, 0.020 | 0.637, 0.020 |
| -0.2 | 0.910, 0.064 | 0.635, 0.054 | 0.516, 0.047 |
| -0.15 | 0.905, 0.068 | 0.602, 0.067 | 0.496, 0.055 |
| -0.1 | 0.903, 0.072 | 0.595, 0.071 | 0.492, 0.057 |
| +0 | 0.902, 0.077 | 0.592, 0.074 | 0.492, 0.059 |
| +0.1 | 0.903, 0.081 | 0.591, 0.074 | 0.492, 0.059 |
| +0.15 | 0.903, 0.082 | 0.590, 0.073 | 0.489, 0.057 |
| +0.2 | 0.902, 0.083 | 0.581, 0.064 | 0.478, 0.044 |
| +0.25 | 0.896, 0.080 | 0.580, 0.026 | 0.511, 0.003 |

## Failures and errors

None.

## Simulations

| Command | Exit | Wall time |
|---|---|---|
| `signoff sim benches/long.toml large --corner ss_cold,ss_hot,ff_hot_1v62 --samples 0 -j 2 --out build/work/runs/compliance --at pin_dc=-0.25,-0.2,-0.15,-0.1,0,0.1,0.15,0.2,0.25` | 0 | 3115 s |
