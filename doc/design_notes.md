# Design notes

Design failures met while building the circuit, each with its cause and the fix that was taken.
The notes of the first four sections come from schematic simulations of the block named, at the corners named, made while designing and not kept as records.
The later notes name the run or record that each figure comes from, and whether it was schematic or extracted.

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
That line was later removed again, because its chain of copies set IN off the input branch's balance, and the coupling had by then been cured by the boosted VBP (see IN replica off the input branch's balance).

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
On the extracted core that was not enough, and it is now 1e14 (see Power-down operating point on the extraction).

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

## Benches

Figures in the sections from here to Sign-off configuration are schematic simulations of the whole circuit (cmult or cmult_top) from `signoff sim` runs made while designing, named at each figure but not kept as records, unless a record under runs/ is named.

### Bench reference 3% high
The uncascoded W=2 L=4 bench mirror sank 206.9 nA at tt, 200.3 nA at ss_cold, 211.3 nA at ff_hot and 205.4 nA at ss_hot at the IREF pin, because its output sits at 0.66 V to 1.34 V while its diode sits at 0.52 V to 0.64 V.
Every bias current, gmIN and Q was optimistic by that much.
The bench reference is now a self-biased cascode mirror of kit devices.
The ideal 200 nA source feeds a wide W=40 L=4 cascode diode stacked on the W=2 L=8 mirror diode, whose gate is the top of the stack, so the bottom pair runs at equal drains of 0.11 V to 0.16 V.
The output then holds its current from 0.6 V to 1.5 V.
A deck of the zs circuit with a meter in the IREF line, made while designing, gave:

| Corner | IREF pin | Current |
|---|---|---|
| tt | 1.020 V | 200.17 nA |
| ss_cold | 0.662 V | 200.00 nA |
| ff_hot | 1.343 V | 200.27 nA |
| ss_hot | 0.949 V | 200.11 nA |

The zs bench now carries that meter, and the project row bench_iref holds the reference within 0.5% of 200 nA at every corner: +0.088% at tt, -0.001% at ss_cold, +0.134% at ff_hot and +0.058% at ss_hot on the extracted core (`signoff sim signoff/cmult.toml zs` at the four corners, commit of the row).

What moved, schematic, on the netlists before the core's estimated wire loads were removed (runs base_zs and ref_zs_power, old and new bench reference):

| Corner | k_2k | Least Q, 1 to 5 kHz | gmIN | Power |
|---|---|---|---|---|
| tt | 21.043 to 21.042 | 14.04 to 13.63 | 10.15 to 9.84 uS | 10.70 to 10.34 uW |
| ss_cold | 21.041 to 21.041 | 14.31 to 14.29 | 11.62 to 11.60 uS | |
| ff_hot | 21.047 to 21.046 | 14.48 to 13.81 | 9.35 to 8.89 uS | |
| ss_hot | 21.032 to 21.032 | 11.62 to 11.36 | 9.24 to 9.03 uS | |

k does not move, because it is a ratio.
The least Q is now 11.36 at ss_hot, and the stretch band at tt fell from 10.15 to 9.85.

### Breakpoints cut the step to half a nanosecond
The mismatch wake bench runs the same instance on for 40 ms so that each sample is judged against its own settled current.
A pulse source whose edges were breakpoints 48 ns apart was meant to hold the step near 50 ns while the clock runs, but ngspice shortens the step after every breakpoint, and the median step was 0.5 ns (111 000 points in 400 us, 5.7 minutes a run).
A 3 MHz sine on an unconnected RC holds the step at 18 ns through truncation error instead, and it stops at 200 us, after the clock has stopped.
The run takes about a minute.

### Two macros in one operating point at the cold crossings
The wake, wake_live and filter_wake decks hold a second macro in the run state beside the one that wakes, for the settled figures. In `make crossings` on commit b91e90c the wake deck's operating point of the two together failed every method at fs_cold and at ss_cold with low passives, and the transient operating point that ngspice fell back on gave the reference 1.1 uA where its own operating point gives 4.8 uA, so t_wake was not measured there ("current ends +329.7% from its settled value"). Each macro alone converged.
The decks now solve the reference with the woken macro's supplies at zero, and run the transient with the reference's supplies and driver at zero, since only its operating point is read. With that, `signoff sim benches/long.toml wake --corner ss_cold_rc_low,fs_cold,tt` gave t_wake 37.40 us, 38.92 us and 36.44 us, every operating point by gmin stepping, and each transient carries one macro in place of two.

### Trim benches outside the kit's simulator mode
The trim benches started ngspice with -n, which skips the sign-off's initialisation file and with it ngbehavior=hsa, the kit's recommended mode.
Mismatch draws depend on that mode, so the trim rows and filter_settle_trimmed judged other parts than the zs and psrr rows with the same seeds (sample 6 of the psrr deck read -380 mV of filter offset in the kit's mode and +148 mV without it).
The command benches now start ngspice without -n, so it reads the file that signoff points SPICE_USERINIT_DIR at.
tests/test_trim_draw.py runs zs and trim over two samples at tt and holds each sample's untrimmed pin offset equal in both, within 0.5 nA. On the schematic blocks around the extracted core, both benches read -297.54 nA and +113.05 nA (`signoff sim signoff/cmult.toml zs trim --corner tt --samples 2`, commit 425494d).

## Input unit

### Stacked devices carry more than a unit
A mesh of four stages of four parallel Mp (W=40 L=0.5) carried 23.6% more than one Mp at the unit's gate and drain voltages at tt, and a mesh of Mn (W=10 L=0.8) 12.1% more (DC decks of the devices alone, made while designing and not kept).
Both halves cause it, and they do not cancel, because the pin offset follows the ratio of the two.
The cause is not the short channel.
Longer elements stack no better:

| 4 x 4 mesh over one element, at 240 nA and 0.15 V | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| pfet W=40 L=0.5 | 1.236 | 1.339 | 1.155 | 1.159 |
| pfet W=40 L=1 | 1.293 | 1.359 | 1.214 | 1.215 |
| pfet W=40 L=2 | 1.350 | 1.352 | 1.288 | 1.288 |
| nfet W=10 L=0.8 | 1.121 | 1.097 | 1.142 | 1.141 |
| nfet W=10 L=1.6 | 1.134 | 1.108 | 1.155 | 1.155 |
| nfet W=10 L=4 | 1.126 | 1.111 | 1.141 | 1.140 |

In a stack of two Mp at tt the lower device takes 21.6 mV of drain and the pair carries 0.572 of a unit, not 0.5.
The lower device's conductance follows its current over the thermal voltage, 39 /V, while the upper device loses current with its source voltage at (gm + gmb)/ID, about 26 /V in moderate inversion, so the model does not compose in series.
The excess grows with the number of stages towards about 1.30 (pfet) and 1.15 (nfet) and moves with the corner in opposite directions for the two halves.
Element widths corrected at tt (Mp 32.16, Mn 8.94) held the systematic pin offset to +6.5 nA at tt, but it was +509 nA at ss_cold and -352 nA to -397 nA at the hot corners.
No fixed size correction holds at every corner, and a mesh would also need a replica of thirty meshes to balance IN at PRE release.
The meshes' middle nodes also float in power-down, which failed the operating point of the wake bench at ss_cold.
The input unit stays a single copy of an array unit.
The three attempts are recorded in runs/input_unit_attempts.md ("Input unit mismatch: attempts").

### Wider units and a larger C2 break the wake-up
With every unit twice as wide at the same current and C2 doubled to 20 pF (attempt 3), the pin offset sigma at tt fell from 209 nA to 146 nA with least Q at ss_hot 11.23.
PRE holds BPQ on VBP through wake-up, so the fall of VBP pulled IN through 20 pF of C2 to -0.22 V at ss_cold, the 30-unit replica could not restore it before PRE was released, and the array settled 86% low.
Reaching 70 nA with exact copies would take about seven times the unit area, which least Q cannot carry, so this was not pursued.

## Precharge release

### VBP low when PRE is released
At ss_hot IN was 1.28 mV off at PRE release, and both array halves were still 2.5% high 150 us after EN.
VBP itself was 1.1 mV low at the release (wakediag deck), and the IN replica followed it.
The pseudo-resistor gate lines in the QFG network fall with VBP, VCP and VCN at wake-up and recharge from copies of IRQ of a few nanoamperes.
At ss_hot the BPQ line was still 200 mV short at the release, so its replica passed less of its current into VBP, and the reference diode made up the difference with more gate drive.
A second IRQ unit while BOOSTL is high doubles the recharge current, and VBP was then within 0.06 mV at tt, ff_hot and ss_hot.
Nine units overshot, and the excess gate charge drained into VBP after BOOSTL, 0.3 mV to 1.0 mV high.

### IN replica off the input branch's balance
The 30-unit replica took its gates from a line of its own, made by a rep branch at IREFI, ten sink units and ten diode units.
The drains of each copy sat 0.5 V away from those of the diode it copied, so the replica line was 0.3 mV to 0.6 mV below VBP at tt, ff_hot and ss_hot.
Gating the replica from IREFI removed that chain but left the drop that the pseudo-resistor replica's current makes across the IREFI-VBP transmission gate, 0.39 mV at tt.
The replica now takes its gates from VBP, where PRE holds BPQ, so it is thirty copies of the input branch at the input branch's own voltages.
The coupling of IN's rise onto VBP, which once cut the replica current, comes while BOOSTL drives VBP from 15 units and IN is within 1.5 mV of its final value when BOOSTL ends at tt, ss_cold and ss_hot (wakediag deck).
The nominal error at PRE release is now 0.05 mV to 0.30 mV (wake, run final), 0.30 mV at ss_cold, where VCN and VCP are still settling.
Over ten mismatch samples at tt the replica's error against each sample's own settled IN is 0.14 mV to 3.35 mV, and the largest frozen current error is 3.3% (wake_mc, run final_mc), so every sample is within 5% by 81 us.

### IN error at PRE release on the extracted core
With the core extracted, the nominal IN error at PRE release was 1.08 mV to 1.38 mV over the four corners against the 0.5 mV row, and one of the ten wake_mc samples at tt took 353.7 us with a frozen error of 5.3% (`signoff sim` of wake and wake_mc on the extracted core, commit 88e2083).
The layout draws Mp as two 20 um fingers with a shared drain (see Mp too far from an n-tap), while the netlists wrote one 40 um device.
Both widths fall in the same bin of the kit's pfet_01v8 model, so the difference lies in the terms that follow each device's own width and junctions; which term moved IN was not isolated.
The extracted input branch then no longer matched the bias block's units and the 30-unit IN replica, which are schematic.
Every Mp (input unit, array units, bias units and the reference device) is now written as the two fingers that are drawn.
The nominal error is then 0.055 mV to 0.30 mV, and the ten wake_mc samples take 38.8 us to 79.8 us (`.ci/run` on a fresh clone, commit 3a42cf8).

### Frozen error with mismatch
The IN replica holds IN while the gates are released, so the mismatch between the replica and the input branch is stored on BPQ.
Ten fixed-seed mismatch samples of the wake bench on the schematic, run outside the records, gave BPQ 0.04 mV +/- 0.91 mV off VBP at tt and -0.81 mV +/- 0.97 mV at ss_hot, 300 us after EN.
That is about 2% sigma of array current, so a 3-sigma part stays outside the 5% band until the pseudo-resistor relaxes the error over tens of milliseconds.
The second macro that gave the settled value drew its own mismatch, so that figure could not be judged per sample (design review, R12).
The wake_mc bench now runs the same instance on for 40 ms and takes each half's settled current from its own tail, and the row t_wake_mismatch judges ten samples at tt.
After the release was mended (see Precharge release), the ten samples on the extracted core took 38.8 us to 79.8 us, every one within 5% and holding (`.ci/run` on a fresh clone, commit 3a42cf8).

### Floating node of the IRQ boost
The IRQ boost unit sits behind a switch on BOOSTL, and in power-down both are off, which left the node between them floating and failed the operating point at ss_cold (the wake bench then read a negative settled current).
A keeper on BOOSTL_N holds it at VSS.

## Large signal

### Gates still moving when the large bench read its figures
The large bench took THD and k_dev from the last four periods of a 1.2 ms record.
Under its 0.4 V, 5 kHz sine, BPQ, CPQ and CNQ settle 3 to 6 mV above their bias lines, and the array's mean current falls with them, over about 40 ms at ss_cold and ss_hot.
After 1.2 ms the mean current of either half still moved by 7.5% (tt), 9.3% (ss_hot), 11.0% (ss_cold) and 4.8% (ff_hot), schematic, drift record "Drift under the large-signal sine" on the circuit of commit f6c718f.
All three offsets go positive, which fits the NMOS pseudo-resistors: they conduct more while their node is below the line, where the node is the source, than above it, so the swing pumps charge onto the gates.
THD and k_dev stay far inside their limits (0.70% to 0.90% and 0.016% to 0.083% at ss_cold), but they were read on a state that was not the settled one.
The large bench now records 40 ms on a 0.5 us step and reads its last four periods, where either half is within 0.45% of its current at 60 ms at every corner.
On the extracted core the drift is the same in kind: 8.28% (tt), 9.89% (ss_hot), 11.27% (ss_cold) and 5.58% (ff_hot) after 1.2 ms, and at 40 ms either half is within 0.54% of its current at 60 ms (record "Drift under the large-signal sine", commit e92791a).
It costs about 130 s a corner on one core, against 15 s before (large bench runs of the same record).

### Rectified offset depends on the time step
The settled current under the sine moves with the step, because the offset comes from a small asymmetry of the pseudo-resistor current over each period.
In variants of the drift bench at fixed steps (schematic, tt and ss_hot, outside the records), 1 us and 2 us put the current 0.3% and 0.6% above the 0.2 us run at tt after 30 ms, and 0.5% and 1.0% above it at ss_hot.
A 0.5 us step stayed within 0.15% of a 0.1 us run after 10 ms, so the large bench uses 0.5 us, and the drift bench keeps 0.2 us.

## Sign-off configuration

### IN error at PRE release refused at the cold crossings
At sf_cold, fs_cold and ss_cold_rc_low the wake bench printed in_error_mv of 0.029 to 0.041 mV, and signoff reported pre_release_error as not measured, because it took a value that small under a 2 mV limit for one printed without its prefix ("crossing corners" record, schematic, commit f6c718f).
The wake bench in the sign-off configuration had no as_printed = ["in_error_mv"], which the zs bench has for qfg_offset_mv, and ss_cold gave 0.053 mV in the sign-off run of that time, so a small improvement of the release would have made the same row fail in CI.
The wake bench now has that key, and the crossings on the extracted core print the row at all seven crossings, 0.027 mV to 0.36 mV (record "Crossing corners", commit e92791a).

## Mismatch

### Pin offset over 200 samples
Over 200 fixed-seed samples of the zs bench at tt the pin offset was -5.5 nA mean and 198 nA sigma (-550 nA to 487 nA), schematic, record "Mismatch samples of the zs bench" on commit f6c718f.
That confirmed the 191 nA of the 40-sample sign-off run of that time against the 70 nA target.
sigma/mean of k_2k was 0.0192 and the least |Q| from 1 to 5 kHz over the samples 12.39.
On the extracted core with Mp in two fingers the same 200 samples give 21.8 nA mean and 178.8 nA sigma (-425 nA to 494 nA), sigma/mean of k_2k 0.0193 and a least |Q| of 11.93 (the same record, commit 4eaacc7).
The row pin_offset_sigma takes the first 40 of those seeds and reads 142 nA, so the 40-sample figure is low by about a fifth against the larger run, and the row stays open on the pending list.

## Extracted core

### Power-down operating point on the extraction
With the extracted core the operating point of the wake and pd benches, where the macro starts in power-down, failed at tt and fell back to a transient one, which gave a settled reference of 148 uA instead of 5 uA (wake bench, tt).
The schematic of the same netlists converged, and neither the parasitic capacitors nor the dummies were the cause.
The sign-off options now give every node 10 fS (rshunt = 1e14) instead of 1 fS, and the wake bench then converged at tt and ss_cold on the extracted core (t_wake 45.9 us and 46.7 us).

### Layout

The core is drawn by layout/core.py. The mirror units stand in columns at a 2.6 um pitch, each column holding one Mp (two fingers), Mcp, Mcn and Mn, with the input unit or its composite elements in the centre columns and a dummy column at each end. Every strip runs straight up or down on metal 1 to a metal 2 track in the channel beside its row. The 34 MIM units lie above on metal 3 and 4, and each run of like bottom plates in a column is one metal 3 island that drops by via2 onto the tracks of its net. The QFG network sits below the rows, under the capacitors.

### Mp too far from an n-tap
Magic's full rules flagged LU.3 (p-diffusion more than 15 um from an n-tap) on the first Mp unit, one 40 um finger with its n-tap row above.
In the rows, the lower half of that finger is more than 15 um from both the tap above it and the tap below Mcp.
Mp is now two 20 um fingers, with a second n-tap row between the Mp and Mcp rows.
LVS merges parallel fingers, and the rows stay clean with W grown by 25%.
The netlists now write every Mp as the same two fingers (see IN error at PRE release on the extracted core).

### Cuts off size after snapping
Cuts were placed at centres off the 5 nm grid, and their two edges were snapped separately, so some licons came out 0.165 or 0.175 um wide (licon.1).
Cut centres are now put on the grid first.

### Tap contacts near the strip ends
The last licon of a tap strip sat 0.06 um from its end, which left less than the 0.08 um of li overlap that li.5 asks in one direction.
Licons now stop 0.12 um from the ends.
At the corners of the deep n-well rings, the li of the tap columns ended 0.12 um short of the li of the rows (li.3), so the column li now runs into the rows.

### IN drop below the metal 3 minimum area
The via2 and via3 stack that brings IN down from the first metal 4 finger had 0.125 um2 of metal 3 against 0.24 um2 (met3.6).
It now has a 0.6 x 0.5 um pad.

### zs bench on the extracted core
The zs bench drives a replica of the base capacitor, an instance of cmult_cbase, to read its value at each corner.
With the core extracted flat, cmult_cbase has no definition in the run and ngspice stops with "unknown subckt".
The zs bench now includes the base capacitor's schematic for the replica, and the decks no longer include the core's schematic.

### Metal 4 over the MIM units
Every top plate is IN, so the metal 4 is one comb: a 0.8 um finger in each gap between capacitor columns, a bar above the array, and from each finger a 2 um wide stub that reaches 2.5 um over the top plate of the unit to its right with 5 x 4 via3.
No other net runs on metal 4.
A strap of 2 um across the whole plate would add about 6.3 fF, 0.63% of the unit (design review, R11), so the stub stops short.

One unit as drawn was extracted alone to check it: the 22.21 um plate, its metal 3 with the via2 strip, the stub, and the finger beside it over one row pitch.
Magic extracted it with the kit's technology file (`extract all`, `ext2spice cthresh 0`), and ngspice ran that netlist and the kit's model at tt with 1 V AC on IN and PIN held at 0 V, taking C from the imaginary part of the PIN current at 1 kHz.
A full metal 4 plate over the unit was extracted the same way for comparison.

| Unit | Device | Between the plates | PIN to IN | Against the kit |
|---|---|---|---|---|
| kit model, W = L = 22.21 | 1001.21 fF | | 1001.21 fF | |
| drawn, with the stub | 1001.21 fF | 2.24 fF | 1003.45 fF | +0.22% |
| full metal 4 plate | 1001.21 fF | 43.73 fF | 1044.93 fF | +4.37% |

Magic extracts the device with W = L = 22.21, so the whole difference is the parasitic between the plates.

### Extracted core
From the zs runs of `signoff run signoff/cmult.toml` in `.ci/run` on a fresh clone of commit 3a42cf8, extracted core with the bias block and the switch network on their schematics:

| Corner | k at 2 kHz | Least Q, 1 to 5 kHz | gmIN (uS) | CparIN (pF) |
|---|---|---|---|---|
| tt | 21.220 | 13.51 | 9.73 | 2.175 |
| ss_cold | 21.198 | 14.16 | 11.48 | 2.269 |
| ff_hot | 21.249 | 13.68 | 8.78 | 2.097 |
| ss_hot | 21.191 | 11.26 | 8.94 | 2.243 |

The same circuit with the core's schematic, which has no wire loads, gives k = 21.025, least Q = 13.82, gmIN = 9.86 uS and CparIN = 2.290 pF at tt (`signoff sim signoff/cmult.toml zs --corner tt --schematic`, the commit that adds the row bench_iref).
Most of the rise in k is the 85.5 fF from IN to PIN, 0.43% of the base capacitor.
The core's bounding box is 21137 um2.

Extracted coupling of the quasi-floating nodes to supplies and bias lines, from the same extraction:

| Net | VSS | VSSO | VDD | VDDO | VBP, VCP, VCN, IRQ | PIN | Total, all nets |
|---|---|---|---|---|---|---|---|
| IN | 63.6 fF | 16.3 fF | 2.6 fF | 0.4 fF | 0.6 fF | 85.5 fF | 230.0 fF |
| BPQ | 82.8 fF | | 13.9 fF | 35.7 fF | 1.1 fF | 27.0 fF | 250.6 fF |

### The 4 x 4 composite input
The 4 x 4 series-parallel input unit of attempt 1 was drawn and extracted with a scratch configuration. It is clean in both DRC decks and matches in LVS, also with every W grown by 25%.
With that netlist k at 2 kHz is 18.04 at tt and 17.97 to 18.41 over the four corners on the extracted core, and 17.84 at tt on the schematic, with a pin offset near 480 nA.
The drop below 19 comes from the composite itself, not from the drawing.

## Noise and the datasheet filter

### Pseudo-resistors at three quarters of their thermal noise
The noise bench drives each QFG node from a current source against its bias line and compares the node's noise power at 0.1 Hz with 4kT Re(Z) of the same node, which a resistor in equilibrium must give exactly.
The kit's nfet_01v8 (tnoimod 1) gives 0.746 at tt and 0.708 to 0.766 at the other corners (`signoff sim signoff/cmult.toml noise` at the four corners, commit 470dd86, extracted core).
So the pseudo-resistors make noise in .noise, but about 25% less power than their conductance implies.
Their share of the pin noise lies below the QFG corner, where the flicker noise of the mirror dominates by far, so the estimate is not corrected for it.
The project row qfg_noise holds the ratio at 0.5 or more, so that a model or netlist change that silences them is seen.

### Silent res_xhigh_po body
In the same runs the filter's resistor string contributes only 0.037 of its expected thermal noise.
The kit models the body of res_xhigh_po as a resistor whose value is an expression of its own voltage, and ngspice gives such a resistor no noise; only the two 68 Ohm heads of each segment are noisy.
The filter bench therefore adds 4kT R integrated over the filter's own response by hand (noise_resistor_uv) and prints the simulated and the total noise apart.
At about 3 uV rms against 1.8 mV from the multiplier the correction does not matter for this filter.
The same expression drops the body's temperature coefficient: the resistance at the operating point reads 872.4 kOhm at both ss_cold and ss_hot.

### Pin noise from the input NMOS
The current noise at the pin is 41 pA/rtHz at 1 kHz and 286 pA/rtHz at 10 Hz at tt, and the 500 Hz filter's output carries 1.84 mV rms from 1 Hz to 100 kHz (noise and filter benches at commit 470dd86).
The per-device summary of the filter's noise run gives 1.72 mV of that to one device, the input unit's Mn, almost all of it flicker noise, which the mirror returns to the pin twenty times.
A larger Mn would cut it at the cost of CparIN and of Q at ss_hot, so it is stated in the datasheet and not changed.

### Filter output pushed at wake-up
With the pin behind the filter's 758 kOhm in place of the benches' 10 kOhm, the current that the two array halves do not yet balance during BOOST and just after the PRE release moves the output by up to 0.55 V at tt, and it takes 1.65 ms to stay within 1 mV of its settled value (filter_wake at tt, commit 470dd86).
The wake-up of the array itself is unchanged, since t_wake is judged on the array currents.
Nothing in the macro limits this, because the driver sets the pin and the filter's time constant is 318 us.
The datasheet asks for the filter's output to be ignored for 2 ms after EN and gives the excursion at each corner.

### Filter wake-up under mismatch judged against another macro
In `make mc` on commit 7764592, 39 of the 40 filter_wake samples gave no figures (record "Mismatch samples of the zs bench and the datasheet filter"). Sample 1 ended 414 mV from its settled value.
The settled value was the operating point of the reference macro in the same deck, which draws its own mismatch, and through 758 kOhm the two macros' pin offset currents put their outputs hundreds of millivolts apart. This is R12 of the review met again.
The mismatch run of the filter's wake-up is now `make filter_mc`, whose samples settle against the asymptote of their own record's tail. The nominal filter_wake bench keeps the reference macro, which has no mismatch at the corners.

### Filter output still drifting at 3 ms in some mismatch samples
In `make filter_mc` some samples give no figures because their record does not end on a decaying tail. In sample 14 the output falls to its lowest point near 2.0 ms and then rises by 1.1 mV up to 3 ms, so a second, slower component is still moving when the record ends.
The slow part is most likely the quasi-floating gates relaxing through their pseudo-resistors (2 to 5 ms), which moves the array's offset current and, through 758 kOhm, the output. The nominal corners do not show it, because their halves are balanced.
A longer record (tens of milliseconds, as the wake_mc bench uses) is needed to give those samples a settling time. It was not run, so the datasheet states the samples that settled and counts the others.

### Filter wake-up left out of the first sign-off runs
The first whole runs with the filter benches (`.ci/run` on fresh clones of 7764592 and earlier) printed no filter_wake figures, because signoff runs only the benches that a row names and no row named filter_wake.
The project row filter_settle now holds the datasheet's figure (the output within 1 mV of its settled value at most 2.5 ms after EN), so the bench runs at every corner.

### Compliance sweep lost its zero step
The first `make compliance` named each swept run as the script had written its value (pin_dc=0), while signoff labels it in its own format (pin_dc=0.0), so the zero offset would have read as failed at every corner.
The run was stopped and restarted with the labels read as numbers, before any record was written.

## Sequencer

### Port buffers of the stock flow
The flow puts a delay buffer (clkdlybuf4s15_1) on each input and output and a small clock tree on the sequencer, 26 cells in place of the 13 that Yosys alone gave.
The power-down current at ff_hot rose from 6.45 nA to 12.43 nA (`signoff sim signoff/cmult.toml pd --corner ff_hot` on commit 3dbf939 and on a copy of it with the synthesis-only netlist, extracted core), still well under 100 nA, and power, wake and function at tt moved by less than 0.1%.
The plan had asked for no port buffers to save leakage. The buffers were kept, because the limit is met eight times over and the routed netlist is what is drawn.

## Application benches

### Filter resistor with its temperature coefficient and noise
The datasheet filter's res_xhigh_po string now carries the body's temperature coefficient and noise in the deck (lowpass_500 in benches/parts.spice), so the filter bench no longer adds 4kT R by hand.
The kit's body tc1 in the models that signoff includes follows the corner's sheet resistance (-2.47e-3 at nominal, -2.62e-3 at res high), so at -40 C the high corner reads 1.182 times its 25 C value, a little more than the 1.172 that the nominal tc1 gives.
The string reads 754.9 kOhm at tt (27 C against the kit's tnom of 25 C), 1031.2 kOhm at ss_cold, 743.6 kOhm at ss_hot and 561.2 kOhm at ff_hot, where it read 872.4 kOhm at both ss corners before, and its listed noise is 0.9996 to 0.99999 of 4kT R over the filter's response.
The -3 dB point moves to 333 Hz at ss_cold and 757 Hz at ff_hot, and the DC loss R/Rp reaches 3.1% at ss_cold.

### Negative body resistor in series stops the wake-up transient
The first form put the corrected body resistor and a noiseless resistor of minus the nominal body in series after each kit segment.
The node between them has no conductance of its own, and a wake-up transient with the sequencer stopped with a step too small at 66 us (the PRE release edge), at tt with and without mismatch and with a step limit of 5 us or 20 us, while the plain kit string passed the same edge.
Both resistors now sit across the kit segment, so no node is added, and the same 0.1 ms runs pass.

### False operating point of the filter string in a mismatch sample
In the first trial of the 60 ms filter wake-up record, mismatch sample 1 at tt started from an operating point with the string's inner nodes at up to 93 kV (2.4e11 V with the plain kit string, no correction resistors), and the filter output sat at -68 mV through the whole record.
The kit's body turns to a negative resistance at hundreds of volts across it, so the string has a second DC solution far from the real one.
lowpass_500 now sets nodesets at half the supply on its inner nodes, which gives the true point in that sample, and the filter_wake_end and psrr measurements fail when a string node lies above 2 V.
The tf analysis crashes ngspice once those nodesets are there, so the filter bench reads its DC gain from a single AC point at 1 mHz (0.98299 at tt, as tf gave).

### Filter wake-up under mismatch on a 60 ms record
`make filter_mc` now runs the filter_wake_long deck, which records 60 ms and judges each sample against its own mean over the last 1 ms.
A trial on seeds 1 to 3 at tt (`python3 tools/long_runs.py filter_mc --samples 3`, 80 s of CPU a sample, record not kept) gave settling times of 10.95 ms, 8.52 ms and 8.20 ms, all over the 2.5 ms of row filter_settle, with excursions of 755 mV to 772 mV and end values that moved by under 0.001 mV over the last 10 ms.
So the frozen gate error, not the filter's own time constant, sets the settling of a mismatch sample. The whole run of 40 samples waits for the quiet wake-up of the plan.

### Filter output over supply ripple under mismatch
At tt the filter output follows VDD and VDDO by 0.13 V/V at 100 Hz, 0.36 V/V at 1 kHz and 0.40 V/V at 10 kHz (psrr bench), as IN follows VDD by about 0.41.
Over the 40 mismatch samples at tt the gain at 100 Hz spreads from 0.10 V/V to 1.92 V/V, because the pin's offset current follows the supply and 758 kOhm turns it into output voltage below the filter's corner.
The supply ripple that moves the output by 1 mV against half the supply then falls from 1.62 mV for the nominal part to 0.41 mV for the worst sample.
The offset trim of the plan (section In the application) removes most of that offset, so the figure is reported and not bound.

### Supply step in both directions
The supply bench steps the supply by 50 mV one way at 1 ms and back at 51 ms on one macro, and takes the settled currents from the operating point at each supply, so it no longer needs a second macro in the transient.
The falling step is the slower at every corner (14.7 ms at tt, 26.5 ms at ss_cold, 28.6 ms at ss_hot, 10.2 ms at ff_hot, against 10.7, 17.7, 22.0 and 7.9 ms rising).
A 100 us step limit gives the falling step at tt within 0.03% of the former 20 us limit, and the bench takes about 8 s of CPU in place of 23 s.

## Quiet wake-up gates

### False operating point of the filter string in power-down
With the array's drains behind their gate, the pin has no DC path in power-down but the 500 Hz filter, and the filter_wake transient started from an operating point with the res_xhigh_po string at hundreds of volts and the pin at -1.14 V (tt), where it stayed for the whole record.
The kit's body resistance grows with the voltage across it, so the string limits its current and a second DC solution exists. Gmin stepping found it at tt; a direct solution found the right one at tt but fell back on a transient operating point, which is no DC point, at ss_cold.
The bench now holds the pin at the driver through 1 mS during the operating point alone, where the true power-down state carries no current, and the measurement refuses a power-down output more than 50 mV from the driver.

### Charge of the plate keeper's channel
The first keeper between the base capacitor's open plate and IN was a chain of ten NMOS (W 0.5 um, L 20 um) gated by PD_N, about 2 MOhm.
Its 0.85 pF of channel charge went onto the plate when the bias came on and when it went off, and moved the filter output by 138 mV after EN rose and 102 mV after EN fell at ss_hot.
The chain was replaced by a res_high_po resistor of the same value between three small switches, so only their femtocoulombs reach the plate.

### Channel width of the long devices
The kit's continuous ss model stops with a negative Pclm at W 0.42 um and L 20 um (both polarities), so the level stack and the long devices use W 0.5 um.

### The open plate and the pin float together
While both gates are open, CBASE's plate and the pin have about 0.5 pF to ground between them, and only the filter's 758 kOhm holds them.
Three things then moved the filter output by 45 to 70 mV at ss_hot, each from femtocoulombs or from a divider against that resistor:

- The plate keeper, switched on at the bias edge, passed IN's first swings (0.33 V up, then 0.15 V below VSS) to the pin through its divider with the filter's resistor. Switched on when BOOSTL ends, its current into IN took the IN error at PRE release to 0.53 mV at ss_cold, against 0.5 mV. It now waits for PRE to be released.
- The drain park, gated by CONN_N, drew current from the pin through the transmission gate while the two overlapped at power-down. It is now gated by PD, and the array's halves park the drains on their own during the wake-up.
- The base capacitor gate's channel charge went half onto the plate at power-down. A half-size dummy on the plate takes it back.

With 10 pF of MIM from PIN to VSS in the switch block, the remaining coupling at the bias edge and at the gates' closing is divided by twenty. It raises k by 0.5.

### IN below VSS at the bias edge
At PD falling C2 dragged IN to -0.41 V at tt, and the open plate gate conducted, moving the plate by 22 mV and the filter output with it (filter_wake at tt, commit 129e319; runs/wake_attempts.md).
Holding IN with the clamp for a few microseconds after PD fell did not work, because VCN overshoots to 1.0 V at the bias edge and discharged the clamp's gate within 0.3 us.
A catcher NMOS with its gate on the plate level and its source on IN, fed through a switch on PD_N, now stops IN at -0.19 V (tt); it is off in the run state and draws nothing in power-down.

### Keeper current spread over the corners
The 32-device PMOS stack that set the plate level in power-down drew 10.5 nA to 29.6 nA over the corners and left the level 27 mV under IN's run level at ss_hot; at ff_hot it was 29.6 nA of the 42.9 nA power-down current.
A longer stack kept the 2.8 times spread. The level diode now sits in a beta multiplier whose resistor is 64 long NMOS in triode: 3.7 nA to 4.8 nA a branch, LEVEL within 2.1 mV of IN's run level at every corner (small decks of the level circuit, not committed), and i_pd at ff_hot 23.4 nA.

### Level loop at zero current
Under the sign-off's ngspice settings the pd bench at ff_hot found the beta multiplier's zero-current state, with LEVEL at 8.7 mV, where a PMOS held off had been meant to start it.
Three stacked NMOS diodes from the mirror's gate to LEVEL now start it; they conduct only while LEVEL is near VSS.

### DRAIN parked at a rail
With the array's halves running into each other before CONN, DRAIN sat near a rail and gave its charge to the pin when the gate closed: 4 mV at the filter output nominally and 12 mV to 13 mV in two trimmed samples (trim_wake at tt).
A divider of two 0.3 MOhm resistors, switched on from PRE release to CONN, now parks DRAIN at half the supply, where the driver holds the pin.

### Array gate at the trim's end codes
At ss_cold and 1.62 V the array gate's standard devices at W 4 and W 8 sit near weak inversion at VDD/2, and the 0.86 uA that the trim sets at code 2 on a matched part took 275 mV across them. An array half left saturation and least |Q| fell to 6.88 (zs at code 2, row q_band_trim_ends).
Low-threshold devices took 3 mV but raised the glitch at ff_hot to 11.1 mV and lost operating points in trimmed wake-ups. The devices are now standard and three times wider: least |Q| 13.79 there, and the glitch at most 5.55 mV (runs/wake_attempts.md, section Array gate at the end codes).

### Glitch left at PD falling
The 3 mV to 6 mV of glitch that remains rise at PD falling. VCN jumps to about 1.79 V for a microsecond (tt), CNQ follows through its PRE switch and C1 lifts IN by 0.3 V, and in the same microsecond the floating pin and plate rise by about 4 mV. The path from there to the pin was not traced.

## Offset trim

### Trim steps larger than W/L predicts
The first DAC units were scaled from Mp and Mn in W/L alone (PMOS w=1 l=2, NMOS w=0.5 l=6), and gave steps of 51 nA and 94 nA at the pin against about 32 nA, because the long, narrow units carry more current at the unit's gate voltage than their W/L says.
The units were then sized by simulation of single steps at tt (runs/trim_attempts.md).

### Long units followed temperature too far
With single long units (PMOS l=3, NMOS l=18) the steps grew by 31% and 35% at -40 C, while the untrimmed offset grows by only 13% (8 samples, each at three temperatures in one run). The trimmed offset at -40 C was 36.5 nA sigma against the 40 nA target.
Stacks of short devices (five PMOS w=1 l=1, three NMOS w=0.5 l=6) move 20% and 13%, and the same check gave 14.5 nA sigma. A threshold trim on Mn would follow gm/ID and overshoot as the long units did, and it would need a change to the drawn core.

### Repeated trim units slowed every bench
With each LSB a repeated stack, the 250 added devices raised the CPU time of the power bench at tt from 50 s to 76 s.
Each bit is now one stack whose devices carry mult and m equal to its weight. The kit scales mismatch with mult, so each bit still draws the mismatch of its whole area, and the steps are unchanged to 0.1 nA.

### Trim search stopped on a recovered operating point
Sample 12 failed its trim run at -40 C because the bench took "Dynamic gmin stepping failed" as a failure, while ngspice went on and found the operating point by true gmin stepping.
The bench now fails only when source stepping fails or the operating point falls back to a transient one.

### Trim block broke a planted fault
The trim devices were first placed above the power-down clamps of cmult_bias, which moved the context of tests/faults/vbp_clamp_polarity.patch so that it no longer applied.
They now sit at the end of the block, and every patch under tests/faults applies (`git apply --check`).

### Sink gates slowed the wake-up
With the sink stacks' gates on vn_ref, the wake bench at ss_cold gave t_wake 44.27 us and an IN error at PRE release of 0.417 mV, against 42.03 us and 0.324 mV before the trim, because vn_ref carried 290 um2 more gate.
With those gates moved off vn_ref in a scratch copy, the figures were 42.16 us and 0.332 mV, so the PMOS stacks on VBP cost little.
The sink gates now join vn_ref through a switch only while TRIM5 is low, and are held at VSS otherwise, so code 100000 and every sourcing code leave vn_ref's load as it was. A part trimmed to a sinking code still carries the extra load at wake-up.

### False operating points of the filter beside the trim driver
In the first 200-sample `make trim_mc`, the datasheet filter sat beside the 10 kOhm driver through the whole search. In 2 of 200 samples at tt, res_xhigh_po gave a false operating point (the pin 1.47 V off its driver, -4.6 mA): sample 87 at code 110000 during the search, so its search went wrong and left 362 nA, and sample 166 at 85 C.
The bench now switches the filter in only for its own operating point, with the driver opened, so the search and the temperature points see exactly the CI circuit. Any operating point whose pin sits more than half the supply off its driver now fails the run instead of giving figures.

### Trimmed part passed the supply ripple
With the trim stacks on VBP and vn_ref, which hold still under supply ripple while every unit's current moves, a trimmed part passed as much ripple as an untrimmed one: 3.06 V/V at 100 Hz through the datasheet filter at mean plus 3 sigma over 40 samples, against 3.01 V/V untrimmed (trim at tt, runs/trim_attempts.md).
The stacks now hang on lines copied from Mp on BPQ and Mn on IN, with only their drains switched, and the same figure is 0.262 V/V trimmed (row trim_supply_gain).

### Crossed trim lines latched
Fed from the other half (sources from a copy of Mn on IN), the lines tracked well, but one sample at -40 C settled with IN near VDD and 77.9 uA at the pin: a source that follows IN closes a positive loop through IN.
Each line now copies the half on its own side, so both loops through IN are negative.

### Own-side lines cut k at an end code
Lines copied from their own half act as part of the input unit for the signal, lowering m by their share of gmIN, and k at code 2 fell to 18.90 at ff, 1.98 V and -40 C.
About 15% of each line is now copied from the other half, whose copy moves the other way for a signal on IN: k_2k 19.38 to 21.10 at the end codes.

### Narrow copies carried more than their W/L
Sized for an eighth of the line, copies of 1 um by 0.5 um (PMOS) and 0.42 um by 1.35 um (NMOS) carried a third and a sixth, and least |Q| at ss_hot fell to 10.48. The PMOS copy is now 3.5 um by 1 um, which carries 8 nA of 53 nA.

### Cascoded line diodes at -40 C
With the line diodes and the copies cascoded, one sample of 40 found no operating point at -40 C. Without the diodes' cascodes every sample converged, and the tracking is 0.89 to 0.94.

### False operating points of the filter string in the AC analyses
Once the trim bench added the supply gain through the datasheet filter, about one run in 160 found the res_xhigh_po string's false operating point (inner nodes at 69.8 kV in one sample).
The bench now compares each AC analysis's operating point with the checked one through a probe gate on the pin, and solves a failed point once more with stepped gmin; trim_wake does the same.

## Model and build

### Model without the pin's hold capacitor
Once the switch block put 10 pF of MIM from PIN to VSS, the macro's k rose by 0.5 and the model, which knew only the mirror and CBASE, read 3.44% under the transistors in |Zs| at 2 kHz at tt (`signoff sim signoff/cmult.toml model --corner tt` on the merged circuit), against 1.04% before.
The output-array run now meters the switch block's own current at PIN, the model takes its capacitance as Cpin in parallel with Zs, and the same run reads 1.04% again with Cpin at 10.02 pF.

### Old ports in a block deck
The model's input-stage deck instantiates cmult_bias and cmult_switch by position, and it kept their old port lists when the trim and gate ports were added.
ngspice refused the deck, so the model rows gave no value at any corner (fresh-clone run of 87d20f2). The deck now carries the new ports, and every deck that instantiates a block by position was checked with grep.

### make stopped on a row that is pending
`make` first ran the zs bench with its 40 mismatch samples, and `signoff sim` exits non-zero while pin_offset_sigma is missed, so the first build of a fresh clone ended in an error after printing its figures.
`make` now characterises the nominal part only (`--samples 0`), and the mismatch rows stay with `make test`.

## Trimmed wake-up behind the filter

The trim_wake bench (benches/trim_wake.py) finds each sample's code and then wakes the same cmult_top up behind the datasheet filter, in one ngspice run.
The code is bisected on the sign of the filter's DC current into the pin at operating points with EN and RST_N high and CLK low, and the pin voltage at the chosen code is the sample's final value.
The transient then starts from the power-down operating point at that code, with EN rising at 36 us, and runs to 5 ms.
Each run-state point is refused unless PD, PRE, BOOST, BOOSTL and CONN_N are low and their complements high, and the run ends with the same point repeated.

Over seeds 1 to 10 at tt the codes ran from 27 to 40, and the output stayed within 1 mV of its own final value from 91 us to 1126 us after EN (row filter_settle_trimmed, 12.6 CPU-minutes in all).
From 2.5 ms on, the largest distance from the final value was 0.52 mV (seed 5), and at 5 ms every sample was within 0.34 mV, still closing slowly as the gates relax.
The nominal part at code 32 ended its record 0.005 mV from the operating point, so that point is the transient's own asymptote.

### Flops of an operating point with EN high
With EN and RST_N high and CLK steady, each flop's holding latch is bistable.
Gmin stepping left the three positive-edge flops at zero, so PD and PRE were high and CONN low, and .nodeset on every flop node did not change that, because ngspice applies it only before the first gmin step.
The bench now holds every flop node at its run-state level through 1 mS while Vstate is 1, for those points alone, and fails when any held node sits more than 1 uV off its level. The holds then carry under 4 pA, so the point is a DC solution of the free circuit.

### The transient ran at the middle code
The first trial reset the circuit before the transient, and every sample ended 26 mV to 194 mV from its trimmed final value, about its untrimmed offset through 758 kOhm.
Reset reloads the deck, so the TRIM sources set with alter went back to code 100000. The bench no longer resets, because alter needs no reset.
The `save` of the transient also held for the repeated operating point that followed, which then lacked its vectors. `delete all` after the transient clears it.

### Step limit of the sequence
The 3 MHz step limit runs from 1 us before EN rises to 160 us, 33 us after CONN closes, in place of 0 to 200 us. The flops sit in reset before EN.
On the nominal part the settling time moved by 0.01 us, and the run took 95 s of CPU in place of 107 s.

### False operating point in the 60 ms filter record
The first `make filter_mc` on the quiet wake-up (commit bcd36fe) lost 8 of its 40 samples, whose filter string started at about 1.46 kV, a false operating point that the nodesets of lowpass_500 did not prevent once the pin had no DC path in power-down.
filter_wake_long.sp now holds the pin at the driver through 1 mS during the operating point alone, as filter_wake.sp does.

### Power-down operating point of two trimmed samples at ss_cold
In `make filter_mc` on commit b91e90c, samples 2 and 9 of trim_wake at ss_cold found no power-down operating point for the transient by any method, and ngspice fell back on a transient one, which the bench refuses, so the two gave no figures (runs/filter_mc.md). The other eight, and all ten at ss_hot and at tt, converged.
This is not fixed yet. The solve that parted the two macros of the wake decks does not apply here, since trim_wake holds one macro; a retry with stepped gmin, as for its run-state points, is the next thing to try.

## Sign-off time

### Long transients at a short step throughout
A fresh-clone `.ci/run` of 87d20f2, the circuit of 3120b44 with the new ports, took 13.9 min and 80.6 CPU-minutes on this 8-core machine for signoff/cmult.toml (it stopped there on the model deck's old ports), and the reviewers had measured 290 CPU-minutes on another machine.
The large bench kept a 0.5 us step over its whole 40 ms record, and function and wake_live kept the flops' 50 ns step over records of 1.5 ms and 0.8 ms while the clock ran throughout.
The large bench now steps at most 1 us and holds 0.5 us only over the last millisecond, where its figures are read, through a 300 kHz sine on an unconnected RC. At ss_cold that moved THD from 0.902% to 0.893% and k_dev from 0.077% to 0.075%, which fits the earlier note on the rectified offset's dependence on the step.
function and wake_live now take the five-period clock of wake_mc and hold the short step through its 3 MHz sine until 200 us, after which the step may grow to 2 us. k_tran at tt moved from 21.221 to 21.220 and live_error_pct from 0.317% to 0.322%.
The wake bench was left as it was: its 340 us record is short, and the 3 MHz sine holds steps near 18 ns, so the change made it slower (133 s to 145 s at tt).

CPU time (user and sys) of one `signoff sim` of each bench at one corner, with many runs sharing the machine in both columns:

| Bench, corner | Before, 87d20f2 | After, on the merged circuit |
|---|---|---|
| large, ss_cold | 176 s | 160 s, 99 s before the gates and the trim were merged |
| wake_live, tt | 261 s | 133 s before the merge |
| wake_live, ss_hot | 213 s | 302 s |
| function, tt | 219 s | 64 s before the merge |
| function, ff_hot | 225 s | 122 s |
| wake, ss_cold | 119 s | 176 s |
| filter_wake, ss_hot | 193 s (3 ms, EN rising only) | 291 s (2.84 ms, EN rising and falling) |
| wake_mc, tt, 10 samples and the nominal run | 1043 s | 1483 s |
| supply | 28 s at tt (one step) | 10 s at ss_hot (both steps) |
| power, tt | 63 s | 77 s |
| pd, ff_hot | 53 s at tt | 62 s |
| psrr, ss_cold, with its 40 samples at tt | none | 207 s |
| trim, tt, 40 samples | none | 462 s |
| trim_wake, tt, 10 samples | none | 756 s |

The gates, the trim's devices and the switch block's hold capacitor slowed every whole-circuit transient by a third to a half, and the new trim, trim_wake and psrr benches and the trim fault add about 30 CPU-minutes. A fresh-clone `.ci/run` of 9fda14a with an empty HOME took 24.0 min and 141.3 CPU-minutes (user 138.97, sys 2.39) on this machine, within the 150 CPU-minutes, with no row losing a corner or a sample.

### Trim, gates and wake-up rows over the budget
A fresh-clone `.ci/run` of 36c6e87 (the trim under ripple, the quiet wake-up and their rows) with an empty HOME passed (SIGNOFF OPEN for cmult and core, only their pending rows failing) in 37.1 min, but took 189.8 CPU-minutes (user 186.55, sys 3.24), over the 150 CPU-minutes. `make crossings` ran on two more cores beside it. From the run folders' file times the benches took, in wall time under that load: filter_wake 32 min over its four corners, wake_mc 29, trim_wake 28, wake_live 26, trim 19, wake 16, large 15 and function 12.
A fresh-clone `.ci/run` of f7bd3fa (the same circuit, documents changed) with an empty HOME and no other run of the project beside it passed the same way in 33.6 min and took 193.9 CPU-minutes (user 190.53, sys 3.33), so the crossings run beside the earlier one does not explain the overrun.
This is not fixed yet. The first step, not yet run, is to hold the 3 MHz step limit of filter_wake, wake_live, function and wake_mc only from 1 us before EN to 160 us, as trim_wake does, and to give the wake bench the five-period clock with the same limit in place of its 50 ns step over the whole record; no row loses a corner or a sample.

### Layout plots outside the virtual environment
tools/plot_layout.py imports KLayout's Python module, which the virtual environment in build/ does not have, so `make plots` stopped at the first layout plot. The layout plots now run on $PYTHON_EXE, which has it. The other plots were made from the fresh-clone sign-off of 9fda14a with the virtual environment's Python, and the core's plot from that clone's GDS.
