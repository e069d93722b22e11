# edelweiss-cmult datasheet

Edelweiss-cmult is a grounded capacitor of about 430 pF for SKY130, made from a 20 pF cap_mim_m3_1 base capacitor, a class-AB current mirror of gain 20 and 10 pF of MIM from the pin to ground.
The base capacitor sits between the pin PIN and the input node IN. Its current enters an input branch whose gates follow IN through coupling capacitors and pseudo-resistors (quasi-floating gates), and an array of 20 copies of that branch returns twenty times the current to PIN, so the pin sees k = 21 times the base capacitor, plus the 10 pF, which brings k to about 21.7.
Because the gates float for the signal, each half of the mirror can carry several times its quiescent current, and a 0.4 V peak signal at 5 kHz stays near 1% THD on 10 uW.
The pin must be held at half the supply by the circuit that drives it, and the macro is meant as the capacitor of sub-kilohertz filters.
A sequencer on a 32.768 kHz clock enables the bias while the floating gates are held on their bias lines, releases them one period later, and connects the array and the base capacitor to the pin and to IN one period after that, so the filter around the macro stays quiet at wake-up and at power-down.
A six-bit trim cancels the pin's offset current, which comes mostly from the input unit's own mismatch. Its current follows the input unit's own current, so a trimmed part also passes little supply ripple to the filter around it.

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
| TRIM5 to TRIM0 | digital input | offset trim code, MSB first, offset binary, 100000 for no trim; static, may change while enabled |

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

## Wake-up and power-down

| Time after EN rises | Event |
|---|---|
| 0 to 30.5 us | first rising CLK edge: PD low, BOOST and BOOSTL high, PRE still high |
| + 15.3 us | falling edge: BOOSTL low, VBP back on the reference alone |
| + 30.5 us | next rising edge: PRE low, one period after the bias was enabled |
| + 45.8 us | the falling edge after that: BOOST low |
| + 61.0 us | the next rising edge: CONN high, the array gate and the plate gate close |

EN low or RST_N low returns to power-down at once. CONN falls in the same step, ahead of PD, so both gates are open before IN is clamped.
While the gates are open, the array's drains are parted from PIN and CBASE's IN-side plate from IN, so neither IN's rise from its clamp nor the array's unequal currents reach the pin. Three circuits keep the closing of the gates quiet:

- The open plate is held at IN's run level in power-down by a diode at Mn's current density, in a beta multiplier that needs no reference (about 4 nA a branch), and from PRE release until the gates close by a 0.8 MOhm link to IN. It sits within 2 mV of IN when CONN closes at every corner (row plate_at_conn).
- At the bias edge a catcher stops IN at about -0.2 V, where the open plate gate carries only picoamperes.
- From PRE release until CONN a divider parks the array's drains at half the supply, where the driver holds the pin, so closing the array gate moves no charge onto it.
Rows t_wake and t_wake_mismatch start from the power-down operating point. From there the array currents are within 5% of their settled values within 39.04 us of EN at the four corners (row t_wake, worst at ss_cold) and within 93.24 us in each of 10 mismatch samples at tt (row t_wake_mismatch), in the sign-off run of commit 36c6e87 (extracted core, schematic bias and switch, routed sequencer). Both halves run into the drain divider from PRE release, so the corner figures come before CONN.
The first wake-up within a few milliseconds of the supply ramp is slower, because the ramp leaves the open plate's level above IN's run level. No row covers it.
The filter figures of the wake-up and power-down are under Application.

![wake-up](plots/wake.png)

## Specification

Figures in this datasheet come from the sign-off run named above the table below unless another run is named, and the table's last column says what each row simulated.
The core (input unit, QFG network, output array and base capacitor) is drawn and simulated from its extraction (capacitance only). The bias block and the switch network are not drawn, since the specification draws only the core, and are simulated from their schematics. The sequencer is the routed netlist of the OpenROAD flow on the kit's transistor-level cells, without the routing's parasitics.
signoff prints "on the schematic" for every analog row because the bias block and the switches are schematic.
The rows of the specification come first, then the project's own rows.
Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ff_hot (1.98 V, 85 C, passives low), ss_hot (1.62 V, 85 C, passives high).

<!-- results: written by tools/results_table.py from the sign-off table.md -->

From `signoff run signoff/cmult.toml` (verdict SIGNOFF OPEN) in `.ci/run` on a fresh clone, 2026-12-24, on the circuit of commit 36c6e87: cmult_core extracted from its layout (capacitance only), cmult_bias and cmult_switch schematic, the sequencer as the OpenROAD flow's routed netlist, at tt, ss_cold, ff_hot and ss_hot, 40 mismatch samples for k_sigma, pin_offset_sigma, the trim rows and the supply mismatch rows, and 10 for t_wake_mismatch, filter_settle_trimmed and filter_wake_glitch_trimmed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| k at 2 kHz, 1/(w\|Zs\|) over the base capacitor, untrimmed | at least 19, at most 23 | 21.762 |  | ff_hot | 21.699 | 21.762 | met on the schematic | extracted core, schematic bias and switch |
| least \|Q\| from 1 kHz to 5 kHz | at least 10 | 11.373 |  | ss_hot | 11.373 | 14.232 | met on the schematic | extracted core, schematic bias and switch |
| least \|Q\| from 500 Hz to 7 kHz | at least 10 | 9.8809 |  | tt | 9.8809 | 9.8809 | missed on the schematic (stretch) | extracted core, schematic bias and switch |
| mismatch sigma of k at 2 kHz, relative | at most 0.04 | 0.018558 |  | tt, sigma/mean of 40 samples | 0.018558 | 0.018558 | met on the schematic | extracted core, schematic bias and switch |
| stability: peaking of the pin voltage driven through 10 kOhm, 1 Hz to 100 MHz | at most 1 | 0 | dB | tt | 0 | 0 | met on the schematic | extracted core, schematic bias and switch |
| source-current THD, 0.4 V peak 5 kHz sine at the pin through 10 kOhm | at most 3 | 0.99391 | % | ss_cold | 0.39367 | 0.99391 | met on the schematic | extracted core, schematic bias and switch |
| k under the same sine against its small-signal value at 5 kHz | at most 10 | 0.13616 | % | ss_cold | 0.040034 | 0.13616 | met on the schematic | extracted core, schematic bias and switch |
| quiescent power, enabled | at most 18 | 10.596 | uW | tt | 10.596 | 10.596 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |
| supply current in power-down, averaged over whole clock periods | at most 100 | 23.411 | nA | ff_hot | 11.575 | 23.411 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |
| enable to output-stage quiescent current within 5% of its settled value | at most 150 | 39.04 | us | ss_cold | 34.71 | 39.04 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |
| k from the transient of the whole circuit after the sequencer woke it | at least 19, at most 23 | 21.731 |  | tt | 21.731 | 21.731 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |
| k from the transient of the whole circuit after the sequencer woke it | at least 19, at most 23 | 21.764 |  | ff_hot | 21.693 | 21.764 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |
| Zs model against the transistors, \|Zs\| at 2 kHz | at most 5 | 1.1877 | % | ff_hot | 0.93988 | 1.1877 | met on the schematic | model from schematic blocks, against the extracted core |
| self-checking sequencer bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| sequencer routed with no DRC violation | at most 0 | 0 |  | tt | 0 | 0 | met | routed sequencer in OpenROAD |
| worst setup slack, slow and fast corners, 5% derate | at least 0 | 15257 | ns | tt | 15257 | 15257 | met | routed sequencer in OpenROAD |
| worst hold slack, slow and fast corners, 5% derate | at least 0 | 15258 | ns | tt | 15258 | 15258 | met | routed sequencer in OpenROAD |
| noise power of each QFG node at 0.1 Hz against 4kT Re(Z) of that node, so that the noise estimate counts the pseudo-resistors | at least 0.5 | 0.70799 |  | ss_cold | 0.70799 | 0.76091 | met on the schematic | extracted core, schematic bias and switch |
| datasheet filter: enable to the filter output staying within 1 mV of its settled value | at most 2500 | 1075.1 | us | ss_cold | 551.41 | 1075.1 | met on the schematic | extracted core, schematic bias and switch, routed sequencer, res_xhigh_po |
| datasheet filter: largest move of the output after EN rises, from the power-down operating point | at most 20 | 7.8906 | mV | ss_cold | 5.6144 | 7.8906 | met on the schematic | extracted core, schematic bias and switch, routed sequencer, res_xhigh_po |
| datasheet filter: largest move of the output after EN falls | at most 20 | 7.6149 | mV | ss_cold | 5.5275 | 7.6149 | met on the schematic | extracted core, schematic bias and switch, routed sequencer, res_xhigh_po |
| datasheet filter: largest distance of the output outside the band between its power-down and its settled level, after EN rises and after it falls | at most 10 | 5.5488 | mV | ff_hot | 3.3062 | 5.5488 | met on the schematic | extracted core, schematic bias and switch, routed sequencer, res_xhigh_po |
| open plate of the base capacitor against IN as CONN starts to rise | at least -2, at most 2 | -1.0013 | mV | ff_hot | -1.0013 | -0.073232 | met on the schematic | extracted core, schematic bias and switch, routed sequencer, res_xhigh_po |
| largest move of the open plate from PD falling to PRE release, reported and not bound | no limit | 4.4438 | mV | tt | -3.2835 | 5.7386 | measured on the schematic (stretch) | extracted core, schematic bias and switch, routed sequencer, res_xhigh_po |
| largest node voltage of the datasheet filter's res_xhigh_po string at its operating point | at most 2 | 0.99 | V | ff_hot | 0.81 | 0.99 | met on the schematic | extracted core, schematic bias and switch, res_xhigh_po |
| datasheet filter: output over a ripple on VDD and VDDO at 1 kHz, driver clean, reported and not bound | no limit | 0.35089 | V/V | tt | 0.34015 | 0.39331 | measured on the schematic (stretch) | extracted core, schematic bias and switch, res_xhigh_po |
| the same, output against half the supply, reported and not bound | no limit | 0.2916 | V/V | tt | 0.23768 | 0.36782 | measured on the schematic (stretch) | extracted core, schematic bias and switch, res_xhigh_po |
| supply ripple that moves the filter output by 1 mV against half the supply, worst frequency from 10 Hz to 100 kHz | no limit | 1.6247 | mV | tt | 1.588 | 1.7325 | measured on the schematic (stretch) | extracted core, schematic bias and switch, res_xhigh_po |
| datasheet filter: output over supply ripple at 100 Hz, each mismatch sample, reported and not bound | no limit | 0.12466 | V/V | tt sample 1 | 0.082753 | 2.1961 | measured on the schematic (stretch) | extracted core, schematic bias and switch, res_xhigh_po |
| supply ripple that moves the filter output by 1 mV against half the supply, each mismatch sample, reported and not bound | no limit | 1.6553 | mV | tt sample 1 | 0.3705 | 2.196 | measured on the schematic (stretch) | extracted core, schematic bias and switch, res_xhigh_po |
| Zs model against the transistors, least \|Q\| from 1 kHz to 5 kHz | at most 10 | 3.5863 | % | ss_cold | 2.9984 | 3.5863 | met on the schematic | model from schematic blocks, against the extracted core |
| largest DC error of BPQ, CPQ, CNQ against their bias lines | at most 1 | 0.028302 | mV | ss_hot | 0.017895 | 0.028302 | met on the schematic | extracted core, schematic bias and switch |
| IN against its run-state DC point when PRE is released | at most 0.5 | 0.26743 | mV | ss_cold | 0.0518 | 0.26743 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |
| array current error 200 us after a 0.4 V, 1 kHz sine at the pin through wake-up, its current peak at PRE release | at most 5 | 0.47263 | % | ss_cold | 0.023133 | 0.47263 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |
| array currents back within 5% after a 50 mV supply step in the run state, the slower of a falling and a rising step | at most 50 | 28.628 | ms | ss_hot | 10.219 | 28.628 | met on the schematic | extracted core, schematic bias and switch |
| mismatch sigma of the DC current at the pin, driven at VDD/2 through 10 kOhm | at most 70 | 152.21 | nA | tt, sigma of 40 samples | 152.21 | 152.21 | missed on the schematic | extracted core, schematic bias and switch |
| systematic DC current at the pin, driven at VDD/2 through 10 kOhm, absolute | at most 20 | 12.52 | nA | ff_hot | 7.7356 | 12.52 | met on the schematic | extracted core, schematic bias and switch |
| bench reference against 200 nA, sunk at the IREF pin's own voltage | at least -0.5, at most 0.5 | 0.13368 | % | ff_hot | -0.00094162 | 0.13368 | met on the schematic | extracted core, schematic bias and switch |
| least \|Q\| from 1 kHz to 5 kHz with margin for the extracted core | at least 10.5 | 11.373 |  | ss_hot | 11.373 | 11.373 | met on the schematic | extracted core, schematic bias and switch |
| k at 2 kHz at the end codes of the trim | at least 19, at most 23 | 20.121 |  | ff_hot code=2 | 20.121 | 21.053 | met on the schematic | extracted core, schematic bias and switch |
| least \|Q\| from 1 kHz to 5 kHz at the end codes of the trim | at least 10.5 | 11.319 |  | ss_hot code=2 | 11.319 | 17.697 | met on the schematic | extracted core, schematic bias and switch |
| enable to output-stage quiescent current within 5% of the same instance's settled value, each mismatch sample | at most 150 | 93.24 | us | tt sample 6 | 36.55 | 93.24 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |
| mismatch sigma of the DC current at the pin with the code found at 27 C, driven at VDD/2 through 10 kOhm | at most 15 | 11.476 | nA | tt, sigma of 40 samples | 11.476 | 11.476 | met on the schematic | extracted core, schematic bias and switch, res_xhigh_po |
| mismatch sigma of the DC current at the pin at -40 C with the code found at 27 C | at most 40 | 20.241 | nA | tt, sigma of 40 samples | 20.241 | 20.241 | met on the schematic | extracted core, schematic bias and switch, res_xhigh_po |
| mismatch sigma of the DC current at the pin at 85 C with the code found at 27 C | at most 40 | 16.659 | nA | tt, sigma of 40 samples | 16.659 | 16.659 | met on the schematic | extracted core, schematic bias and switch, res_xhigh_po |
| steps from each sample's code to the nearer end of the range | at least 2 | 21 |  | tt sample 20 | 21 | 31 | met on the schematic | extracted core, schematic bias and switch, res_xhigh_po |
| datasheet filter: output over a ripple on VDD and VDDO at 100 Hz, each sample with its code, mean plus 3 sigma | at most 0.5 | 0.26206 | V/V | tt, 3sigma of 40 samples | -0.025445 | 0.26206 | met on the schematic | extracted core, schematic bias and switch, res_xhigh_po |
| the same at -40 C with the code found at 27 C, reported and not bound | no limit | -0.1692 | V/V | tt, 3sigma of 40 samples | -0.1692 | 0.54393 | measured on the schematic (stretch) | extracted core, schematic bias and switch, res_xhigh_po |
| the same at 85 C with the code found at 27 C, reported and not bound | no limit | 0.021612 | V/V | tt, 3sigma of 40 samples | 0.021612 | 0.1786 | measured on the schematic (stretch) | extracted core, schematic bias and switch, res_xhigh_po |
| the same at 27 C and code 100000, reported and not bound | no limit | -0.93531 | V/V | tt, 3sigma of 40 samples | -0.93531 | 2.5014 | measured on the schematic (stretch) | extracted core, schematic bias and switch, res_xhigh_po |
| datasheet filter: largest move of the output within 40 us of the code rising from 011111 to 100000 while enabled | no limit | 3.2756 | mV | tt | 2.3513 | 3.9627 | measured on the schematic (stretch) | extracted core, schematic bias and switch, res_xhigh_po |
| the same for the code falling back to 011111 | no limit | 0.70717 | mV | tt | 0.46386 | 1.029 | measured on the schematic (stretch) | extracted core, schematic bias and switch, res_xhigh_po |
| datasheet filter, each mismatch sample trimmed: enable to the output staying within 1 mV of the same part's run-state operating point, from the power-down operating point | at most 2500 | 902.77 | us | tt sample 3 | 91.195 | 902.77 | met on the schematic | extracted core, schematic bias and switch, routed sequencer, res_xhigh_po |
| datasheet filter, each mismatch sample trimmed: largest distance of the output outside the band between its power-down level and the same part's run-state level | at most 10 | 4.3904 | mV | tt sample 5 | 3.4924 | 4.3904 | met on the schematic | extracted core, schematic bias and switch, routed sequencer, res_xhigh_po |
| supply current in power-down, averaged over whole clock periods, the sequencer included | at most 25 | 23.411 | nA | ff_hot | 11.575 | 23.411 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |

<!-- end of results -->

Two rows are not met:

- q_wide, the specification's stretch row, reads 9.88 at tt against 10. It is printed and gates nothing.
- pin_offset_sigma, the project's target for the offset current at the pin, reads 152 nA over 40 samples in the run above (178.8 nA over 200 in `make mc` on commit e92791a) against 70 nA. Three recorded attempts to give the input unit more matched area broke other rows (runs/input_unit_attempts.md), so it stands as unmet with its best figure. Its effect on the driver is given below.

The pin's k and |Q| over frequency at the four corners:

![k and Q against frequency](plots/zs.png)

## Small-signal model

With the base capacitor C between PIN and IN, the input branch loading IN with gmIN in parallel with CparIN, and the array returning m times the input branch's current to PIN through an output resistance Rp, the pin impedance is (following "±0.25-V Class-AB CMOS Capacitance Multiplier and Precision Rectifiers", Section II-A)

    Zs(s) = Rp (gmIN + s (C + CparIN)) / (s^2 Rp C CparIN + s ((C + CparIN) + Rp C (1 + m) gmIN) + gmIN)

with one zero at gmIN / (2 pi (C + CparIN)) and two poles. Between them Zs is close to (1/(1 + m)) (1/(sC) + 1/gmIN), and 1/Q = w (C + m CparIN / (1 + m)) / gmIN.
model/zs.py takes gmIN, CparIN and m from a run of the input stage with its QFG network, the base capacitor and the array's gate load, and Rp and the switch block's own capacitance at PIN (Cpin, mostly the 10 pF hold capacitor, in parallel with Zs) from a run of the output array and the switch block, all on the blocks' schematics at the corner in question. It compares |Zs| at 2 kHz and the least |Q| from 1 kHz to 5 kHz with the whole macro on the extracted core (rows model_zs and model_q_band). The table is from the model bench of the sign-off run.

<!-- table: model -->
| Corner | gmIN (uS) | CparIN (pF) | Cpin (pF) | m | Rp (MOhm) | C (pF) | zero (kHz) | valid from (Hz) | k, model | k, extracted | error at 2 kHz | least Q, model, extracted |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.86 | 2.38 | 10.05 | 20.007 | 43.6 | 20.00 | 70.1 | 504 | 21.50 | 21.73 | 1.06% | 14.09, 13.68 |
| ss_cold | 11.62 | 2.53 | 11.28 | 20.003 | 31.7 | 22.49 | 73.9 | 292 | 21.50 | 21.70 | 0.94% | 14.74, 14.23 |
| ff_hot | 8.93 | 2.32 | 8.89 | 20.010 | 49.3 | 17.65 | 71.1 | 722 | 21.51 | 21.76 | 1.19% | 14.29, 13.86 |
| ss_hot | 9.05 | 2.36 | 11.30 | 20.001 | 50.7 | 22.49 | 58.0 | 258 | 21.49 | 21.70 | 0.97% | 11.75, 11.37 |
<!-- end of table -->

The model holds from ten times the corner of the quasi-floating gates (26 Hz to 72 Hz, measured in the input stage's run), below which the PMOS gate no longer follows IN, up to a tenth of the second pole, where the array's own poles begin to matter.
The transistors read about 1% more capacitance than the model at every corner. About half of it is the 85.5 fF that the extraction finds between IN and PIN, which the block schematics do not have.

![Zs, model and extracted](plots/zs_model.png)

## Large signal

A 0.4 V peak, 5 kHz sine at the pin through 10 kOhm gives a source current of about 5.3 uA peak, above the array's 4.8 uA of quiescent current, with THD of 0.39% to 1.05% and k within 0.11% of its small-signal value at the four corners (rows thd and k_large).

![0.4 V, 5 kHz waveform and spectrum](plots/large.png)

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise below is an estimate from .noise with the macro held in its run state and the pin held at VDD/2 (noise bench).

<!-- table: noise -->
| Corner | 10 Hz | 100 Hz | 1 kHz | 10 kHz | 100 kHz | 10 Hz to 100 kHz through the 500 Hz filter |
|---|---|---|---|---|---|---|
| tt | 286 | 107 | 41.0 | 17.0 | 5.8 | 2.11 nA |
| ss_cold | 325 | 122 | 46.3 | 18.6 | 6.0 | 2.40 nA |
| ff_hot | 265 | 99 | 38.1 | 16.3 | 6.0 | 1.96 nA |
| ss_hot | 264 | 99 | 38.1 | 16.2 | 5.3 | 1.96 nA |
<!-- end of table -->

Densities are in pA/rtHz. The last column integrates the density weighted by a first-order 500 Hz response.
The noise is flicker noise of the input unit's Mn for the most part, which the mirror returns to the pin twenty times. In the filter below it gives about 2 mV rms at the output from 0.1 Hz to 100 kHz, against about 3 uV from the filter resistor.
The pseudo-resistors make noise in these runs, but the kit's nfet_01v8 gives them 0.71 to 0.77 of the thermal noise power of their conductance (row qfg_noise), so their share, which lies below the QFG corner, is underestimated by about a quarter.

![current noise at the pin](plots/noise.png)

## Offset trim

TRIM[5:0] adds a current into IN, which Mn then carries, so the array returns twenty times it to the pin. Code 100000 adds nothing.
Each sourcing bit is a stack of PMOS on a line copied from the input unit's Mp on BPQ, and each sinking bit a stack of NMOS on a line copied from Mn on IN, with about 15% of each line copied from the other half. Only the stacks' drains are switched. So the trim current rides on the unit's own current under supply ripple and over temperature, and is off in power-down.
The lines put 7 um2 of gate on BPQ and 2.2 um2 on IN, which the model counts in a and CparIN.
One LSB is 36.0 nA sourcing and 37.5 nA sinking at the pin at tt and 27 C, and the range +1156 nA to -1009 nA (runs/trim_attempts.md, attempt 10, on this trim). Each step grows 12% to 13% at -40 C and falls 6% to 7% at 85 C, about as the untrimmed offset does, so a code found at 27 C holds over the temperature range.

The integrator trims each part once, at room temperature:

1. Hold PIN at VDD/2 through a low resistance and enable the macro with TRIM at 100000. Let the pin current settle: the quasi-floating gates relax with time constants of 15 ms to 29 ms.
2. Bisect the code from the MSB down on the sign of the DC current into PIN, letting each step settle the same way. A current out of the pin asks for a higher code.
3. Store the code in fuses or registers and drive TRIM from them whenever the macro is powered. The code may change while the macro is enabled.

The trim bench does the same on DC operating points, so the settling of each step in a real measurement was not simulated.
Over the 40 mismatch samples of the trim bench at tt in the sign-off run, with each code found at 27 C and held (rows trim_offset, trim_offset_cold, trim_offset_hot and trim_margin):

<!-- table: trim_offset -->
| Figure, tt | Samples | Mean | 3 sigma | 3 sigma from the mean, away from zero | Worst sample |
|---|---|---|---|---|---|
| Untrimmed (code 100000), 27 C | 40 | -0.4 nA | 456.6 nA | 457.0 nA | +325.3 nA |
| Trimmed, 27 C | 40 | -3.3 nA | 34.4 nA | 37.8 nA | +21.4 nA |
| Trimmed at 27 C, held at -40 C | 40 | -2.1 nA | 60.7 nA | 62.8 nA | +42.2 nA |
| Trimmed at 27 C, held at 85 C | 40 | -5.5 nA | 50.0 nA | 55.5 nA | -34.6 nA |
<!-- end of table -->

A code may change while the macro is enabled. The filter output's largest move within 40 us of the code crossing the major carry (011111 to 100000 and back) is printed by rows trim_step_rise and trim_step_fall in the table above. For scale, one LSB moves the output by about 27 mV through 758 kOhm with the filter's time constant of about 0.33 ms, about 3 mV of it in the first 40 us.

The trimmed input unit is in the signal path, since the lines follow IN. At the end codes that trim_margin allows (000010 and 111101) on a matched part, k at 2 kHz is 20.12 to 21.05 and the least |Q| from 1 kHz to 5 kHz 11.32 (ss_hot, code 000010) to 17.70 over the four corners (rows k_2k_trim_ends and q_band_trim_ends; `signoff sim signoff/cmult.toml zs --at code=2,61` on commit b91e90c, extracted core). A trimmed part lies between these and code 100000.

The 200-sample records below are of the earlier trim, whose stacks hung on VBP and vn_ref (record "Mismatch samples of the zs bench and the datasheet filter", `make mc` on commit 09af008), with each code found at 27 C and held:

| Corner | Untrimmed, mean and 3 sigma | Trimmed at 27 C | Trimmed, held at -40 C | Trimmed, held at 85 C | Codes |
|---|---|---|---|---|---|
| tt | -1.6 nA, 565.9 nA | -1.1 nA, 31.4 nA | 5.1 nA, 55.6 nA | -3.6 nA, 49.8 nA | 17 to 47 |
| ss_cold | -2.9 nA, 569.0 nA | -0.4 nA, 30.9 nA | 7.9 nA, 64.4 nA | -4.2 nA, 46.0 nA | 13 to 46 |

A few samples of that record gave no figures (2 at tt, 3 at ss_cold), as the record lists. The 40 samples of the present trim above give about the same spread at each temperature (34.4 nA, 60.7 nA and 50.0 nA at 3 sigma against 31.4 nA, 55.6 nA and 49.8 nA at tt).

## Pin offset

The macro sinks or sources a small DC current at the pin, which the driver's resistance turns into a shift of the pin's DC level.
The systematic part is 8 nA to 13 nA out of the pin at the four corners (row pin_offset_abs). The mismatch part was 174 nA sigma untrimmed over 200 samples at tt (`make mc` on commit 09af008), and is about 11 nA sigma at 27 C after trim (Offset trim above).

A 0.4 V peak, 5 kHz sine at the pin meets the specification's THD and k_large limits with the pin's DC level up to 0.35 V either side of half the supply, and fails at 0.4 V (THD 6.4% to 9.1%), at ss_cold, ss_hot and ff_hot at 1.62 V (record "Pin compliance at low supply", `make compliance` on commit b91e90c, extracted core). At 0.35 V the THD is already 1.3% to 2.5%, so we take 0.3 V as the usable range.
In the same record k under the sine stays at 21.63 at ss_cold over the whole sweep, but the small-signal k that k_dev compares it with reads 20.62 at +0.2 V against 21.44 to 21.66 at the steps beside it, so k_dev is 4.9% there (limit 10%). That small-signal point was not traced.

The driver's resistance R moves the pin by R times the offset current. A part at mean plus 3 sigma must stay within 0.3 V:

| Part | Offset, worst mean plus 3 sigma | Largest driver resistance for 0.3 V |
|---|---|---|
| untrimmed, tt or ss_cold | 572 nA | 524 kOhm |
| trimmed at 27 C, held at -40 C (worst of tt and ss_cold) | 72 nA | 4.1 MOhm |
| trimmed at 27 C, held at 85 C | 53 nA | 5.6 MOhm |

The offsets are from `make mc` on commit 09af008, with the earlier trim; the present trim's 40 samples in the Offset trim table give the same order. The datasheet's filter uses 758 kOhm at tt and 1031 kOhm at ss_cold with the resistor's real temperature coefficient, so an untrimmed part takes a 0.4 V peak signal at 1.62 V only within about 1.5 sigma of its offset at ss_cold, while every trimmed part at 3 sigma stays within 0.08 V.

## Application: 500 Hz first-order low-pass

The filter is a 758 kOhm string of res_xhigh_po (eight segments of 1.41 um by 64.2 um in series, benches/parts.spice) from the signal source to PIN, with this macro as its capacitor. The output is PIN.
ngspice drops the temperature coefficient of the res_xhigh_po body and gives it no noise, so each segment carries a plain resistor of the nominal body with the kit's own tc1, tc2 and tnom beside a noiseless one of minus that value. The string then reads 1.18 times its tt value at ss_cold and carries its 4kTR noise (0.9996 to 0.99999 of it in the filter bench's noise summary).
The filter, filter_wake, psrr and trim_wake benches run it in sign-off, and `make mc` and `make filter_mc` over mismatch samples.

<!-- table: filter -->
| Corner | DC gain | -3 dB | R at the operating point | Stopband, 100 kHz to 1 MHz | Noise, 0.1 Hz to 100 kHz |
|---|---|---|---|---|---|
| tt | 0.9830 (1.70% low) | 490 Hz | 754.9 kOhm | -43.6 dB to -41.4 dB | 1.99 mV rms |
| ss_cold | 0.9686 (3.14% low) | 325 Hz | 1031.2 kOhm | -47.6 dB to -45.3 dB | 2.91 mV rms |
| ff_hot | 0.9887 (1.13% low) | 740 Hz | 561.2 kOhm | -40.1 dB to -37.8 dB | 1.44 mV rms |
| ss_hot | 0.9856 (1.44% low) | 442 Hz | 743.6 kOhm | -43.1 dB to -41.0 dB | 1.80 mV rms |
<!-- end of table -->

- The DC gain is R/Rp low, because the array's output resistance Rp (32 to 51 MOhm) loads the filter. The -3 dB point is taken against the DC gain.
- Above the zero of Zs near 70 kHz the macro turns resistive (about 5 kOhm), so the stopband levels off at about -39 dB to -47 dB instead of falling on.
- The noise is almost all the multiplier's, mostly the input Mn's flicker noise, which adds about 1 mV rms a decade below 1 Hz. From 1 Hz it is about 8% lower.
- The string's operating point is checked in every run (row filter_op). In power-down the pin has no DC path but the filter, and gmin stepping can find a false operating point of the string with its nodes at hundreds of volts, so the wake benches hold the pin at the driver during their operating point alone.

Output offset of the earlier trim, whose stacks hung on VBP and vn_ref, from `make mc` on commit 09af008 (200 samples at each corner, with the string's real resistance). The present trim's output offset over 10 samples at tt is in the trimmed wake-up table below:

| Corner | Untrimmed, mean and 3 sigma | Trimmed at 27 C, mean and 3 sigma |
|---|---|---|
| tt | 1.3 mV, 420.1 mV | 0.8 mV, 23.3 mV |
| ss_cold | 2.5 mV, 483.7 mV | 0.3 mV, 26.3 mV |

Wake-up and power-down, from the power-down operating point (the state after a long power-down, see Wake-up and power-down for the first wake-up after the supply ramp), with EN raised 36 us into the record and lowered 2.6 ms later, from the filter_wake bench of the sign-off run. The glitch is the largest distance of the output outside the band between its power-down level and its own settled level (row filter_wake_glitch, at most 10 mV). Each move is the largest distance of the output from its value when EN changed, which for a real part includes the step to its own settled offset (rows filter_wake_excursion and filter_off_excursion, at most 20 mV; filter_settle, at most 2.5 ms). The plate columns are CBASE's open plate against IN as CONN starts to rise (row plate_at_conn, within 2 mV) and its move from PD low to PRE release (row plate_move, printed):

<!-- table: filter_wake -->
| Corner | Glitch | Move after EN rises | Move after EN falls | Within 1 mV of the settled output after EN | Plate against IN at CONN | Plate move, PD low to PRE release |
|---|---|---|---|---|---|---|
| tt | 4.28 mV | 7.4 mV | 7.2 mV | 0.77 ms | -0.72 mV | +4.44 mV |
| ss_cold | 3.31 mV | 7.9 mV | 7.6 mV | 1.08 ms | -0.24 mV | -3.28 mV |
| ff_hot | 5.55 mV | 6.9 mV | 6.7 mV | 0.55 ms | -1.00 mV | +5.74 mV |
| ss_hot | 3.43 mV | 5.6 mV | 5.5 mV | 0.66 ms | -0.07 mV | +3.58 mV |
<!-- end of table -->

- A trimmed part behaves the same. Over 10 mismatch samples at tt, each trimmed with its own code and woken behind the filter (trim_wake bench of the sign-off run; rows filter_wake_glitch_trimmed, at most 10 mV, and filter_settle_trimmed, at most 2.5 ms, the settling against the same part's run-state operating point):

<!-- table: trim_wake -->
| Figure, tt | Samples | Mean | 3 sigma | 3 sigma from the mean, away from zero | Worst sample |
|---|---|---|---|---|---|
| Glitch | 10 | 4.14 mV | 0.94 mV | 5.07 mV | 4.39 mV |
| Move after EN rises | 10 | 6.00 mV | 7.00 mV | 13.00 mV | 10.86 mV |
| Within 1 mV of the final output after EN | 10 | 523 us | 842 us | 1365 us | 903 us |
| Plate against IN at CONN | 10 | -0.29 mV | 2.87 mV | 3.17 mV | -1.83 mV |
| Output offset, trimmed | 10 | -1.34 mV | 18.19 mV | 19.53 mV | +10.86 mV |
<!-- end of table -->

- An untrimmed part under mismatch settles slowly, because the input unit's offset is frozen on the gates at PRE release and relaxes through the pseudo-resistors. Over 40 untrimmed samples at tt with 60 ms records (record "Wake-up of the datasheet filter over mismatch samples", `make filter_mc` on commit b91e90c, extracted core), the output moved from -191 mV to +362 mV from its own end value, and the time to stay within 1 mV of that value was 3.13 ms mean with a sample sigma of 3.19 ms, 12.7 ms at mean plus 3 sigma and 14.7 ms in the worst sample, with 12 of the 40 over 2.5 ms. Trim the part before relying on its wake-up.
- Trimmed parts at the slow corners, from the same record (trim_wake over seeds 1 to 10, each trimmed at the corner's own temperature): at ss_hot the glitch was 2.99 mV to 3.80 mV and the settling at most 996 us in all 10 samples; at ss_cold the glitch was 3.02 mV to 5.24 mV and the settling at most 1486 us in 8 samples, and 2 samples gave no figures because the transient's power-down operating point fell back on a transient one, which the bench refuses.
- The output must be ignored for 2.5 ms after EN on a trimmed part.

## Supply rejection

IN follows VDD by a gmp/(gmn + a gmp), about 0.40, and Ceq is referred to IN, so a ripple on VDD and VDDO reaches the filter output. The psrr bench drives 1 V of AC on both supplies with a clean driver at VDD/2 (rows supply_gain, supply_gain_half and supply_ripple, reported and not bound):

<!-- table: psrr -->
| Corner | To ground, 100 Hz / 1 kHz / 10 kHz | Against VDD/2, 100 Hz / 1 kHz / 10 kHz | Ripple for 1 mV against VDD/2 |
|---|---|---|---|
| tt | 0.132 / 0.351 / 0.386 | 0.614 / 0.292 / 0.117 | 1.62 mV |
| ss_cold | 0.161 / 0.340 / 0.355 | 0.610 / 0.238 / 0.146 | 1.59 mV |
| ff_hot | 0.109 / 0.343 / 0.419 | 0.604 / 0.368 / 0.091 | 1.65 mV |
| ss_hot | 0.119 / 0.393 / 0.428 | 0.566 / 0.242 / 0.075 | 1.73 mV |
<!-- end of table -->

The last column is the supply ripple, at its worst frequency from 10 Hz to 100 kHz, that moves the output by 1 mV against VDD/2. Under mismatch the pin's offset current follows the supply too, and 758 kOhm turns it into output voltage. Over the 40 untrimmed samples of the psrr bench at tt in the sign-off run (rows supply_gain_mismatch and supply_ripple_mismatch):

<!-- table: psrr_mismatch -->
| Figure, tt | Samples | Mean | 3 sigma | 3 sigma from the mean, away from zero | Worst sample |
|---|---|---|---|---|---|
| To ground, 100 Hz | 40 | 0.783 V/V | 1.718 V/V | 2.501 V/V | 2.196 V/V |
| To ground, 1 kHz | 40 | 0.537 V/V | 0.593 V/V | 1.129 V/V | 1.047 V/V |
| Against VDD/2, 1 kHz | 40 | 0.444 V/V | 0.829 V/V | 1.273 V/V | 1.220 V/V |
<!-- end of table -->

The least ripple that moves an untrimmed sample's output by 1 mV against VDD/2 is row supply_ripple_mismatch in the table above.

A trimmed part passes little of that. The trim's lines follow the input unit's current, so a code that nulls the DC offset also nulls most of its ripple term. Over the 40 samples of the trim bench at tt in the sign-off run, each with its code found at 27 C, the gain from VDD and VDDO to the filter output at 100 Hz (row trim_supply_gain, at most 0.5 V/V at mean plus 3 sigma at 27 C; the others printed):

<!-- table: trim_ripple -->
| Figure, tt | Samples | Mean | 3 sigma | 3 sigma from the mean, away from zero | Worst sample |
|---|---|---|---|---|---|
| Trimmed, 27 C | 40 | 0.118 V/V | 0.144 V/V | 0.262 V/V | 0.278 V/V |
| Trimmed at 27 C, held at -40 C | 40 | 0.187 V/V | 0.357 V/V | 0.544 V/V | 0.558 V/V |
| Trimmed at 27 C, held at 85 C | 40 | 0.100 V/V | 0.078 V/V | 0.179 V/V | 0.169 V/V |
| Untrimmed (code 100000), 27 C | 40 | 0.783 V/V | 1.718 V/V | 2.501 V/V | 2.199 V/V |
<!-- end of table -->

At -40 C and 85 C the code found at 27 C leaves each part's offset drift over temperature, which the supply modulates as before; the bound holds at the trim temperature only. A nominal part already moves the output by 1 mV against VDD/2 for about 1.6 mV of ripple (first table), so the supply of a filter built on this macro must still be quiet in its passband.

## Power

Quiescent power is given by row p_quiescent in the table above, of which the array takes 4.76 uA. In power-down the supply current is at most 25 nA at every corner (row i_pd_budget; the specification's i_pd allows 100 nA), from the pd bench of the sign-off run:

<!-- table: pd -->
| Corner | Supply current in power-down | of which the sequencer |
|---|---|---|
| tt | 14.0 nA | 4.9 nA |
| ss_cold | 12.6 nA | 3.8 nA |
| ff_hot | 23.4 nA | 13.3 nA |
| ss_hot | 11.6 nA | 4.0 nA |
<!-- end of table -->

The rest beside the sequencer is mostly the open plate's level loop (two branches of about 4 nA) and leakage.

## Layout

The core is 21525 um2 (its bounding box), clean in the KLayout and Magic DRC decks and matched by netgen LVS (signoff/core.toml). The 34 MIM units lie above the mirror rows, whose units are common-centroid with the input unit at the centre and dummies at the row ends. The array's drains (DRAIN) and CBASE's IN-side plate (PLATE) are ports of the core for the gates.
The bias block, with the trim, and the switch network, with the gates and the 10 pF hold capacitor, are not drawn. The sequencer is routed in a 45 um by 45 um block by the OpenROAD flow.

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
