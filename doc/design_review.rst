Design review
=============

The plan was reviewed twice before and during the first cut of the circuit. The first round
found R1 to R9, the second S1 to S4. Each finding is kept below with the case that showed it,
its severity, what was done and the run that covers it. Figures are schematic and name the
bench and corner they come from. Rows marked open are on the pending list.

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
     - zs q_min_band at every corner, row q_band. zs prints gm_in_us and cpar_in_pf.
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
     - Taken up again as S4.
     - see S4.
   * - R8
     - Logic leakage at ff_hot, estimated from Liberty at 100 C, came to 38 to 58 nA against a
       30 nA share.
     - budget
     - Four flops and no port buffers. The fourth lets every stage sample data that changed on
       the other clock edge. The transistor-level sequencer draws about 6 nA at ff_hot.
     - pd prints i_seq_na from a separately metered sequencer.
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
       array (191 nA sigma over the 40 mismatch samples of zs at tt in the README's sign-off run) moves the pin by about 150 mV sigma,
       which leaves no room for a 0.4 V signal at 1.62 V on most parts.
     - limits the filter
     - Open. An offset null on the array is not built yet.
     - zs prints pin_offset_na, whose spread the mismatch run reports. Listed as pin_offset_null
       on the pending list.
