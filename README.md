# edelweiss-cmult

Edelweiss-cmult is a grounded capacitor of about 430 pF for SKY130, built from a 20 pF cap_mim_m3_1 base capacitor and a class-AB current mirror of gain 20 (k = 21), with 10 pF of MIM from the pin to ground that keeps the pin quiet while the macro wakes.
It is the filter capacitor of sub-kilohertz sensor filters, where a 430 pF MIM capacitor would cost too much area.
It runs from one 1.8 V supply (1.62 V to 1.98 V) at -40 C to 85 C on about 10 uW, with a power-down pin, a sequenced wake-up that leaves the filter's output quiet, and a six-bit offset trim.
The pin sits at half the supply, set by the circuit that drives it.

```
make        # every view (core GDS, routed sequencer, gm/ID tables), then k, |Q| and the pin offset at tt
make test   # the whole sign-off that CI runs
```

The mirror follows "±0.25-V Class-AB CMOS Capacitance Multiplier and Precision Rectifiers" (Section II-A).
Coupling capacitors and gate-biased pseudo-resistors form quasi-floating gates that carry the swing of the input node IN onto the PMOS and cascode gates, so each half of the mirror can deliver more than its quiescent current.

```
               VDD                                          VDDO
                |                                             |
VBP --Rq-- BPQ -+ Mp  (C2 from IN)          20 units   BPQ ---+ Mp
VCP --Rq-- CPQ -+ Mcp (C3 from IN)                     CPQ ---+ Mcp
                |                                             |
       CBASE   IN <-- trim DAC                              DRAIN
PIN ---||--- PLATE                                            |
 |              | (plate gate, CONN)            (array gate, CONN)
 = 10 pF        IN                                           PIN
                |                                             |
VCN --Rq-- CNQ -+ Mcn (C1 from IN)                     CNQ ---+ Mcn
            IN -+ Mn                                    IN ---+ Mn
                |                                             |
               VSS                                          VSSO

IREF -> series switch -> cmult_bias (VBP, VCP, VCN, IRQ, IN replica and BOOST branches, TRIM DAC)
EN, RST_N, CLK -> cmult_seq (PD, PRE, BOOST, CONN) -> cmult_bias, cmult_switch (clamps, PRE switches, gates)
```

PIN carries the CBASE current plus 20 times that current from the array, so Zs = (1/21)(1/(sC) + 1/gmIN) in parallel with Rp and the 10 pF.
The array's drains and CBASE's IN-side plate reach PIN and IN through gates that close once the macro has settled after a wake-up and open first at power-down, so neither the array's unequal currents nor IN's rise from its power-down clamp reach the filter.

## Results

Every row of the specification is judged by `signoff`, at the corners of the locked limits, and the project's own rows follow.
The table below is from the last whole run. Its transistor rows ran the core (input unit, QFG network, output array and base capacitor) as extracted from its layout, with the bias block and the switch network still schematic and the sequencer as the routed netlist of the OpenROAD flow on the kit's transistor-level cells. The last column names what each row simulated. pin_offset_sigma, the untrimmed offset, is unmet after three recorded attempts (runs/input_unit_attempts.md) and stands in signoff/pending with its figure; the trimmed offset meets its rows (trim_offset and the rows after it). The supply rows of untrimmed parts are reported and bound nothing; trim_supply_gain bounds the supply ripple that a trimmed part passes to the datasheet filter.
The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the same table with the model, the noise estimate, the trim, the pin offset, the 500 Hz filter and its supply rejection.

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

The pin impedance at the four corners on the extracted core, from the zs runs of the same sign-off run (`make plots` after it):

![k and Q against frequency](doc/plots/zs.png)

The gm/ID tables that the sizing comments quote are generated by tools/gmid.py:

![gm/ID of nfet_01v8 and pfet_01v8](doc/plots/gmid.png)

## Ports of cmult_top

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, ground |
| VDDO, VSSO | supply | the output array's rails, tied to VDD and VSS by the integrator |
| PIN | analog | the capacitor terminal, held at VDD/2 by the driving circuit |
| IREF | analog | 200 nA sunk by the chip's reference, opened in power-down |
| EN | digital input | enable, asynchronous |
| RST_N | digital input | sequencer reset, active low |
| CLK | digital input | 32.768 kHz, duty 40% to 60%, running whenever EN is high |
| TRIM5 to TRIM0 | digital input | offset trim code, MSB first, static, 100000 for no trim |

## Offset trim

The pin's DC offset comes mostly from the input unit's own mismatch, returned 20 times by the array.
TRIM[5:0] cancels it with a current into IN, which Mn then carries, so the array returns 20 times the trim current to the pin.
The code is offset binary and is set by the integrator from fuses or registers after measuring the part at room temperature. It may change while the macro is enabled.
Code 100000 adds nothing; one LSB is 36.0 nA sourcing and 37.5 nA sinking at the pin at tt and 27 C, over a range of +1156 nA to -1009 nA (runs/trim_attempts.md, attempt 10).

Each sourcing bit is a stack of PMOS on a line copied from the input unit's Mp on BPQ, and each sinking bit a stack of NMOS on a line copied from Mn on IN, with about 15% of each line from the other half so that the trim adds little conductance at IN. Only the drains are switched.
The trim current therefore rides on the unit's own current: under supply ripple a code that nulls the DC offset also nulls most of its ripple term (row trim_supply_gain), and over temperature each step grows 12% to 13% at -40 C and falls 6% to 7% at 85 C, as the untrimmed offset does, so a code found at 27 C holds.
The trim bench (`signoff sim signoff/cmult.toml trim --corner tt`) finds each sample's code by bisection at 27 C, holds it at -40 C and 85 C, and gives the supply gain at 100 Hz through the datasheet filter at each. The tries behind the unit shapes and the lines are in runs/trim_attempts.md.

## Wake-up

| Time after EN rises | Event |
|---|---|
| 0 to 30.5 us | first rising CLK edge: PD low, BOOST and BOOSTL high, PRE still high |
| + 15.3 us | falling edge: BOOSTL low, VBP back on the reference alone |
| + 30.5 us | next rising edge: PRE low, exactly one period after the bias was enabled |
| + 45.8 us | the falling edge after that: BOOST low |
| + 61.0 us | the rising edge after that: CONN high, the array gate and the plate gate close |

EN low or RST_N low returns to power-down at once. CONN falls in the same step, ahead of PD, so the gates open before IN is clamped.
BOOSTL drives VBP from 15 units at the unit's current density, and BOOST drives IN from a 30-unit replica of the input branch.
BOOSTL ends first so that the gates are released at the line's own level.
BOOST outlasts PRE so that a signal already at PIN cannot move IN much while the gates are released.
While the gates are open, CBASE's open plate is held at IN's run level, by a diode at Mn's current density in power-down and by a 0.8 MOhm link to IN from PRE release until the gates close, so closing the plate gate moves nothing at the pin.
The diode sits in a beta multiplier whose resistor is a stack of long NMOS in triode, because no reference runs in power-down: about 4 nA a branch over the corners, with the diode's level within about 2 mV of IN's run level.
At the bias edge a catcher with its gate on that level stops IN at about -0.2 V, where the open plate gate carries only picoamperes, and from PRE release until CONN a switched divider parks the array's drains at half the supply, where the driver holds the pin.
The datasheet filter's output then moves at most 10 mV outside the band between its power-down level and its own settled level, at every corner and in trimmed mismatch samples (rows filter_wake_glitch and filter_wake_glitch_trimmed), and power-down draws at most 25 nA (row i_pd_budget). The tries behind these are in runs/wake_attempts.md.
The results table's rows of enable to output-stage quiescent current within 5% (t_wake and t_wake_mismatch) start from the power-down operating point; the first wake-up after the supply ramp is slower, as the datasheet says under Wake-up and power-down.

The RTL is checked in Icarus against an event model of this table (benches/cmult_seq_tb.sv, run by `signoff sim signoff/cmult.toml seq_rtl`), with EN rising at swept clock phases, EN glitches, EN falling and RST_N asserted at every step of the sequence, clock duties of 40%, 50% and 60%, and a reset test that counts unknown outputs.
Inputs are never changed in the same picosecond as a clock edge, where an RTL simulation shows only its own event order.
A clock that stops during the wake-up holds every output where it is, so BOOST stays on after PRE is released until the clock runs again or EN falls, which is why CLK must run whenever EN is high.

## Layout

The core (input unit, QFG network, output array and base capacitor) is drawn by layout/core.py with gdstk and judged by signoff/core.toml: zero DRC errors in both the KLayout and Magic decks, an LVS match, and a core area of 21525 um2, with the array's drains (DRAIN) and CBASE's IN-side plate (PLATE) as ports for the gates. The bias block (with the trim) and the switch network (with the gates and the hold capacitor) are not drawn yet. A row of kind analog fails while a listed cell has no layout, so the core's row core_k_2k stands in the pending list until they are, and its schematic item, which simulates the extracted core with those two blocks from their schematics, is met.
The mirror units stand in common-centroid columns with the input unit in the centre and dummies at the row ends, and the 34 MIM units lie above them with every top plate on IN.

![layout of cmult_core](doc/plots/core_layout.png)

The sequencer is placed and routed by the kit's stock OpenROAD flow (flow/run.sh, `make flow`) on sky130hd, in a 45 um by 45 um block.
The flow repairs and times two corners, ss at 100 C and 1.60 V and ff at -40 C and 1.95 V, under the 5% derate of flow/cmult_seq.sdc.
The seq_flow bench reads the final block back into OpenROAD with both Liberty corners, the SDC and the flow's extracted parasitics, and runs the router's DRC check on it.
In the flow run and seq_flow bench of the commit that introduced them (`signoff sim signoff/cmult.toml seq_flow`), the block had no DRC violation, and its worst setup and hold slack, both at the fast corner, were 15257.45 ns and 15257.93 ns.
The slack is about half a clock period because every path between flops runs from one clock edge to the other.
EN and RST_N are not timed, because they reach the flops only through the asynchronous clear.

Every bench of cmult_top simulates the flow's final netlist (6_final.v) on the kit's transistor-level cells, through tools/seq_netlist.py, without the routing's parasitics.
The final netlist holds 26 cells where the synthesis-only netlist of commit 3d28196 held 13. The flow added a delay buffer (clkdlybuf4s15_1) on each of the two control inputs and the eight outputs, and a clock tree of three clkbuf_4 with one clkbuf_1 as a balancing load. Its tap and fill cells carry no logic and are left out of the netlist.
We ran pd, power, wake and function with `signoff sim` at one corner each, on this netlist and on the synthesis-only one:

| Bench, corner | Synthesis only | Flow | Unit |
|---|---|---|---|
| pd i_vdd_na, tt | 2.2568 | 4.5355 | nA |
| pd i_vdd_na, ff_hot | 6.4529 | 12.431 | nA |
| power p_uw, tt | 10.212 | 10.216 | uW |
| wake t_wake_us, tt | 38.64 | 38.63 | us |
| wake in_error_mv, tt | 0.0681 | 0.0926 | mV |
| function k_tran, tt | 21.221 | 21.221 | |

![layout of cmult_seq](doc/plots/seq_layout.png)

## Changes from the plan

- Every mirror unit runs at 250 nA and the array at 5 uA, from the 200 nA reference through a 5:4 mirror. In a schematic run of the core alone at 200 nA, with ideal bias-line stand-ins, the least |Q| at ss_hot was 9.6, because the kit's pfet_01v8 reaches only about 19 /V of gm/ID. Quiescent power is 10.2 uW at tt against 18 uW (p_quiescent in the results table).
- The pseudo-resistors are NMOS devices in isolated p-wells on their bias lines, gate-biased from replicas that carry copies of a 6 nA current from the bias block. At the operating point of the zs bench, in schematic runs made while designing before the core was drawn, the BPQ pseudo-resistor was 2.0 nS (ss_hot) to 4.8 nS (ff_hot) and the other two 0.9 to 2.1 nS, where a zero-VGS device ranged from 1e-20 S to 1e-13 S. The BPQ corner is then 29 Hz to 67 Hz, above the plan's 50 Hz at ff_hot, which the Q rows absorb.
- BOOST is split. The bias-line branches (BOOSTL) end at the first falling edge as planned, and the IN replica (BOOST) ends half a period after PRE is released, not before it.
- The sequencer has five flops that alternate between the two clock edges, so no stage samples data that changes on its own edge. The fifth closes the wake-up gates (CONN) at the rising edge after BOOST ends.
- The switch block holds 10 pF of MIM from PIN to VSS. While both gates are open the pin and CBASE's open plate float together on about 0.5 pF, and the femtocoulombs that the bias edge, PRE and the closing gates couple onto them moved the filter output by 45 mV to 70 mV at ss_hot. The capacitor sits in parallel with Ceq, so k is about 21.7 rather than 21.
- The offset trim is a current into IN, not a threshold trim on Mn. Over eight samples at three temperatures the untrimmed offset grew only 13% at -40 C and fell 6% at 85 C, less than gm/ID predicts, and stacks of short units whose current follows temperature about as much held the trimmed offset to 14.5 nA and 16.2 nA sigma there (runs/trim_attempts.md).
- The trim's stacks hang on lines copied from Mp and Mn rather than on VBP and vn_ref, which hold still under supply ripple, so that a trimmed part rejects ripple nearly as a matched one: at 100 Hz through the datasheet filter, 0.26 V/V at mean plus 3 sigma trimmed against 2.5 V/V untrimmed and 0.13 V/V for a matched part (trim and psrr benches on the extracted core, runs/trim_attempts.md attempt 11).
- The open plate's power-down level comes from a beta multiplier rather than a long PMOS stack, whose current spread 2.8 times over the corners, and the array gate's devices are three times wider than first drawn, because at ss_cold an end code's trim current through them took an array half out of saturation (runs/wake_attempts.md).

Each design failure met on the way, with its cause and fix, is in [doc/design_notes.md](doc/design_notes.md), and the review findings with the runs that cover them are in [doc/design_review.rst](doc/design_review.rst).

## Building and testing

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. Only the last line `SIGNOFF PASS` of `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, [signoff/pending](signoff/pending), and is not a sign-off.
- ngspice 45, Yosys with read_slang, and the SKY130 PDK under `$PDK_ROOT` (sky130A with sky130_fd_pr and sky130_fd_sc_hd).
- OpenROAD, KLayout and OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) with its sky130hd platform.
- Python 3 with its venv module. The Makefile installs the packages of requirements.txt into a virtual environment in build/venv and runs every Python step from it, because pip refuses to install into a system Python that is externally managed.

| Command | What it does |
|---|---|
| `make` | builds every view (the core's GDS, the sequencer's routed netlist, the gm/ID tables), then characterises the capacitor at tt with the zs bench, printing k, the least \|Q\| over the band and the pin offset, in a few minutes on a fresh clone |
| `make test` | the unit tests of the measurement code, then `signoff run` on every configuration in signoff/ (what `.ci/run` calls) |
| `make flow` | runs the sequencer through the OpenROAD flow into build/flow, in about a minute |
| `make seq` | writes build/cmult_seq.spice from the flow's final netlist |
| `make gmid` | the gm/ID tables in build/gmid |
| `make gmin` | the zs bench at tt and ss_cold at gmin 1e-15 and 1e-16 |
| `make layout` | draws the core with layout/core.py into build/layout/cmult_core.gds |
| `make plots` | regenerates doc/plots, the README's and the datasheet's curves, from the tables, the layout and the last sign-off run |
| `make crossings`, `make mc`, `make drift`, `make compliance`, `make filter_mc` | the long runs outside CI, which write their records in runs/ |
| `signoff sim signoff/cmult.toml BENCH --corner tt` | one bench at one corner while designing |

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: cmult_bias, cmult_input, cmult_qfg, cmult_output, cmult_cbase, cmult_switch, and the levels cmult_core, cmult, cmult_top |
| rtl/ | the sequencer in SystemVerilog |
| flow/ | the sequencer's flow configuration, SDC and run script, and the OpenROAD script of the seq_flow bench |
| benches/ | every bench: the ngspice decks, with the bench reference and clock in parts.spice, the sequencer's Icarus testbench, and the command benches (trim.py, trim_wake.py, seq_rtl.py, seq_flow.py) |
| cmult/measure.py | the figures of every bench, run as each bench's post script |
| model/ | the Zs(s) model, whose parameters come from block runs, run as the model bench |
| tests/ | tests of the measurement code, the model and the tools, on ideal networks simulated in ngspice and small cases in tests/cases, and the planted faults in tests/faults |
| tools/ | gm/ID tables, the sequencer netlist converter, plots, the gmin run, the long runs and the README table |
| layout/ | layout/core.py, which draws cmult_core with gdstk |
| signoff/ | the sign-off configurations (cmult.toml for the whole circuit, core.toml for the drawn core), the locked limits and the pending list |
| runs/ | the records of the long runs, each with the command and commit that made it |
| doc/ | the datasheet, design notes, the review table and plots |
