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
