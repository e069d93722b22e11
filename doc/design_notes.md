# Design notes

Design failures met while building the circuit, each with its cause and the fix that was taken.
Figures are schematic simulations of the block named, at the corners named.

## Signal path

### Q at ss_hot misses 10 at 200 nA per unit
At 200 nA per unit the least |Q| from 1 to 5 kHz was 9.57 at ss_hot, with gmIN at 7.57 uS (7.48 uS at ff_hot).
The stretch band at tt gave 8.36.
The cause is the kit's pfet_01v8, which reaches only about 17 to 19 /V of gm/ID at usable densities at 85 C, and the nfet_01v8, which stays near 21 /V.
The plan assumed weak-inversion slopes of n = 1.20 and 1.41, which the models do not show.
CparIN and the inversion level left no room, so the last lever of the plan was taken.
Every unit now runs at 250 nA, the array at 5 uA, from the same 200 nA reference through a 5:4 mirror.
The least |Q| at ss_hot is then 11.75 and quiescent power stays near 12 uW against 18 uW.

### Rp of 14 to 18 MOhm
The gate-drain overlaps of the 20 cascodes coupled PIN onto CPQ and CNQ, which then modulated the current through the output resistance of Mp and Mn.
C1 and C3 went from 1 pF to 2 pF and the drains of Mp and Mn got 0.2 V instead of 0.15 V, giving 22 to 28 MOhm.

### Zero-VGS pseudo-resistors
The plain pseudo-resistor (pfet 0.42/1, gate on the line) measured about 4e-20 S at ss_cold, 6e-16 S at tt and 2e-13 S at ff_hot, far below the plan's estimate.
At ss_cold the CPQ and CNQ errors then depended on gmin (0.01 mV at 1e-15 against 0.36 and 0.96 mV at 1e-16).
All three pseudo-resistors are now NMOS devices in isolated p-wells on their own lines, gate-biased by a diode-connected replica that carries a copy of IRQ.
They measure 1.0 to 1.6 nS at every corner, which puts the BPQ corner at 13 to 23 Hz.

### Replica for the BPQ pseudo-resistor
A PMOS replica from VBP needs its gate about 0.6 V below VBP, which is only 0.66 V at ss_cold, so the IRQ sink ran out of headroom.
A low-VT PMOS version reached 4.6 nS at ff_hot because replica and resistor did not track.
The NMOS in a p-well on VBP, with its gate above VBP, tracks within 1.0 to 1.6 nS.

### CparIN read at 2 kHz
The QFG high-pass adds a susceptance at low frequency that reads as 4.6 to 7.3 pF at 2 kHz and falls as 1/f^2.
The zs bench therefore reads gmIN and CparIN at 20 kHz, and the Zs model must take it from there or model the high-pass.
