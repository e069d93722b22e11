# Pin compliance at low supply

| Item | Value |
|---|---|
| Command | `make compliance` |
| Circuit | commit c9b478c (Compliance record to 0.25 V either side, which met both rows at every step; the sweep now reaches 0.4 V), spice/, rtl/, signoff/ and cmult/ as committed |
| Tree | clean |
| Date | 2026-12-23 18:21 |
| Wall time | 71.1 min on at most 2 cores |
| Netlists | cmult_core extracted from its layout (capacitance only); every other cell schematic |

The large bench (0.4 V peak at 5 kHz through 10 kOhm) with its source moved by pin_dc, at the corners of low supply. It gives the DC range around half the supply in which the pin still takes a 0.4 V peak signal, which bounds the driver's resistance against the pin's offset current. Netlists: cmult_core extracted from its layout (capacitance only); every other cell schematic.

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
| -0.4 | 6.654, 0.468, missed | 7.890, 0.798, missed | 9.452, 0.956, missed |
| -0.35 | 1.827, 0.055 | 2.333, 0.157 | 2.630, 0.173 |
| -0.3 | 1.076, 0.020 | 1.133, 0.040 | 1.062, 0.038 |
| -0.25 | 0.932, 0.053 | 0.771, 0.020 | 0.637, 0.020 |
| -0.2 | 0.910, 0.064 | 0.635, 0.054 | 0.516, 0.047 |
| -0.1 | 0.903, 0.072 | 0.595, 0.071 | 0.492, 0.057 |
| +0 | 0.902, 0.077 | 0.592, 0.074 | 0.492, 0.059 |
| +0.1 | 0.903, 0.081 | 0.591, 0.074 | 0.492, 0.059 |
| +0.2 | 0.902, 0.083 | 0.581, 0.064 | 0.478, 0.044 |
| +0.25 | 0.896, 0.080 | 0.580, 0.026 | 0.511, 0.003 |
| +0.3 | 0.875, 0.053 | 0.790, 0.060 | 0.860, 0.101 |
| +0.35 | 1.387, 0.059 | 2.088, 0.247 | 2.484, 0.306 |
| +0.4 | 6.899, 0.669, missed | 8.264, 1.080, missed | 9.558, 1.243, missed |

## Failures and errors

- `signoff sim` exited with 1.
- row thd, missed on the schematic: 9.55808 % (at most 3) at ff_hot_1v62 pin_dc=0.4; 39 values from 0.47826 to 9.5581, 6 outside

## Simulations

| Command | Exit | Wall time |
|---|---|---|
| `signoff sim benches/long.toml large --corner ss_cold,ss_hot,ff_hot_1v62 --samples 0 -j 2 --out build/work/runs/compliance --at pin_dc=-0.4,-0.35,-0.3,-0.25,-0.2,-0.1,0,0.1,0.2,0.25,0.3,0.35,0.4` | 1 | 4263 s |
