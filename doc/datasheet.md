# edelweiss-cmult datasheet

Edelweiss-cmult is a grounded capacitor of 420 pF for SKY130, made from a 20 pF cap_mim_m3_1 base capacitor and a class-AB current mirror of gain 20.
The base capacitor sits between the pin PIN and the input node IN. Its current enters an input branch whose gates follow IN through coupling capacitors and pseudo-resistors (quasi-floating gates), and an array of 20 copies of that branch returns twenty times the current to PIN, so the pin sees k = 21 times the base capacitor.
Because the gates float for the signal, each half of the mirror can carry several times its quiescent current, and a 0.4 V peak signal at 5 kHz stays below 1% THD on 10 uW.
The pin must be held at half the supply by the circuit that drives it, and the macro is meant as the capacitor of sub-kilohertz filters.
A sequencer on a 32.768 kHz clock enables the bias while the floating gates are held on their bias lines, then releases them one period later.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, ground |
| VDDO, VSSO | supply | the output array's rails, to be tied to VDD and VSS |
| PIN | analog | the capacitor terminal, held at VDD/2 by the driving circuit |
| IREF | analog | 200 nA sunk by the chip's reference, opened in power-down |
| EN | digital input | enable, asynchronous; low is power-down |
| RST_N | digital input | sequencer reset, active low |
| CLK | digital input | 32.768 kHz |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 V to 1.98 V |
| Temperature | -40 C to 85 C |
| Reference | 200 nA sunk at IREF, which sits between about 0.66 V and 1.34 V over the corners |
| PIN bias | VDD/2, set by the driver, within the range given under Pin offset |
| CLK | 32.768 kHz, duty 40% to 60%, edges of 5 ns or faster, running whenever EN is high |
| EN | raised only after VDD is final |
| RST_N | high in operation; low forces power-down like EN |

The clock must run while EN is high. A clock that stops during the wake-up holds the sequencer where it is, and if it stops while BOOST is high the IN replica stays on (about 14 uA, k near 3) until the clock runs again or EN falls.
A step of the supply after the gates are released moves both array halves until the pseudo-resistors have recharged the gates (row supply_step, up to 28.6 ms for a 50 mV step), which is why EN must follow a settled supply.

## Wake-up

| Time after EN rises | Event |
|---|---|
| 0 to 30.5 us | first rising CLK edge: PD low, BOOST and BOOSTL high, PRE still high |
| + 15.3 us | falling edge: BOOSTL low, VBP back on the reference alone |
| + 30.5 us | next rising edge: PRE low, one period after the bias was enabled |
| + 45.8 us | the falling edge after that: BOOST low |

EN low or RST_N low returns to power-down at once.
The array currents are within 5% of their settled values 36 us to 42 us after EN at the four corners, and within 78 us in every mismatch sample of the sign-off run (rows t_wake and t_wake_mismatch below).

![wake-up](plots/wake.png)

## Specification

Figures in this datasheet come from the sign-off run named above the table below unless another run is named, and the table's last column says what each row simulated.
The core (input unit, QFG network, output array and base capacitor) is drawn and simulated from its extraction (capacitance only). The bias block and the switch network are not drawn, since the specification draws only the core, and are simulated from their schematics. The sequencer is the routed netlist of the OpenROAD flow on the kit's transistor-level cells, without the routing's parasitics.
signoff prints "on the schematic" for every analog row because the bias block and the switches are schematic.
The rows of the specification come first, then the project's own rows.
Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ff_hot (1.98 V, 85 C, passives low), ss_hot (1.62 V, 85 C, passives high).

<!-- results: written by tools/results_table.py from the sign-off table.md -->

From `signoff run signoff/cmult.toml` (verdict SIGNOFF OPEN) in `.ci/run` on a fresh clone, 2026-12-23, on the circuit of commit c9b478c: cmult_core extracted from its layout (capacitance only), cmult_bias and cmult_switch schematic, the sequencer as the OpenROAD flow's routed netlist, at tt, ss_cold, ff_hot and ss_hot, 40 mismatch samples for k_sigma and pin_offset_sigma and 10 for t_wake_mismatch.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| k at 2 kHz, 1/(w\|Zs\|) over the base capacitor, untrimmed | at least 19, at most 23 | 21.249 |  | ff_hot | 21.191 | 21.249 | met on the schematic | extracted core, schematic bias and switch |
| least \|Q\| from 1 kHz to 5 kHz | at least 10 | 11.258 |  | ss_hot | 11.258 | 14.155 | met on the schematic | extracted core, schematic bias and switch |
| least \|Q\| from 500 Hz to 7 kHz | at least 10 | 9.7533 |  | tt | 9.7533 | 9.7533 | missed on the schematic (stretch) | extracted core, schematic bias and switch |
| mismatch sigma of k at 2 kHz, relative | at most 0.04 | 0.018713 |  | tt, sigma/mean of 40 samples | 0.018713 | 0.018713 | met on the schematic | extracted core, schematic bias and switch |
| stability: peaking of the pin voltage driven through 10 kOhm, 1 Hz to 100 MHz | at most 1 | 0 | dB | tt | 0 | 0 | met on the schematic | extracted core, schematic bias and switch |
| source-current THD, 0.4 V peak 5 kHz sine at the pin through 10 kOhm | at most 3 | 0.90168 | % | ss_cold | 0.4058 | 0.90168 | met on the schematic | extracted core, schematic bias and switch |
| k under the same sine against its small-signal value at 5 kHz | at most 10 | 0.077128 | % | ss_cold | 0.039638 | 0.077128 | met on the schematic | extracted core, schematic bias and switch |
| quiescent power, enabled | at most 18 | 10.216 | uW | tt | 10.216 | 10.216 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |
| supply current in power-down, averaged over whole clock periods | at most 100 | 12.431 | nA | ff_hot | 3.5352 | 12.431 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |
| enable to output-stage quiescent current within 5% of its settled value | at most 150 | 42.03 | us | ss_cold | 35.96 | 42.03 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |
| k from the transient of the whole circuit after the sequencer woke it | at least 19, at most 23 | 21.221 |  | tt | 21.221 | 21.221 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |
| k from the transient of the whole circuit after the sequencer woke it | at least 19, at most 23 | 21.25 |  | ff_hot | 21.192 | 21.25 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |
| Zs model against the transistors, \|Zs\| at 2 kHz | at most 5 | 1.1692 | % | ff_hot | 0.95343 | 1.1692 | met on the schematic | model from schematic blocks, against the extracted core |
| self-checking sequencer bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| sequencer routed with no DRC violation | at most 0 | 0 |  | tt | 0 | 0 | met | routed sequencer in OpenROAD |
| worst setup slack, slow and fast corners, 5% derate | at least 0 | 15257 | ns | tt | 15257 | 15257 | met | routed sequencer in OpenROAD |
| worst hold slack, slow and fast corners, 5% derate | at least 0 | 15258 | ns | tt | 15258 | 15258 | met | routed sequencer in OpenROAD |
| noise power of each QFG node at 0.1 Hz against 4kT Re(Z) of that node, so that the noise estimate counts the pseudo-resistors | at least 0.5 | 0.70799 |  | ss_cold | 0.70799 | 0.76091 | met on the schematic | extracted core, schematic bias and switch |
| datasheet filter: enable to the filter output staying within 1 mV of its settled value | at most 2500 | 2313.8 | us | ss_cold | 1076.2 | 2313.8 | met on the schematic | extracted core, schematic bias and switch, routed sequencer, res_xhigh_po |
| largest node voltage of the datasheet filter's res_xhigh_po string at its operating point | at most 2 | 0.99 | V | ff_hot | 0.81 | 0.99 | met on the schematic | extracted core, schematic bias and switch, res_xhigh_po |
| largest DC error of BPQ, CPQ, CNQ against their bias lines | at most 1 | 0.028302 | mV | ss_hot | 0.017894 | 0.028302 | met on the schematic | extracted core, schematic bias and switch |
| IN against its run-state DC point when PRE is released | at most 0.5 | 0.3243 | mV | ss_cold | 0.092216 | 0.3243 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |
| array current error 200 us after a 0.4 V, 1 kHz sine at the pin through wake-up, its current peak at PRE release | at most 5 | 0.39348 | % | ss_hot | 0.092786 | 0.39348 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |
| array currents back within 5% after a 50 mV supply step in the run state | at most 50 | 28.613 | ms | ss_hot | 7.9408 | 28.613 | met on the schematic | extracted core, schematic bias and switch |
| mismatch sigma of the DC current at the pin, driven at VDD/2 through 10 kOhm | at most 70 | 142.23 | nA | tt, sigma of 40 samples | 142.23 | 142.23 | missed on the schematic | extracted core, schematic bias and switch |
| systematic DC current at the pin, driven at VDD/2 through 10 kOhm, absolute | at most 20 | 12.848 | nA | ff_hot | 7.9944 | 12.848 | met on the schematic | extracted core, schematic bias and switch |
| bench reference against 200 nA, sunk at the IREF pin's own voltage | at least -0.5, at most 0.5 | 0.13368 | % | ff_hot | -0.00094158 | 0.13368 | met on the schematic | extracted core, schematic bias and switch |
| least \|Q\| from 1 kHz to 5 kHz with margin for the extracted core | at least 10.5 | 11.258 |  | ss_hot | 11.258 | 11.258 | met on the schematic | extracted core, schematic bias and switch |
| enable to output-stage quiescent current within 5% of the same instance's settled value, each mismatch sample | at most 150 | 77.99 | us | tt sample 4 | 38.9 | 77.99 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |

<!-- end of results -->

Two rows are not met:

- q_wide, the specification's stretch row, reads 9.75 at tt against 10. It is printed and gates nothing.
- pin_offset_sigma, the project's target for the offset current at the pin, reads 142 nA over 40 samples (178.8 nA over 200) against 70 nA. Three recorded attempts to give the input unit more matched area broke other rows (runs/input_unit_attempts.md), so it stands as unmet with its best figure. Its effect on the driver is given below.

The pin's k and |Q| over frequency at the four corners:

![k and Q against frequency](plots/zs.png)

## Small-signal model

With the base capacitor C between PIN and IN, the input branch loading IN with gmIN in parallel with CparIN, and the array returning m times the input branch's current to PIN through an output resistance Rp, the pin impedance is (following "±0.25-V Class-AB CMOS Capacitance Multiplier and Precision Rectifiers", Section II-A)

    Zs(s) = Rp (gmIN + s (C + CparIN)) / (s^2 Rp C CparIN + s ((C + CparIN) + Rp C (1 + m) gmIN) + gmIN)

with one zero at gmIN / (2 pi (C + CparIN)) and two poles. Between them Zs is close to (1/(1 + m)) (1/(sC) + 1/gmIN), and 1/Q = w (C + m CparIN / (1 + m)) / gmIN.
model/zs.py takes gmIN, CparIN and m from a run of the input stage with its QFG network, the base capacitor and the array's gate load, and Rp from a run of the output array alone, both on the blocks' schematics at the corner in question, and compares |Zs| at 2 kHz with the whole macro on the extracted core.

| Corner | gmIN (uS) | CparIN (pF) | m | Rp (MOhm) | C (pF) | zero (kHz) | poles (Hz, MHz) | valid from (Hz) | k, model | k, extracted | error at 2 kHz |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.87 | 2.29 | 20.007 | 43.6 | 20.00 | 70.5 | 8.7, 14.4 | 505 | 21.00 | 21.22 | 1.04% |
| ss_cold | 11.62 | 2.43 | 20.003 | 31.7 | 22.49 | 74.2 | 10.6, 16.0 | 293 | 21.00 | 21.20 | 0.95% |
| ff_hot | 8.93 | 2.23 | 20.010 | 49.3 | 17.65 | 71.5 | 8.7, 13.4 | 723 | 21.00 | 21.25 | 1.17% |
| ss_hot | 9.06 | 2.26 | 20.001 | 50.7 | 22.49 | 58.3 | 6.6, 13.4 | 258 | 20.99 | 21.19 | 0.96% |

The model holds from ten times the corner of the quasi-floating gates (26 Hz to 72 Hz, measured in the input stage's run), below which the PMOS gate no longer follows IN, up to a tenth of the second pole, where the array's own poles begin to matter.
The transistors read about 1% more capacitance than the model at every corner. About half of it is the 85.5 fF that the extraction finds between IN and PIN, which the block schematics do not have.

![Zs, model and extracted](plots/zs_model.png)

## Large signal

A 0.4 V peak, 5 kHz sine at the pin through 10 kOhm gives a source current of about 5.3 uA peak, above the array's 4.8 uA of quiescent current, with THD of 0.41% to 0.90% and k within 0.08% of its small-signal value at the four corners (rows thd and k_large).

![0.4 V, 5 kHz waveform and spectrum](plots/large.png)

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise below is an estimate from .noise with the macro held in its run state and the pin held at VDD/2 (noise bench).

| Corner | 10 Hz | 100 Hz | 1 kHz | 10 kHz | 100 kHz | 10 Hz to 100 kHz through the 500 Hz filter |
|---|---|---|---|---|---|---|
| tt | 286 | 107 | 41.0 | 17.0 | 5.9 | 2.11 nA |
| ss_cold | 325 | 122 | 46.3 | 18.6 | 6.1 | 2.40 nA |
| ff_hot | 265 | 99 | 38.1 | 16.3 | 6.0 | 1.96 nA |
| ss_hot | 264 | 99 | 38.1 | 16.2 | 5.3 | 1.96 nA |

Densities are in pA/rtHz. The last column integrates the density weighted by a first-order 500 Hz response.
The noise is flicker noise of the input unit's Mn for the most part, which the mirror returns to the pin twenty times. In the filter below it gives about 1.8 mV rms at the output, against 3 uV from the filter resistor.
The pseudo-resistors make noise in these runs, but the kit's nfet_01v8 gives them 0.71 to 0.77 of the thermal noise power of their conductance (row qfg_noise), so their share, which lies below the QFG corner, is underestimated by about a quarter.

![current noise at the pin](plots/noise.png)

## Pin offset

The macro sinks or sources a small DC current at the pin, which the driver's resistance turns into a shift of the pin's DC level.
The systematic part is 8.0 nA to 12.8 nA out of the pin at the four corners (row pin_offset_abs), and the mismatch part is 142 nA sigma over the sign-off run's 40 samples, or 178.8 nA sigma over the 200 samples of `make mc` (record "Mismatch samples of the zs bench and the datasheet filter").

A 0.4 V peak, 5 kHz sine at the pin still meets the specification's THD and k_large limits with the pin's DC level up to 0.35 V either side of half the supply, and fails at 0.4 V, at ss_cold, ss_hot and ff_hot at 1.62 V (record "Pin compliance at low supply", `make compliance` on commit c9b478c). At 0.35 V the THD is already 1.8% to 2.6%, so we take 0.3 V (THD at most 1.13%) as the usable range.

The driver's resistance R moves the pin by R times the offset current. Keeping a part at 3 sigma (536 nA from the 200-sample sigma, plus the 12.8 nA systematic at its worst) within 0.3 V gives:

| Figure | Value |
|---|---|
| Systematic offset current, four corners | 8.0 nA to 12.8 nA, out of the pin |
| Mismatch sigma of the offset current, tt | 178.8 nA (200 samples), 142 nA (the sign-off run's 40) |
| Usable pin range at 1.62 V with a 0.4 V peak signal | VDD/2 plus or minus 0.3 V (0.35 V at the edge) |
| Largest driver resistance for a 3-sigma part | 546 kOhm (637 kOhm to the 0.35 V edge) |

With the 758 kOhm of the filter below, a part at 2.6 sigma of offset reaches the 0.35 V edge, so that filter takes a 0.4 V peak signal at 1.62 V on about 99% of parts, not on every 3-sigma part. A lower resistance with a proportionally larger capacitance, or a smaller signal, restores the margin.

## Application: 500 Hz first-order low-pass

The filter is a 758 kOhm string of res_xhigh_po (eight segments of 1.41 um by 64.2 um in series, benches/parts.spice) from the signal source to PIN, with this macro as its capacitor.
The filter and filter_wake benches run it at the four corners in sign-off, `make mc` runs its operating point over 200 mismatch samples and `make filter_mc` its wake-up over 40.

| Corner | Corner frequency | R at the operating point | Output offset | Output noise, 1 Hz to 100 kHz | Largest move after EN | Settled within 1 mV after EN |
|---|---|---|---|---|---|---|
| tt | 500 Hz | 758.7 kOhm | -7.5 mV | 1.84 mV rms | 545 mV | 1.65 ms |
| ss_cold | 391 Hz | 872.4 kOhm | -6.8 mV | 2.30 mV rms | 505 mV | 2.31 ms |
| ff_hot | 661 Hz | 644.8 kOhm | -8.2 mV | 1.50 mV rms | 488 mV | 1.08 ms |
| ss_hot | 387 Hz | 872.4 kOhm | -6.9 mV | 1.89 mV rms | 415 mV | 2.17 ms |

- The operating point of res_xhigh_po was checked in every run: the largest node voltage of the string is 0.81 V to 0.99 V, the driver's own level (row filter_op), and the resistance read from the operating point agrees with the sheet resistance of the kit's model.
- ngspice drops the temperature coefficient of the res_xhigh_po body, whose resistance is an expression of its own voltage. The body reads 872.4 kOhm at both ss_cold and ss_hot. From the kit model's own coefficients (tc1 = -2.47e-3 /K at the nominal sheet and tc2 = 2.7e-6 /K2, about 25 C) the real resistance is 1.172 times the simulated one at -40 C and 0.862 times at 85 C, which puts the corner near 334 Hz at ss_cold, 449 Hz at ss_hot and 768 Hz at ff_hot. These are calculations, not simulations.
- ngspice also gives the body no noise, so its 4kTR is added by hand (3 uV rms). The filter's noise is the multiplier's.
- The output offset is the pin offset current times R, so mismatch spreads it. Over the 200 samples of `make mc` at tt (record "Mismatch samples of the zs bench and the datasheet filter", commit 7764592) the output offset is -16.2 mV mean and 133.3 mV sigma, from -367.6 mV to 317.5 mV, with the resistance at 758.6 kOhm and 1.37 kOhm sigma.
- At wake-up the two array halves do not carry equal currents during BOOST and just after PRE is released, and through 758 kOhm that moves the output by up to about half a volt for a few tens of microseconds. The output then settles with the filter's time constant and stays within 1 mV of its settled value within 2.5 ms at every corner (row filter_settle). A part trimmed with its own code does the same under mismatch: over 10 samples at tt the output stayed within 1 mV of its own final value from at most 1.13 ms after EN (row filter_settle_trimmed). The filter's output must be ignored for at least 2.5 ms after EN.
- Under mismatch the wake-up is longer. Over 40 samples at tt (record "Wake-up of the datasheet filter over mismatch samples", `make filter_mc` on commit 291e1a8) the output moved by up to 0.79 V. 32 samples stayed within 1 mV of their own settled value after 1.68 ms on average and 2.70 ms at most. The other 8 were still drifting at the end of the 3 ms record, by about 1 mV a millisecond in the one that was examined, so their settling time is not known and is longer than 3 ms.

![500 Hz low-pass](plots/filter.png)

## Power

Quiescent power is 10.2 uW at tt (row p_quiescent), of which the array takes 4.76 uA. In power-down the supply current is 3.5 nA to 12.4 nA (row i_pd), almost all of it the sequencer's leakage.

## Layout

The core is 21137 um2 (its bounding box), clean in the KLayout and Magic DRC decks and matched by netgen LVS (signoff/core.toml in the same CI run). The 34 MIM units lie above the mirror rows, whose units are common-centroid with the input unit at the centre and dummies at the row ends.
The bias block and the switch network are not drawn. The sequencer is routed in a 45 um by 45 um block by the OpenROAD flow.

![layout of cmult_core](plots/core_layout.png)

![layout of cmult_seq](plots/seq_layout.png)

## Plots and their generators

| Plot | Generator | Data |
|---|---|---|
| plots/zs.png | tools/plot_zs.py | zs bench of the sign-off run |
| plots/zs_model.png | tools/plot_model.py | model bench of the sign-off run |
| plots/large.png, wake.png, noise.png, filter.png | tools/plot_datasheet.py | large, wake, noise, filter and filter_wake benches of the sign-off run |
| plots/core_layout.png, seq_layout.png | tools/plot_layout.py | build/layout/cmult_core.gds and the flow's final GDS |

`make plots` after a sign-off run regenerates them.
