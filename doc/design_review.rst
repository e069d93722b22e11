Design review
=============

The plan was reviewed twice before and during the first cut of the circuit. The first round
found R1 to R9, the second S1 to S4. A review of the first cut found the repairs C1 to C7, and
a review of the plan's Mismatch and Layout sections found R10 to R12. Each finding is kept
below with the case that showed it, its severity, what was done and the run that covers it.
Figures of R1 to R9 and S1 to S4 are schematic, from the runs named. Figures of C1 to C7 and
R10 to R12 name their run and say whether the core was extracted; "fresh-clone run" is
``.ci/run`` on a fresh clone of commit 3a42cf8, whose sign-off ran the core as extracted
from its layout with the bias block, the switches and the sequencer on their schematics.
Rows marked open are on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A power-down clamp on BPQ, CPQ or CNQ leaks into a node held by a pseudo-resistor,
       so the node sits tens of millivolts off and the array current and Q collapse.
     - breaks k, Q, wake-up
     - Nothing that connects to a supply touches the quasi-floating gates. The bias lines are
       clamped instead, PRE is high in power-down, and the pseudo-resistors and PRE switches
       sit in wells on their own lines.
     - zs prints qfg_offset_mv at every corner, row qfg_offset (at most 1 mV).
   * - R2
     - ngspice's default gmin of 1 pS across every junction sets the quasi-floating gates when
       the pseudo-resistors are near 1 pS, up to 0.44 V off at ss_cold.
     - breaks k, Q in CI
     - gmin is 1e-15 in the sign-off options. The pseudo-resistors are now gate-biased at 0.9 to
       4.8 nS, so neither gmin nor the 1 fS rshunt that the options add can move a node by more
       than microvolts.
     - ``make gmin`` runs zs at tt and ss_cold at gmin 1e-15 and 1e-16, without rshunt.
       Run of 2026-12-23 on the circuit of commit ae6a226: offsets 0 and 1e-6 mV at tt,
       1e-6 mV at both gmins at ss_cold, a spread of at most 1e-6 mV against 0.2 mV allowed.
   * - R3
     - At ss_hot, cap high and 5 kHz, the plan's gmIN and a left Q between 9.4 and 10.4,
       because CparIN was missing from its Q budget.
     - breaks q_band at ss_hot
     - CBASE bottom plate on PIN, C2 of 10 pF, C1 and C3 kept small. The kit's pfet reaches
       only about 19 /V, so at 200 nA Q was still 9.6 at ss_hot (a schematic run of the core alone with ideal bias-line stand-ins). Every unit now runs at 250 nA
       and the array at 5 uA, which gives 11.7 at ss_hot and keeps power near 11 uW.
     - zs q_min_band at every corner, row q_band. zs prints gm_in_us and cpar_in_pf, and the
       model bench prints gmIN and CparIN of the input stage's own run at every corner.
   * - R4
     - The wake-up charge through IN was undercounted, so IN was 10 to 120 mV short when PRE
       was released and the error stayed frozen for seconds.
     - breaks t_wake
     - BOOST drives IN from a 30-unit replica of the input branch and VBP from 15 units, at
       the unit density.
     - wake at every corner with EN 0.5 us after a rising edge, rows t_wake and
       pre_release_error.
   * - R5
     - An IREF that is diverted in power-down keeps the chip's reference running, and a bench
       that feeds the reference from another supply hides it.
     - breaks i_pd at chip level
     - IREF is opened by a transmission gate in series. The bench reference sinks its current
       from the metered VDD through the pin.
     - pd at every corner, row i_pd.
   * - R6
     - The plan's wake-up figure could not be measured: no defined flop state at an operating
       point with EN high, no probe of the array current on an extracted core.
     - row cannot run
     - VDDO and VSSO carry the array to the top level. The settled value is the DC point of a
       second macro held in the run state (see S2).
     - measure tests of the wake figure: a 6% case that must fail, halves in both orders.
   * - R7
     - Through the 758 kOhm of the datasheet filter, the offset current of the two array
       halves puts the pin far off mid-supply.
     - risk
     - Taken up again as S4. The wake-up move of the filter output (about 0.5 V at every
       corner through 758 kOhm) is stated in the datasheet with the time after which the
       output may be used.
     - see S4; row filter_settle.
   * - R8
     - Logic leakage at ff_hot, estimated from Liberty at 100 C, came to 38 to 58 nA against a
       30 nA share.
     - budget
     - Four flops. The fourth lets every stage sample data that changed on the other clock
       edge. The stock OpenROAD flow adds a buffer on every port and a small clock tree, which
       were kept: the routed sequencer draws 12.1 nA at ff_hot, against 6 nA without them.
     - pd prints i_seq_na from a separately metered sequencer; row i_pd (12.4 nA at ff_hot).
   * - R9
     - CI time with a transistor-level sequencer at four corners and the mismatch runs.
     - risk
     - The function bench simulates 1.5 ms. The sequencer benches keep a 50 ns step, which is
       the largest that left the kit's flops in the right state.
     - .ci/run prints its elapsed minutes.
   * - S1
     - Awake at ss_cold, VDD drops 50 mV. VBP follows at once, BPQ only through the
       pseudo-resistor, so both halves lose about 60% of their current for as long as that
       resistor takes, which was seconds with the plan's zero-VGS device.
     - breaks Q for seconds
     - The BPQ pseudo-resistor is gate-biased from a replica carrying a copy of IRQ, 2.0 to
       4.8 nS over the corners. Recovery now takes 7 to 27 ms.
     - supply at every corner, row supply_step (at most 50 ms).
   * - S2
     - The plan took the settled current as the mean from 400 to 500 us after EN, which holds
       the same frozen error as the wake-up itself, so a wrong current passed as settled.
     - hides a t_wake failure
     - The settled value is now each half's current at the DC point of a second macro with
       run-state controls in the same deck and corner.
     - wake at every corner, measure tests of the wake figure.
   * - S3
     - A 0.4 V, 1 kHz signal already at PIN during wake-up. With BOOST over before PRE is
       released, only the input branch holds IN, which the CBASE current moves by several
       millivolts, and that error is stored on the gates. At tt the array current was 4.95%
       off after the signal stopped.
     - breaks t_wake under signal
     - PRE is released one period after the bias as before. BOOST is split: the bias-line
       branches end at the first falling edge, and the IN replica at the falling edge after
       the release, so the replica holds IN while the gates are released. The same case
       gives 0.93% at tt.
     - wake_live at every corner, row live_wake (at most 5%).
   * - S4
     - Through the 758 kOhm of the 500 Hz datasheet filter, the pin offset current of the
       array (191 nA sigma over the 40 mismatch samples of zs at tt, schematic, in the sign-off
       run of that time) moves the pin by about 150 mV sigma, which leaves no room for a 0.4 V
       signal at 1.62 V on most parts.
     - limits the filter
     - Open. Taken up as C2 and R10: the input unit was given more matched area in three
       recorded attempts, none of which held the other rows. An offset null on the array is
       not built.
     - Rows pin_offset_sigma (open on the pending list) and pin_offset_abs; ``make mc``
       records the filter's output offset over 200 samples, ``make filter_mc`` its wake-up
       over 40, and ``make compliance`` the pin range that takes a 0.4 V signal at 1.62 V. The datasheet
       gives the largest driver resistance from both, and the filter and filter_wake benches
       run the filter at every corner (rows filter_op, filter_settle).
   * - C1
     - The bench reference, an uncascoded W=2 L=4 NMOS mirror, sank 207 nA at tt and 205 nA
       at ss_hot at the IREF pin's voltage, so every bias current, gmIN and Q was about 3%
       optimistic.
     - flatters Q and power
     - A self-biased cascode mirror of kit devices (benches/parts.spice). What moved is in
       the design notes (Bench reference 3% high); the stretch row q_wide fell under 10 at tt.
     - zs meters the reference at the IREF pin. Row bench_iref (within 0.5%): -0.001% to
       +0.134% over the four corners, extracted core, ``signoff sim`` of zs on the commit
       that adds the row.
   * - C2
     - The input unit's mismatch reaches the pin multiplied by 20 and gave a 191 nA sigma pin
       offset, most of sigma k and a frozen wake-up error under mismatch.
     - breaks the datasheet filter
     - Three recorded attempts (runs/input_unit_attempts.md, "Input unit mismatch:
       attempts"): a 4 x 4 series-parallel composite reached 57.9 nA but stacked devices carry
       12% to 35% more than a unit, and the systematic offset ran to 509 nA at ss_cold, with k
       at 2 kHz near 18 on the extracted core; exact copies of wider units with a 20 pF C2
       reached 146 nA and broke the wake-up. The input unit stays one array unit.
     - Rows pin_offset_sigma (at most 70 nA, open: 142 nA over 40 samples in the fresh-clone
       run, 178.8 nA over 200 samples in ``make mc`` on commit 4eaacc7, extracted),
       pin_offset_abs (7.99 to 12.85 nA, fresh-clone run), q_band_hot (11.26 at ss_hot,
       fresh-clone run) and t_wake_mismatch (38.8 us to 79.8 us over ten samples, fresh-clone
       run).
   * - C3
     - At ss_hot the nominal IN error at PRE release was 1.28 mV and both array halves were
       still 2.5% high 150 us after EN.
     - uses the wake-up's mismatch room
     - A second IRQ unit while BOOSTL is high recharges the pseudo-resistor gate lines, the IN
       replica takes its gates from VBP, and every Mp is written as the two fingers that are
       drawn (design notes, Precharge release).
     - Row pre_release_error tightened to 0.5 mV: 0.055 mV to 0.30 mV in the fresh-clone
       run, 0.027 mV to 0.36 mV at the seven crossings (runs/crossings.md, commit e92791a).
   * - C4
     - cmult_qfg gave each coupler's top plate to IN while its comment and estimates put the
       bottom plate there.
     - netlist and layout disagree
     - Every coupler's top plate is on IN in the netlist, its comment and the layout; the
       estimated loads were removed when the core was drawn.
     - LVS of cmult_core, which compares the MIM terminal order (``signoff run
       signoff/core.toml``, fresh-clone run).
   * - C5
     - The large bench read THD and k_large from a 1.2 ms record while the QFG corner is 29 to
       67 Hz, so class-AB rectification could still be moving the gates.
     - figures read on an unsettled state
     - ``make drift`` showed the array current still moving by 4.8% to 11% after 1.2 ms
       (schematic, commit f6c718f), and 5.6% to 11.3% on the extracted core (commit e92791a).
       The large bench now records 40 ms and reads its last four periods, where either half is
       within 0.54% of its current at 60 ms.
     - runs/drift.md; rows thd and k_large at every corner (0.41% to 0.90% and 0.040% to
       0.077%, fresh-clone run).
   * - C6
     - The array's bodies sat on VDDO and VSSO, and both VSS and VSSO would tap the common
       substrate, which the extraction shorts.
     - LVS cannot match
     - Every NMOS body on the substrate is on VSS and every n-well on VDD; the array's sources
       stay on VDDO and VSSO.
     - LVS of cmult_core (fresh-clone run).
   * - C7, R11
     - Magic counts metal 4 over metal 3 straight through a MIM, whose layer has no parasitic
       rule: a metal 4 plate over a whole top plate would put extracted k 4% to 5% high.
     - breaks the k_2k margin and model_zs
     - Metal 4 over each MIM is a 2 um stub that reaches 2.5 um over the top plate; no other
       net runs on metal 4 over the capacitors.
     - One strapped unit extracted alone in Magic with the kit's rules: 1003.45 fF from PIN to
       IN against the kit's 1001.21 fF (+0.22%), and +4.37% with a full plate (design notes,
       Metal 4 over the MIM units). Row k_2k on the extracted core: 21.19 to 21.25
       (fresh-clone run).
   * - R10
     - A 5 x 5 composite input unit adds 24 gate loads on BPQ and IN, and least Q at ss_hot
       falls to 9.75 to 9.94 on the schematic; a 4 x 4 leaves about 2% of margin.
     - breaks q_band at ss_hot
     - The composite was counted and tried (C2, attempt 1); it fell for its systematic
       offset and its k, not for Q. With the single unit, least Q at ss_hot is 11.26 on the
       extracted core, so the current per unit was not raised.
     - Row q_band_hot (at least 10.5 at ss_hot, extracted): 11.26, fresh-clone run; zs prints
       gm_in_us and cpar_in_pf at every corner.
   * - R12
     - In mismatch samples of the wake bench the settled value came from a second macro in
       the same deck, which draws its own mismatch, so a 3-sigma sample read about 5% off even
       with a perfect wake-up.
     - wake-up under mismatch cannot be judged
     - The wake_mc bench runs the same instance on for 40 ms with the clock stopped and takes
       each half's settled current from the exponential that the means of three windows at
       the end of its own record fix.
     - Row t_wake_mismatch over ten samples at tt (fresh-clone run); measurement tests of
       wake_mc on ideal exponential tails, a record that has not settled, a growing tail and
       a sequencer that leaves the run state.

The drawn core and the application
----------------------------------

A review of the drawn core and the datasheet found A1 to A5, and a review of the plan's sections
on the application and on programmable k found R13 to R17. The same reviews measured the
sign-off itself (P1 to P5). Figures name their run; "fresh-clone run" is ``.ci/run`` on a
fresh clone of commit 9fda14a, with the core extracted and the bias block, the switches and
the sequencer's routed netlist around it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A1, R15
     - A ripple on VDD reaches the output of the 500 Hz filter: 0.36 V/V against ground at
       1 kHz at tt, because IN follows VDD by a gmp/(gmn + a gmp), about 0.40, and Ceq is
       referred to IN. Raising that factor towards one half costs Q at ss_hot below its limit
       by every lever found, and coupling VDD onto BPQ lowers it.
     - application, no bench
     - Supply rejection is measured and reported, not bound. The datasheet gives the ripple
       that moves the filter output by 1 mV.
     - psrr bench at every corner and over the 40 mismatch samples at tt, stretch rows
       supply_gain, supply_gain_half, supply_ripple and their mismatch rows. At 1 kHz, 0.34 to 0.39 V/V to ground and 0.24 to 0.37 V/V against VDD/2 over the corners, and 1.6 to 1.7 mV of ripple for 1 mV at the output; 0.33 mV in the worst mismatch sample (fresh-clone run of 9fda14a).
   * - A2
     - ngspice drops the temperature coefficient of the res_xhigh_po body, so the filter read
       872.4 kOhm at both ss_cold and ss_hot, and filter_settle was judged with the wrong R.
     - a signed-off row was not true
     - lowpass_500 puts a plain resistor of the nominal body with the kit's tc1, tc2 and tnom
       across each segment, with a noiseless one of minus that value, so the string carries
       the body's temperature coefficient and its 4kTR noise. With it and the old wake-up,
       filter_settle missed at ss_cold (2768.8 us); the quiet wake-up (R13) mends it.
     - filter at every corner (poly_noise_ratio, r_op_kohm), row filter_settle with the real
       resistor. The string reads 1031 kOhm at ss_cold and 755 kOhm at tt.
   * - A3
     - The filter's wake-up under mismatch had no bound: 8 of 40 samples still moved at the
       end of a 3 ms record, and the rest were judged against a fit to the same record.
     - datasheet bound unfounded
     - ``make filter_mc`` records 60 ms a sample and judges each against its own mean over the
       last 1 ms, refusing a sample whose end still moves. The quiet wake-up and the trim bound it in CI: row filter_settle_trimmed trims each of 10 samples at tt with its own code, found on the same instances at a run-state operating point with the sequencer's flops held and checked, and judges the wake-up against that sample's own final value.
     - runs/filter_mc.md. Untrimmed, 40 samples: 3.58 ms mean, 12.6 ms at mean plus 3 sigma, 18 over 2.5 ms (commit ab6eaff). Trimmed, 10 samples: at most 1.13 ms (row filter_settle_trimmed).
   * - A4
     - The filter table gave a few millivolts of output offset from matched macros beside a
       spread of 133 mV sigma, and the largest driver resistance used the tt resistance.
     - misleads an integrator
     - Offsets are given as mean and 3 sigma, trimmed and untrimmed, at tt and ss_cold, and
       the offset trim (TRIM[5:0]) cancels the input unit's offset.
     - runs/mc.md; trim rows trim_offset, trim_offset_cold, trim_offset_hot and trim_margin
       over 40 samples at tt. Over 200 samples at tt, 566 nA at 3 sigma untrimmed and 31.4 nA trimmed at 27 C, 55.6 nA held at -40 C (make mc on 09af008); the datasheet's largest driver resistance uses the worst of tt and ss_cold.
   * - A5
     - The -3 dB point was taken against the response at 1 Hz, which hid the DC gain loss
       R/Rp, and the stopband floor and the noise below 1 Hz were not reported.
     - unreported figures
     - The filter bench prints the DC gain, the -3 dB point against it, the least and greatest
       gain from 100 kHz to 1 MHz, and the noise from 0.1 Hz.
     - filter at every corner. DC gain 1.1% to 3.1% low, stopband -39 dB to -47 dB, noise from 0.1 Hz about 8% above that from 1 Hz.
   * - R13
     - With only the array gated, CBASE's IN-side plate still rises from its power-down clamp
       to IN's run level in a few microseconds and couples 0.32 to 0.51 V onto the pin.
     - breaks a quiet wake-up
     - A transmission gate in the array's drains and an NMOS gate on CBASE's IN-side plate,
       both closed by CONN one period after PRE is released and opened by EN or RST_N falling
       ahead of PD. The open plate is held at IN's run level by a diode at Mn's density in
       power-down and by a 0.8 MOhm link to IN until the gates close. 10 pF of MIM from PIN to
       VSS holds the floating pin against the femtocoulombs of the switching, and adds 0.5 to k.
     - rows filter_wake_excursion and filter_off_excursion (at most 20 mV) and filter_settle at
       every corner, from the power-down operating point. Moves of 13 to 19 mV after EN and 5 to 8 mV after EN falls, settling within 1.6 ms (signoff sim of filter_wake at the four corners on the gates' commit 42d68e8 and its successor, and the fresh-clone run).
   * - R14
     - Ending BOOST before PRE leaves IN held by gmn alone, and a live signal then freezes
       about 25% of the array current.
     - breaks live_wake
     - BOOST still outlasts PRE, and the gates close only after BOOST.
     - row live_wake at every corner. 0.03% to 0.09% at tt and ss_hot (signoff sim on the merged circuit).
   * - R16
     - With programmable k, one trim code found at K = 20 leaves 29 to 39 nA at other codes.
     - later work
     - Programmable k is not built. The trim range is plus or minus 1.1 uA at K = 20.
     - none yet.
   * - R17
     - An open gate with its drain at a rail leaks into PIN, up to about 110 nA for a short
       PMOS at ff_hot.
     - breaks the trim at 85 C
     - The array gate's devices are at L 0.5 um, and the drains are parked at VSS only in
       power-down.
     - row pin_offset_abs at every corner, with the gate closed. 8 nA to 13 nA.
   * - P1
     - CI took 290 CPU-minutes on the reviewers' machine, four fifths of it in five long
       transients.
     - CI budget
     - Steps are kept short only where the flops clock or a figure is read, and the clock
       stops after five periods in function and wake_live, as it already did in wake_mc.
     - ``time .ci/run`` on a fresh clone of 9fda14a with an empty HOME: 24.0 min and 141.3 CPU-minutes (user 138.97, sys 2.39) on this 8-core machine, every row at its corners and samples.
   * - P2
     - pip refused to install into an externally managed python3, so .ci/run failed.
     - CI cannot run
     - The Makefile installs requirements.txt into build/venv and runs every Python step
       and post script from it.
     - the fresh-clone run.
   * - P3
     - ``make`` and ``make test`` both ran the whole sign-off.
     - usability
     - ``make`` builds every view and characterises the capacitor at tt in a few minutes.
     - README.
   * - P4
     - model_zs compared \|Zs\| at 2 kHz only, where k is close to 1 + m by construction.
     - weak check
     - Row model_q_band compares the model's least \|Q\| from 1 kHz to 5 kHz with the
       transistors' at every corner, within 10%.
     - model at every corner. 3.2% to 4.8% over the four corners (fresh-clone run).
   * - P5
     - The pending reason of core_k_2k started with 'tool:' for blocks that are simply not
       drawn yet.
     - wrong reason
     - Reworded; drawing cmult_bias and cmult_switch is later work.
     - signoff/pending.

The trim and the quiet wake-up in the application
-------------------------------------------------

A review of the trim, the quiet wake-up and the supply rejection as built (commit 4fb0c29) found
F1 to F4, and a review of the plan's targets for the trim under ripple and the wake-up glitch
found G1 to G5; "F note" is one of the first review's lesser notes, and W1 one on the documents. Figures name their run, with the core extracted and the bias block, the
switches and the sequencer's routed netlist around it; "fresh-clone run" is ``.ci/run`` on a
fresh clone of commit 36c6e87, and "the gate runs" are the ``signoff sim`` runs of commit
b91e90c listed in runs/wake_attempts.md, section Array gate at the end codes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1, G3
     - A trimmed part passed as much supply ripple to the datasheet filter as an untrimmed one
       (3.06 V/V against 3.01 V/V at 100 Hz, mean plus 3 sigma over 40 samples), because the
       trim stacks hung on VBP and vn_ref, which hold still while every unit's current moves.
       With the 27 C code the ripple cannot be nulled at the temperature ends, where each
       part's offset drifts.
     - application: the trimmed filter passes supply ripple
     - The stacks hang on lines copied from Mp on BPQ and Mn on IN, about 15% of each line
       from the other half, with only the drains switched. The stacks keep their shapes, so
       the temperature tracking that chose them holds. The gain is bound at 27 C and printed
       at -40 C and 85 C.
     - row trim_supply_gain (at most 0.5 V/V at mean plus 3 sigma, 40 samples at tt) and
       the printed trim_supply_gain_cold, _hot and _untrimmed; trim_offset_cold and
       trim_offset_hot still bound the drift. Figures in the datasheet's Supply rejection
       section (fresh-clone run); attempts 6 to 11 in runs/trim_attempts.md.
   * - F2
     - The excursion rows measure from the output's level when EN changes, so for a real part
       they hold the step to its settled offset, and a trimmed part could miss 20 mV with no
       glitch at all.
     - the quiet wake-up figure cannot hold for a population
     - The excursion rows stay, and the glitch alone is measured: the largest distance of the
       output outside the band between its power-down level and its own settled level. The
       settled offset is bounded by the trim rows.
     - rows filter_wake_glitch at every corner and filter_wake_glitch_trimmed over 10 trimmed
       samples, at most 10 mV. 3.31 mV to 5.55 mV over the corners and 3.49 mV to 4.39 mV
       over the samples in the gate runs; the fresh-clone run's figures are in the datasheet.
       ``make filter_mc`` on b91e90c (runs/filter_mc.md): 2.99 mV to 3.80 mV over 10 trimmed
       samples at ss_hot, 3.02 mV to 5.24 mV over 8 of 10 at ss_cold, where 2 lost their
       power-down operating point (open, in doc/design_notes.md).
   * - F3
     - The trim benches started ngspice with -n, which skips the sign-off's initialisation and
       its ngbehavior=hsa, so they drew other mismatch than the zs and psrr rows with the same
       seeds.
     - the trim rows did not measure the parts they name
     - Every command bench starts ngspice without -n. The trim and trim_wake benches sit in
       benches/ with every other bench.
     - tests/test_trim_draw.py: one sample's untrimmed pin offset read by the zs bench and by
       the trim bench agree within 0.5 nA (both read -297.54 nA and +113.05 nA for the two
       samples it runs); the trim rows re-run in the fresh-clone run.
   * - F4, G2
     - The plate keeper's level was 14 mV to 20 mV off IN's run level after a long power-down,
       because its stack's current spread 2.8 times over the corners (10.6 nA to 29.6 nA), and
       the 0.8 MOhm link left about a third of that on the plate when CONN closed. DRAIN,
       parked near a rail, gave its charge to the pin at CONN (4 mV nominal, 12 mV to 13 mV in
       two trimmed samples).
     - takes the wake-up's margin; the glitch bound fails at ss_hot
     - The level diode sits in a beta multiplier whose resistor is 64 long NMOS in triode
       (3.7 nA to 4.8 nA a branch, LEVEL within 2.1 mV of IN's run level over the corners in
       design runs of that circuit alone), and a switched divider parks DRAIN at half the
       supply from PRE release until CONN.
     - row plate_at_conn at every corner (within 2 mV): -1.00 mV to -0.07 mV in the gate runs.
       Rows of the glitch as for F2. Attempts in runs/wake_attempts.md.
   * - G1
     - At PD low C2 dragged IN to -0.41 V (tt) and the open plate gate conducted, moving the
       plate by 22 mV and the output by 15 mV; half of ten trimmed samples had a glitch of
       14 mV to 18 mV.
     - a 10 mV glitch bound fails on half the parts
     - A catcher NMOS with its gate on LEVEL stops IN at -0.19 V (tt), where the plate gate
       carries picoamperes. The plate still moves with the pin by 3 mV to 6 mV between PD low
       and PRE release, against the plan's under 1 mV: at PD low VCN jumps for a microsecond,
       and the floating pin and plate rise together by about 4 mV. That path was not traced,
       and the move is printed.
     - row plate_move at every corner (printed): -3.28 mV to +5.74 mV in the gate runs. Rows
       of the glitch as for F2.
   * - G4
     - The trim's gate load on BPQ and IN cost Q, sink gates switched per code stepped the
       output on a code change, and no row saw a trimmed input unit in the signal path.
     - costs Q margin; rows that never see a trimmed part
     - The stacks' gates stay on their own lines; only the lines' 7 um2 on BPQ and 2.2 um2 on
       IN load the unit, and the model counts them in a and CparIN. The array gate is three
       times wider than first drawn, because at ss_cold the end code's 0.86 uA took 275 mV
       across it and least Q fell to 6.9.
     - rows k_2k_trim_ends (19 to 23) and q_band_trim_ends (at least 10.5) at codes 000010 and
       111101 at every corner: k 20.12 to 21.05 and least Q 11.32 to 17.70 in the gate runs.
       Rows trim_step_rise and trim_step_fall (printed) for a code change across the major
       carry; q_band_hot at code 100000.
   * - G5
     - A sensitivity of every unit current to VDD was written as 12 %/V where it is about
       1.2% per millivolt.
     - wrong figure in the plan
     - No file of the project carries the wrong figure (searched with grep).
     - none needed.
   * - F note
     - Among the first review's lesser notes: the level stack drew 9 nA to 30 nA in every state, 29.6 nA of the 42.9 nA in
       power-down at ff_hot.
     - power budget
     - The beta multiplier of F4 draws about 4 nA a branch.
     - row i_pd_budget at every corner (at most 25 nA): 11.58 nA to 23.41 nA in the gate runs.
   * - W1
     - The documents gave t_wake with no starting state; the first wake-up after the supply
       ramp is slower.
     - documents only
     - Datasheet and README say the rows start from the power-down operating point.
     - no row.
