# Offset trim: attempts

Every figure below is from `signoff sim` of the trim bench (tools/trim.py) at tt, with the core extracted and the bias block and switch schematic.
Steps and their temperature ratios are from a nominal run, read one code either side of 100000, so that IN stays in its linear range.
The ratio of a step is its size at -40 C or 85 C against its size at 27 C.
Mismatch figures are sample sigmas over the first seeds of `signoff sim`. A change to the device list changes every sample's draw, so the untrimmed spread differs between attempts.

The trim is a six-bit current DAC into IN in cmult_bias, because IN is a port of the drawn core and Mn's source is not.
With TRIM5 high the set lower bits source from stacks on VBP, and with TRIM5 low the clear lower bits and one more LSB sink into stacks on vn_ref, so code 100000 connects nothing to IN.

## Attempt 1: single devices scaled in W/L from Mp and Mn

PMOS w=1 l=2 on VBP and NMOS w=0.5 l=6 on vn_ref, one LSB each, repeated for the weight of each bit.

    signoff sim signoff/cmult.toml trim --corner tt --samples 0

The steps at the pin were 51 nA (source) and 94 nA (sink), against about 32 nA. The long devices carry more than their W/L predicts.

## Attempt 2: single long devices sized for 35 nA

PMOS w=1 l=3 and NMOS w=0.42 l=18.

    signoff sim signoff/cmult.toml trim --corner tt --samples 0
    signoff sim signoff/cmult.toml trim --corner tt --samples 8 -j 2

| Figure | Source side | Sink side |
|---|---|---|
| step at 27 C | 35.3 nA | 35.2 nA |
| step ratio at -40 C | 1.311 | 1.351 |
| step ratio at 85 C | 0.850 | 0.829 |

Over 8 samples the offset was 166 nA sigma untrimmed, and 13.2 nA, 36.5 nA and 23.4 nA sigma trimmed at 27 C, -40 C and 85 C.
The same 8 samples at code 100000 and at their own codes, each at the three temperatures in one run, gave the untrimmed offset's own tracking.
A straight-line fit of the offset at -40 C and at 85 C against the offset at 27 C has slopes of 1.130 and 0.940, with a residual scatter of 10.1 nA and 7.8 nA.
So the offset does not go as gm/ID (1.29 and 0.84 from 300/T). A trim that acts as a threshold on Mn goes as gm/ID, and so does this DAC, so both overshoot at -40 C by about 0.17 of the offset.
A current that scales exactly with the unit current would undershoot by 0.13.

## Attempt 3: unit shapes between the two

Single steps at tt with the units swapped in the netlist of the nominal run (scratch copies, not committed).

| Units (w, l in um, devices in series) | Source step, ratio -40 C, 85 C | Sink step, ratio -40 C, 85 C |
|---|---|---|
| P 0.42, 0.5, 1; N 0.42, 0.8, 1 | 510 nA, 1.330, 1.027 | 241 nA, 0.930, 1.052 |
| P 0.42, 1, 1; N 0.42, 2, 1 | 126 nA, 1.266, 1.061 | 191 nA, 1.030, 0.985 |
| P 1, 0.5, 4; N 0.42, 5, 2 | 158 nA, 1.193, 0.943 | 52 nA, 1.080, 0.951 |
| P 1, 1, 2; N 0.42, 6, 2 | 81 nA, 1.155, 0.932 | 45 nA, 1.108, 0.935 |
| P 1, 1, 4; N 0.42, 6, 3 | 44 nA, 1.185, 0.903 | 31 nA, 1.101, 0.942 |
| P 1, 1, 5; N 0.42, 7, 2 | 36 nA, 1.196, 0.896 | 40 nA, 1.128, 0.923 |
| P 1.5, 1, 8; N 0.5, 5.5, 3 | 22 nA, 1.224, 0.862 | 38 nA, 1.115, 0.931 |
| P 1, 1, 5; N 0.5, 6, 3 | 35.7 nA, 1.196, 0.896 | 35.4 nA, 1.127, 0.925 |

The last row was chosen. Its sink side matches the offset's tracking, and its source side lies about half way between attempt 2 and the offset.
With the units repeated for each bit's weight, 8 samples gave 122 nA sigma untrimmed, and 11.7 nA, 14.5 nA and 16.2 nA sigma trimmed at 27 C, -40 C and 85 C.
The 250 added devices slowed every bench of the macro (power at tt from 50 s to 76 s of CPU).

## Attempt 4: each bit as one stack with the kit's mult

The units of attempt 3, with each bit one stack whose devices carry mult and m equal to the bit's weight. The kit scales each device's mismatch with mult, so a bit draws the mismatch of its whole area.
The steps and ratios are those of attempt 3 to within 0.1 nA, and one trim run takes 12 s of CPU in place of 23 s.
The rows' figures over 40 samples are in the design notes.

## Attempt 5: sink gates off vn_ref for code 100000

The wake bench at ss_cold moved with attempt 4 (t_wake 42.03 us to 44.27 us, IN error at PRE release 0.324 mV to 0.417 mV), and returned to 42.16 us and 0.332 mV with the sink gates taken off vn_ref.

    signoff sim signoff/cmult.toml wake --corner ss_cold --samples 0 -j 1 --out build/checks_wake

The sink gates now reach vn_ref through a switch that is on only while TRIM5 is low. The steps are unchanged.

## Supply ripple through the trimmed filter

The trim stacks of attempt 5 hang on VBP and vn_ref, which hold still under supply ripple while every unit current moves, so the trim nulls the pin offset at DC only.
The figure is the gain from VDD and VDDO to the output of the datasheet filter at 100 Hz, at the filter's own operating point, for each sample with its code found at 27 C.
From here on the trim bench prints it at 27 C, at -40 C and 85 C with the same code, and at code 100000, and every figure is from one of these two commands:

    signoff sim signoff/cmult.toml trim --corner tt -j 3 --samples 40
    signoff sim <configuration> zs --corner tt,ss_hot,ff_cold,ff_hot,ss_cold --at code=2,61 -j 3 --samples 0

The second runs the zs deck with its TRIM pins set from a parameter `code`, in a scratch copy of the configuration that adds an ff_cold corner (ff, 1.98 V, -40 C, passives low).
Its figures are those of a matched part at the end codes that trim_margin allows, where the trim alone sets up to about 1.2 uA at the pin.
The tracking figure is the pin's ripple current at 100 Hz over its DC step between code 100000 and the code named, divided by the same ratio of the array's own current (1.0 is exact tracking), from a nominal run at tt.
Gains are mean plus 3 sigma over 40 samples.

| Trim | Supply gain, trimmed, 27 C | -40 C | 85 C | Untrimmed, 27 C |
|---|---|---|---|---|
| attempt 5 (stacks on VBP and vn_ref) | 3.06 V/V | 4.62 V/V | 2.35 V/V | 3.01 V/V |

In the same run trim_offset was 9.77 nA, trim_offset_cold 18.59 nA and trim_offset_hot 17.61 nA.

## Attempt 6: crossed lines

Each stack hangs on a line, a diode of a fifth of a unit with its cascode, fed by a copy of the other half: the sources by a copy of Mn on IN, the sinks by a copy of Mp on BPQ, each a fifth of a unit with its cascode.
The gates on BPQ and IN are 4 um2 and 1.6 um2, against 155 um2 and 290 um2 for the stacks themselves.
Tracking at tt was 0.92 to 0.96 on both sides at 27 C, -40 C and 85 C, and the steps kept their temperature ratios (source 1.183 and 0.901, sink 1.130 and 0.933).
Six of 40 samples ended in transient operating points at -40 C, two with the 10 kOhm driver and four with the filter.
With the copies' cascodes taken out, sample 11 found an operating point at -40 C with IN near VDD and 77.9 uA at the pin: a source that follows IN closes a positive loop through IN.

## Attempt 7: straight lines

Each line copies the half on its own side: the sources a copy of Mp on BPQ, folded through a long NMOS 1:1 mirror, the sinks a copy of Mn on IN, folded through a long PMOS mirror, so both loops through IN are negative.
All 40 samples ran. trim_offset 11.33 nA, trim_offset_cold 21.00 nA, trim_offset_hot 19.72 nA, codes 14 to 46.

| Supply gain, trimmed, 27 C | -40 C | 85 C | Untrimmed, 27 C |
|---|---|---|---|
| 0.210 V/V | 0.462 V/V | 0.192 V/V | 3.39 V/V |

The trim now acts as part of the input unit for the signal too, which lowers m by its share of gmIN.
At code 000010, k_2k was 18.90 at ff_cold (19.70 tt, 19.67 ff_hot), a miss of the specification's 19, while least Q at ss_hot was 11.88.
The stacks of attempt 5 with the same code give 21.74 at ff_cold and a least Q of 10.33 at ss_hot, so the conductance that the trim adds at IN trades k against Q at the end codes.

## Attempt 8: lines mixed from both halves, narrow copies

A part of each line's current is copied from the other half, whose copy moves the other way for a signal on IN, so that the trim adds less conductance.
Sized for an eighth, the narrow copies (PMOS 1 um by 0.5 um, NMOS 0.42 um by 1.35 um) carried a third and a sixth of the line, because narrow devices carry more than their W/L (a PMOS of 0.5 um carried as much as one of 1 um).
At code 000010, k_2k was 20.78 at ff_cold, and least Q at ss_hot 10.48, a miss of the project's 10.5. With a quarter planned, least Q was 10.28.

## Attempt 9: the other half's copy at 15%

The PMOS copy for the sink line became 3.5 um by 1 um, which carries 8 nA of 53 nA at tt. Tracking 0.91 to 0.95.
At the end codes k_2k was 19.38 to 21.10 and least Q at ss_hot 11.28 and 13.70.
One of 40 samples (37) found no operating point at -40 C with the 10 kOhm driver, with or without the filter in the deck.
Without the diodes' cascodes, or without the copies' cascodes, or without the other half's copies, sample 37 converged.

## Attempt 10: plain line diodes

Attempt 9 with the two line diodes uncascoded. Nominal steps at tt: source 36.0 nA, ratios 1.128 at -40 C and 0.929 at 85 C; sink 37.5 nA, ratios 1.116 and 0.941. Tracking 0.89 to 0.94. Range +1156 nA and -1009 nA at tt.

| Corner | k_2k at 000010 | at 111101 | least Q at 000010 | at 111101 |
|---|---|---|---|---|
| tt | 20.20 | 20.94 | 13.53 | 16.48 |
| ss_hot | 20.57 | 20.76 | 11.26 | 13.51 |
| ff_cold | 19.62 | 21.16 | 16.73 | 21.04 |
| ff_hot | 20.12 | 21.05 | 13.87 | 16.42 |
| ss_cold | 20.70 | 20.76 | 6.88 | 17.79 |

At ss_cold and 000010 the array gate in the switch block (CONN) carries the trim's 0.86 uA with a few hundred millivolts across it, where the pin sits near VDD/2 at 1.62 V, and Rp falls to 3.1 MOhm.
The stacks of attempt 5 give 10.30 there, with 5.7 MOhm. A trimmed part does not carry that current through the gate, since its code cancels the offset.
One of 40 samples (23) found a false operating point of the filter string at 27 C, with its inner nodes at 69.8 kV.

## Attempt 11: the bench's operating points retried

The netlist of attempt 10. An operating point that fails its checks is solved once more with stepped gmin, and a probe gate on the pin compares the operating point under each AC analysis with the one checked before it.
All 40 samples ran. trim_offset 11.23 nA, trim_offset_cold 20.24 nA, trim_offset_hot 16.66 nA, trim_margin 21 (codes 25 to 42).

| Supply gain, trimmed, 27 C | -40 C | 85 C | Untrimmed, 27 C |
|---|---|---|---|
| 0.262 V/V | 0.544 V/V | 0.179 V/V | 2.50 V/V |

## Checks of attempt 11

Every row below ran on the netlist of attempt 11 (commit cfbb101 for the benches), the core extracted, the bias block, the switches and the sequencer from their netlists.

| Command | Figures |
|---|---|
| `signoff sim signoff/cmult.toml trim --corner tt -j 3 --samples 40` | trim_offset 11.23 nA, trim_offset_cold 20.24 nA, trim_offset_hot 16.66 nA, trim_margin 21, trim_supply_gain 0.262 V/V (mean plus 3 sigma; 0.544 at -40 C, 0.179 at 85 C, 2.50 untrimmed); 11.4 CPU-min at -j 3, against 6.3 for the bench and netlist of attempt 5 |
| `signoff sim signoff/cmult.toml zs model --corner tt,ss_hot,ss_cold,ff_hot -j 3` | k_2k 21.68 to 21.76, q_band 11.34 (ss_hot), q_band_hot 11.34, k_sigma 0.0224 at most, model_zs 1.17% at most, model_q_band 4.78% at most |
| zs at codes 000010 and 111101, five corners (table of attempt 10) | k_2k 19.62 to 21.16; least Q at least 11.26 except 6.88 at ss_cold and 000010 |
| `signoff sim signoff/cmult.toml trim_step --corner tt,ss_cold,ff_hot,ss_hot -j 3` | step_rise_mv 2.35 to 3.96, step_fall_mv 0.46 to 1.03 (attempt 5: 2.52 and 0.20 at tt, 1.99 and 0.22 at ss_hot) |
| `signoff sim signoff/cmult.toml power pd wake --corner tt,ff_hot,ss_cold -j 3 --samples 0` | p_quiescent 10.61 uW at tt, i_pd 42.96 nA at ff_hot, t_wake 93.69 us and pre_release_error 0.387 mV at ss_cold |
| `signoff sim signoff/cmult.toml trim_wake --corner tt -j 3 --samples 10` | filter_settle_trimmed 915 us at most; sample 3 needed the second try |
| `signoff sim signoff/cmult.toml filter_wake psrr --corner ss_hot,ss_cold,tt,ff_hot -j 3 --samples 0` | filter_wake_excursion 18.61 mV (ss_hot), filter_off_excursion 8.07 mV, filter_settle 1572 us (ss_cold), supply_gain 0.34 to 0.39 V/V |
| trim with tests/faults/trim_bits_reversed.patch, 10 samples | trim_offset 182 nA, so the planted fault is still caught |

Untrimmed offsets of samples 1 to 3 read the same in the zs and trim benches to 0.0003 nA.
