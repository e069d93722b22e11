# Quiet wake-up: attempts

The figures come from `signoff sim` of the filter_wake and pd benches, with the core extracted and the bias block, the switches and the sequencer from their netlists, one corner a run.
The glitch is the largest distance of the datasheet filter's output outside the band between its power-down level and its settled level.
The plate figures are the open plate of the base capacitor: its largest move from PD falling to PRE release, and its level against IN as CONN starts to rise.
Design steps were first tried on scratch copies of the filter_wake deck as the sign-off writes it, cut at 160 us with more nodes saved, and on small decks of the plate-level circuit alone at the four corners (not committed). The scratch runs before the start-up finding below lacked the sign-off's ngspice initialisation, and those after it used it.

## Starting point

Commit 129e319 with the measurement of commit 58215dd.

    signoff sim signoff/cmult.toml filter_wake --corner tt -j 1
    signoff sim signoff/cmult.toml filter_wake --corner ss_hot -j 1
    signoff sim signoff/cmult.toml pd --corner ff_hot -j 1

| Figure | tt | ss_hot |
|---|---|---|
| glitch | 7.99 mV | 18.63 mV |
| plate move, PD falling to PRE release | -22.08 mV | -3.58 mV |
| plate against IN at CONN | -2.33 mV | -6.06 mV |
| largest move after EN | 15.37 mV | 18.63 mV |

The power-down current was 42.9 nA at ff_hot, 13.3 nA of it the sequencer's.
The operating points in power-down put LEVEL at 19.0 nA and 3.5 mV under IN's run level at tt, 11.2 nA and 26.7 mV under at ss_hot, 10.5 nA and 18.4 mV under at ss_cold, and 29.2 nA and 11.4 mV over at ff_hot.

## IN below VSS at the bias edge

Attempt 1. The IN clamp's gate was set in power-down and discharged after PD fell by a copy of the VCN diode into 0.35 pF, to hold IN for about 3 us.
VCN overshoots to 1.0 V at the bias edge, so the copy discharged the gate within about 0.3 us.
IN still fell to -0.45 V, and for longer, and the plate fell by 67 mV at tt (scratch deck, 160 us).
This was dropped.

Attempt 2 (kept). A catcher NMOS (W 4, L 0.5) with its gate on LEVEL and its source on IN, fed from VDD through a switch on PD_N.
It conducts only while IN is below LEVEL by about a threshold, so it is off in the run state and draws nothing in power-down.
IN now stops at -0.19 V at tt and -0.11 V at ss_hot, where the plate gate carries picoamperes.
The plate no longer moves by itself. What remains of the plate move follows PIN through the base capacitor while the plate floats.

## Plate level in power-down

Attempt 1 (small decks only). The 32-device PMOS stack lengthened to 85 devices meets the current (4.0 to 11.0 nA over the corners) but keeps the 2.8 times spread, and LEVEL was 12 mV to 33 mV under IN's run level at tt, ss_hot and ss_cold.

Attempt 2 (kept). The level diode in a beta multiplier whose resistor is 64 NMOS of W 0.5 and L 20 in triode with their gates on VDD.
Sizes were found on the small decks at the four corners.

| Diode and ratio | Current a branch, over the corners | LEVEL against IN's run level |
|---|---|---|
| W 0.5, L 3.5, K 20 | 7.2 to 10.2 nA | +13.7 to +14.9 mV |
| W 0.5, L 3.5, K 4.5 | 3.8 to 5.1 nA | -11.5 to -4.3 mV |
| W 0.5, L 5.6, K 4.5 | 3.95 to 5.20 nA | -0.9 to +2.8 mV |
| W 0.5, L 6.5, K 4.5 | 4.0 to 5.3 nA | +6.1 to +10.4 mV |

With the sign-off's ngspice settings the pd bench found the loop's zero-current state at ff_hot (LEVEL at 8.7 mV), where a PMOS held off had been meant to start it.
Three stacked NMOS diodes from the mirror's gate to LEVEL now start it. They conduct only while LEVEL is near VSS.

## DRAIN at CONN

A divider of two 0.3 MOhm res_high_po between switches holds DRAIN at half the supply from PRE release until CONN, drawing about 3 uA in that period only.

## Results with the three changes
Catcher, beta-multiplier level with its diode start-up, and DRAIN park: commit 6792de7, whose comments alone changed after.

    signoff sim signoff/cmult.toml filter_wake --corner tt -j 1
    signoff sim signoff/cmult.toml filter_wake --corner ss_cold -j 1
    signoff sim signoff/cmult.toml filter_wake --corner ff_hot -j 1
    signoff sim signoff/cmult.toml filter_wake --corner ss_hot -j 1
    signoff sim signoff/cmult.toml pd --corner tt,ss_cold,ff_hot,ss_hot -j 2
    signoff sim signoff/cmult.toml wake --corner tt,ss_cold,ff_hot,ss_hot -j 2
    signoff sim signoff/cmult.toml wake_live --corner tt,ss_cold,ff_hot,ss_hot -j 2
    signoff sim signoff/cmult.toml zs --corner tt,ss_cold,ff_hot,ss_hot -j 2
    signoff sim signoff/cmult.toml trim_wake --corner tt --samples 10 -j 1

| Figure | tt | ss_cold | ff_hot | ss_hot | Limit |
|---|---|---|---|---|---|
| glitch (filter_wake_glitch) | 4.26 mV | 3.05 mV | 5.55 mV | 3.43 mV | at most 10 mV |
| plate against IN at CONN (plate_at_conn) | -0.70 mV | -0.14 mV | -1.01 mV | -0.03 mV | within 2 mV |
| plate move, PD falling to PRE release (plate_move) | 4.43 mV | -3.27 mV | 5.74 mV | 3.57 mV | printed |
| largest move after EN (filter_wake_excursion) | 7.44 mV | 7.89 mV | 7.94 mV | 5.63 mV | at most 20 mV |
| largest move after EN falls (filter_off_excursion) | 7.24 mV | 7.64 mV | 7.50 mV | 5.55 mV | at most 20 mV |
| settling within 1 mV (filter_settle) | 758 us | 1041 us | 543 us | 633 us | at most 2500 us |
| power-down current (i_pd, i_pd_budget) | 14.77 nA | 13.25 nA | 24.17 nA | 12.12 nA | at most 25 nA |
| t_wake | 36.5 us | 39.1 us | 34.8 us | 37.6 us | at most 150 us |
| IN error at PRE release (pre_release_error) | 0.051 mV | 0.273 mV | 0.049 mV | 0.065 mV | at most 0.5 mV |
| live_wake | 0.089% | 0.488% | 0.027% | 0.035% | at most 5% |
| pin_offset_abs | 10.07 nA | 7.98 nA | 12.53 nA | 7.74 nA | at most 20 nA |

The zs rows k_2k, q_band, q_band_hot, qfg_offset, k_sigma and bench_iref stayed met, with least Q at ss_hot 11.35 and k_2k from 21.68 to 21.76.
The glitch that is left comes at PD falling, where the output rises by 3 to 6 mV above its power-down level while the plate floats with the pin, and then stays inside the band.
The wake-up is faster (t_wake was 93.9 us at ss_cold in the last whole run), because the halves run into the divider from PRE release instead of waiting for CONN.

Trimmed samples at tt (trim_wake, 10 samples): glitch 3.22 mV to 4.56 mV (filter_wake_glitch_trimmed met), plate against IN at CONN -2.55 mV to +0.39 mV.
Of the same ten samples, sample 8 settles in 3269 us against the filter_settle_trimmed row's 2500 us (end of record still 0.67 mV from its run-state level).
The circuit before this work misses it on the same sample, by its own figures:

    signoff sim signoff/cmult.toml trim_wake --corner tt --samples 8 -j 2

with spice/cmult_switch.spice of commit 58215dd gave glitches of 4.3 mV to 18.8 mV (6 of 8 samples over 10 mV), plates 1.6 mV to 3.9 mV under IN at CONN, plate moves of -9.9 mV to -27.5 mV, and sample 8 settled in 3197 us.
Sample 8 (untrimmed offset -358 nA, code 43) ends on a slow tail of the gate error frozen at PRE release, which the wake-up glitch does not set.

## Plate level at a loop ratio of 4

To widen the power-down margin at ff_hot the loop's ratio fell from 4.5 to 4 and its diode lengthened from L 5.6 to L 6 (commit c3917a7).
On the small decks each branch draws 3.68 nA to 4.83 nA over the corners, and LEVEL sits -1.6 mV to +2.1 mV from IN's run level.
A ratio of 4.5 with 72 resistor devices and L 6.2 gave about the same levels with 9% less current, at the cost of eight more devices.

    signoff sim signoff/cmult.toml pd --corner tt,ss_cold,ff_hot,ss_hot -j 2
    signoff sim signoff/cmult.toml filter_wake --corner tt,ss_cold,ff_hot,ss_hot -j 3

| Figure | tt | ss_cold | ff_hot | ss_hot | Limit |
|---|---|---|---|---|---|
| glitch (filter_wake_glitch) | 4.26 mV | 3.05 mV | 5.55 mV | 3.43 mV | at most 10 mV |
| plate against IN at CONN (plate_at_conn) | -0.87 mV | -0.31 mV | -1.16 mV | -0.19 mV | within 2 mV |
| plate move, PD falling to PRE release (plate_move) | 4.43 mV | -3.28 mV | 5.74 mV | 3.57 mV | printed |
| largest move after EN (filter_wake_excursion) | 7.44 mV | 7.89 mV | 7.94 mV | 5.63 mV | at most 20 mV |
| largest move after EN falls (filter_off_excursion) | 7.22 mV | 7.61 mV | 7.49 mV | 5.54 mV | at most 20 mV |
| settling within 1 mV (filter_settle) | 775 us | 1074 us | 553 us | 660 us | at most 2500 us |
| power-down current (i_pd, i_pd_budget) | 14.05 nA | 12.60 nA | 23.38 nA | 11.56 nA | at most 25 nA |

    signoff sim signoff/cmult.toml wake --corner tt,ss_cold,ff_hot,ss_hot -j 1
    signoff sim signoff/cmult.toml trim_wake --corner tt --samples 10 -j 2

t_wake is 34.8 us to 39.1 us and the IN error at PRE release 0.049 mV to 0.273 mV over the four corners.
Over the ten trimmed samples at tt the glitch is 3.22 mV to 4.56 mV (filter_wake_glitch_trimmed met) and the plate sits -2.76 mV to +0.23 mV from IN at CONN.
Sample 8 still settles in 3263 us against filter_settle_trimmed's 2500 us, as on the earlier switch above.

## What is left

The glitch that remains is the output's rise at PD falling.
VCN jumps to about 1.79 V for a microsecond there (tt), because the reference pulls IREFI down fast while BOOSTL parts it from VBP and the VCN source mirrors it.
CNQ follows through the PRE switch and C1 lifts IN by 0.3 V, and in the same microsecond the floating pin and plate rise by about 4 mV, most likely through the core's coupling to PIN. This was not traced further.

## Array gate at the end codes

The rows k_2k_trim_ends and q_band_trim_ends run the zs bench at codes 2 and 61 on a matched part, where the trim alone sets up to about 1.2 uA at the pin.
At ss_cold and code 2 the array gate (XSdrain_n W 4, XSdrain_p W 8, both L 0.5) carried 0.86 uA with 275 mV across it (DRAIN 1.094 V, PIN 0.819 V): at 1.62 V and -40 C both devices sit near weak inversion at VDD/2 with their body effect.
An array half then left saturation, Rp fell to 3.1 MOhm and least |Q| to 6.88 (row missed).
Each attempt below changed the gate alone, on commit bd10809, in a scratch worktree.

    signoff sim signoff/cmult.toml zs --at code=2,61 -j 2
    signoff sim signoff/cmult.toml filter_wake --corner tt,ff_hot -j 2
    signoff sim signoff/cmult.toml trim_wake --corner tt --samples 10 -j 3

| Attempt | Gate | ss_cold, code 2 | filter_wake, tt and ff_hot | trim_wake, 10 samples |
|---|---|---|---|---|
| A | both low-threshold (nfet_01v8_lvt W 4, pfet_01v8_lvt W 8) | 3 mV across, least Q 14.00; end codes met at every corner | glitch 11.1 mV at ff_hot (plate move 11.0 mV), missed | 4 of 10 samples failed: a false power-down operating point with the pin at -1.03 V |
| B | low-threshold NMOS, standard PMOS | end codes met | glitch 5.57 mV, but filter_settle 2600 us at ff_hot, missed | not run |
| C | standard NMOS, low-threshold PMOS | not run | glitch 11.09 mV at ff_hot, missed | not run |
| D (kept) | standard devices three times wider (W 12 and W 24) | least Q 13.79, k 20.40 | met, see below | met, see below |

The low-threshold devices leak more when open and swing their gates over a larger part of their channel charge, which moved the open plate at ff_hot.
Attempt D on main, in the commit that follows bd10809, with its checks:

    signoff sim signoff/cmult.toml zs --at code=2,61 -j 2
    signoff sim signoff/cmult.toml filter_wake -j 2
    signoff sim signoff/cmult.toml pd --corner tt,ss_cold,ff_hot,ss_hot --samples 0 -j 2
    signoff sim signoff/cmult.toml trim_wake --corner tt --samples 10 -j 3

| Figure | tt | ss_cold | ff_hot | ss_hot | Limit |
|---|---|---|---|---|---|
| k_2k at code 2 and 61 (k_2k_trim_ends) | 20.20, 20.95 | 20.40, 20.78 | 20.12, 21.05 | 20.57, 20.77 | 19 to 23 |
| least Q at code 2 and 61 (q_band_trim_ends) | 13.57, 16.49 | 13.79, 17.70 | 13.89, 16.43 | 11.32, 13.53 | at least 10.5 |
| glitch (filter_wake_glitch) | 4.28 mV | 3.31 mV | 5.55 mV | 3.43 mV | at most 10 mV |
| plate against IN at CONN (plate_at_conn) | -0.72 mV | -0.24 mV | -1.00 mV | -0.07 mV | within 2 mV |
| plate move (plate_move) | 4.44 mV | -3.28 mV | 5.74 mV | 3.58 mV | printed |
| largest move after EN (filter_wake_excursion) | 7.44 mV | 7.89 mV | 6.90 mV | 5.61 mV | at most 20 mV |
| largest move after EN falls (filter_off_excursion) | 7.22 mV | 7.61 mV | 6.75 mV | 5.53 mV | at most 20 mV |
| settling within 1 mV (filter_settle) | 774 us | 1075 us | 551 us | 661 us | at most 2500 us |
| power-down current (i_pd_budget) | 14.05 nA | 12.60 nA | 23.41 nA | 11.58 nA | at most 25 nA |

Over the ten trimmed samples at tt (codes 25 to 38) the glitch is 3.49 mV to 4.39 mV (filter_wake_glitch_trimmed met), settling 91 us to 903 us (filter_settle_trimmed met) and the plate sits -1.83 mV to +1.12 mV from IN at CONN.
The same zs run read q_wide, a goal at tt, as 9.90 at code 2 against 10, and 11.81 at code 61.
