# Design notes

Design failures met while building the circuit, each with its cause and the fix that was taken.
Figures are schematic simulations of the block named, at the corners named.

## Signal path

### Q at ss_hot misses 10 at 200 nA per unit
At 200 nA per unit the least |Q| from 1 to 5 kHz was 9.57 at ss_hot, with gmIN at 7.57 uS (7.48 uS at ff_hot), in a run of the core alone with ideal bias-line stand-ins.
The stretch band at tt gave 8.36.
The cause is the kit's pfet_01v8, which reaches only about 17 to 19 /V of gm/ID at usable densities at 85 C, and the nfet_01v8, which stays near 21 /V.
The plan assumed weak-inversion slopes of n = 1.20 and 1.41, which the models do not show.
CparIN and the inversion level left no room, so the last lever of the plan was taken.
Every unit now runs at 250 nA, the array at 5 uA, from the same 200 nA reference through a 5:4 mirror.
The least |Q| at ss_hot is then 11.75 for the core alone and 11.67 for the whole macro in the zs bench, and quiescent power is 10.7 uW at tt against 18 uW (power bench).

### Rp of 14 to 18 MOhm
The gate-drain overlaps of the 20 cascodes coupled PIN onto CPQ and CNQ, which then modulated the current through the output resistance of Mp and Mn.
C1 and C3 went from 1 pF to 2 pF and the drains of Mp and Mn got 0.2 V instead of 0.15 V, giving 22 to 28 MOhm.

### Zero-VGS pseudo-resistors
The plain pseudo-resistor (pfet 0.42/1, gate on the line) measured about 4e-20 S at ss_cold, 6e-16 S at tt and 2e-13 S at ff_hot, far below the plan's estimate.
At ss_cold the CPQ and CNQ errors then depended on gmin (0.01 mV at 1e-15 against 0.36 and 0.96 mV at 1e-16).
All three pseudo-resistors are now NMOS devices in isolated p-wells on their own lines, gate-biased by a diode-connected replica that carries a copy of IRQ.
With a 5 nA IRQ they measured 1.0 to 1.6 nS at every corner, which put the BPQ corner at 13 to 23 Hz.

### Replica for the BPQ pseudo-resistor
A PMOS replica from VBP needs its gate about 0.6 V below VBP, which is only 0.66 V at ss_cold, so the IRQ sink ran out of headroom.
A low-VT PMOS version reached 4.6 nS at ff_hot because replica and resistor did not track.
The NMOS in a p-well on VBP, with its gate above VBP, tracked within 1.0 to 1.6 nS.

### CparIN read at 2 kHz
The QFG high-pass adds a susceptance at low frequency that reads as 4.6 to 7.3 pF at 2 kHz and falls as 1/f^2.
The zs bench therefore reads gmIN and CparIN at 20 kHz, and the Zs model must take it from there or model the high-pass.

### Slow recovery from a supply step
With every pseudo-resistor at 1.0 to 1.6 nS, a 50 mV supply drop in the run state took the array current 36% low at ss_hot, and it was still 11% low 39 ms later.
The loop is slower than C2 over the pseudo-resistor because IN follows BPQ through the input branch, which adds C2 times gmp/gmn to the node.
The BPQ pseudo-resistor now gets twice the gate-bias current of the other two.
At the operating point of the zs bench it measures 2.0 nS (ss_hot) to 4.8 nS (ff_hot), the CPQ and CNQ ones 0.9 to 2.1 nS.
The BPQ corner, with C2 and the gates at about 11 pF, is then 29 Hz to 67 Hz, above the plan's 50 Hz at ff_hot.
Recovery within 5% then takes 7 ms (ff_hot) to 27 ms (ss_hot), and the least |Q| at ss_hot moved from 11.85 to 11.67 (supply and zs benches).

## Bias

### Reference on the loaded line
With the reference diode on VBP itself, 200 nA into about 12 pF stalled the start for 20 us.
The diode now sits on IREFI, which joins VBP through a transmission gate that is open only while BOOST is high.
In the run state the gate carries no DC current, so Mp still sees the diode's voltage.

### No start with a cascoded VCN generator
With its source cascoded from VCP, the VCN generator could not start while VCP sat at VDD.
Its source is now uncascoded.

### IN replica on VBP
C2 coupled the rise of IN onto VBP and cut the replica current to about 4 uA.
The replica got a gate line of its own.

### Kicks at the end of BOOST
The boost cascode gates released their charge onto VCP, and the VBP source and sink stopped at different times, which kicked VBP by 24 mV and IN by 2 to 4 mV.
The boost units now take their cascode gates from copies of VCP and VCN that are cut first, and the VBP source and sink are cut on the line side by the same edge.

### Wide devices off the unit density
Single wide or multi-finger devices ran 5 to 8% off the unit's current density and put VBP 7 mV off during BOOST.
Every boost branch is built from repeated units.

### Switch leakage
A pfet_01v8 at L = 0.15 um leaks about 57 nA/um at ff_hot with VGS = 0, 94 nA through one boost switch.
Switches that carry a DC voltage when off use L = 0.3 um or more.

## Switches and sequencer

### PMOS-only switches at ss_cold
With |VT| near 1 V at ss_cold and VBP at 0.66 V, a PMOS PRE or IREF switch conducts only about 0.3 nA/um.
These switches are transmission gates, with the NMOS in an isolated p-well.

### Forward-biased IREF switch well
With its p-well on IREFI, the NMOS of the IREF switch was forward biased in power-down, because the reference pulls IREF to VSS.
The p-well now sits on IREF.

### Kit flops in a wrong state
ngspice left the kit's flops in wrong states, with PRE falling on a falling edge or together with PD.
Two things were needed.
The bench clock writes every 5 ns edge as ten PWL segments.
The sequencer benches limit the step to 50 ns, because with 0.5 us steps a falling-edge flop flipped at ss_cold while its clock and data were steady (power bench, EN 0.26 us before a falling edge).
With three flops, PRE was released on the same rising edge as PD at ff_hot, because the second rising-edge flop took its neighbour's new output on that edge, and the function bench gave k = 8.5.
The sequencer now has four flops that alternate between the edges, so each stage samples data that changed half a period earlier, and the benches set trtol = 1.
A reltol of 1e-4 also cured the race but made the operating point fail at ss_cold.

### Operating point in power-down at ss_cold
The middle nodes of stacks that are off in power-down float at ss_cold, and the operating point of the macro failed and fell back to a transient one, which gave a negative settled current in the wake bench.
The sign-off options add rshunt = 1e15, 1 fS on every node, which is a million times below the pseudo-resistors.

## Measurement

### Spikes at control edges
The PRE edge puts a 0.4 ns displacement spike of 30% on the array's supply currents, which the wake figure took as not settled (60.5 us instead of 37 us at tt).
The settling test now runs on a 1 us centred mean of each current.

### Edge current missed in the supply average
The mean supply current was first taken on a uniform grid of 6 ns, which missed most of the sequencer's clock-edge charge (0.15 nA instead of 1.80 nA at tt).
It is now integrated on the simulator's own points.

### Live signal at wake-up
With BOOST ending half a period before PRE is released, a 0.4 V, 1 kHz signal at PIN left the array current 4.95% off at tt (wake_live bench).
The IN replica now holds IN until the falling edge after the release.

### Gates released at the boosted line level
With one BOOST for both the IN replica and the VBP branches, VBP was still driven by the 15 boost units when PRE was released.
Their current density sits a few percent off the reference's, so VBP was about 2 mV off and BPQ kept that error after the release.
Both array halves then ran 3% to 4% above their settled current at every corner, decaying over milliseconds, and the wake_live figure was 3.8% at tt.
BOOST is now two signals.
BOOSTL ends at the first falling edge, half a period before PRE is released, and BOOST, which runs the IN replica, ends at the falling edge after the release.
The final error of the halves at tt fell to 0.7% and the wake_live figure to 0.93%.

## Open

### Frozen error with mismatch
The IN replica holds IN while the gates are released, so the mismatch between the replica and the input branch is stored on BPQ.
Ten fixed-seed mismatch samples of the wake bench, run outside CI on the circuit of the README's run, gave BPQ 0.04 mV +/- 0.91 mV off VBP at tt and -0.81 mV +/- 0.97 mV at ss_hot, 300 us after EN.
That is about 2% sigma of array current, so a 3-sigma part stays outside the 5% band until the pseudo-resistor relaxes the error over tens of milliseconds.
The nominal t_wake row does not see it, and the item is on the pending list.
