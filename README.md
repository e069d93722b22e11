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
The table below is from the last whole run. Its transistor rows ran the core (input unit, QFG network, output array and base capacitor) as extracted from its layout, with the bias block and the switch network still schematic and the sequencer as the routed netlist of the OpenROAD flow on the kit's transistor-level cells. The last column names what each row simulated. pin_offset_sigma, the untrimmed offset, is unmet after three recorded attempts (runs/input_unit_attempts.md) and stands in signoff/pending with its figure; the trimmed offset meets its rows (trim_offset and the rows after it). The supply rows are reported and bound nothing.
The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the same table with the model, the noise estimate, the trim, the pin offset, the 500 Hz filter and its supply rejection.

<!-- results: written by tools/results_table.py from the sign-off table.md -->

From `signoff run signoff/cmult.toml` (verdict SIGNOFF OPEN) in `.ci/run` on a fresh clone, 2026-12-23, on the circuit of commit c9b478c: cmult_core extracted from its layout (capacitance only), cmult_bias and cmult_switch schematic, the sequencer as the OpenROAD flow's routed netlist, at tt, ss_cold, ff_hot and ss_hot, 40 mismatch samples for k_sigma and pin_offset_sigma and 10 for t_wake_mismatch.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| k at 2 kHz, 1/(w\|Zs\|) over the base capacitor, untrimmed | at least 19, at most 23 | 21.249 |  | ff_hot | 21.191 | 21.249 | met on the schematic | extracted core, schematic bias and switch |
| least \|Q\| from 1 kHz to 5 kHz | at least 10 | 11.258 |  | ss_hot | 11.258 | 14.155 | met on the schematic | extracted core, schematic bias and switch |
| least \|Q\| from 500 Hz to 7 kHz | at least 10 | 9.7533 |  | tt | 9.7533 | 9.7533 | missed on the schematic (stretch) | extracted core, schematic bias and switch |
| mismatch sigma of k at 2 kHz, relative | at most 0.04 | 0.018713 |  | tt, sigma/mean of 40 samples | 0.018713 | 0.018713 | met on the schematic | extracted core, schematic bias and switch |
| stability: peaking of the pin voltage driven through 10 kOhm, 1 Hz to 100 MHz | at most 1 | 0 | dB | tt | 0 | 0 | met on the schematic | extracted core, schematic bias and switch |
| source-current THD, 0.4 V peak 5 kHz sine at the pin through 10 kOhm | at most 3 | 0.90168 | % | ss_cold | 0.4058 | 0.90168 | met on the schematic | extracted core, schematic bias and switch |
| k under the same sine against its small-signal value at 5 kHz | at most 10 | 0.077128 | % | ss_cold | 0.039638 | 0.077128 | met on the schematic | extracted core, schematic bias and switch |
| quiescent power, enabled | at most 18 | 10.216 | uW | tt | 10.216 | 10.216 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |
| supply current in power-down, averaged over whole clock periods | at most 100 | 12.431 | nA | ff_hot | 3.5352 | 12.431 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |
| enable to output-stage quiescent current within 5% of its settled value | at most 150 | 42.03 | us | ss_cold | 35.96 | 42.03 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |
| k from the transient of the whole circuit after the sequencer woke it | at least 19, at most 23 | 21.221 |  | tt | 21.221 | 21.221 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |
| k from the transient of the whole circuit after the sequencer woke it | at least 19, at most 23 | 21.25 |  | ff_hot | 21.192 | 21.25 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |
| Zs model against the transistors, \|Zs\| at 2 kHz | at most 5 | 1.1692 | % | ff_hot | 0.95343 | 1.1692 | met on the schematic | model from schematic blocks, against the extracted core |
| self-checking sequencer bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| sequencer routed with no DRC violation | at most 0 | 0 |  | tt | 0 | 0 | met | routed sequencer in OpenROAD |
| worst setup slack, slow and fast corners, 5% derate | at least 0 | 15257 | ns | tt | 15257 | 15257 | met | routed sequencer in OpenROAD |
| worst hold slack, slow and fast corners, 5% derate | at least 0 | 15258 | ns | tt | 15258 | 15258 | met | routed sequencer in OpenROAD |
| noise power of each QFG node at 0.1 Hz against 4kT Re(Z) of that node, so that the noise estimate counts the pseudo-resistors | at least 0.5 | 0.70799 |  | ss_cold | 0.70799 | 0.76091 | met on the schematic | extracted core, schematic bias and switch |
| datasheet filter: enable to the filter output staying within 1 mV of its settled value | at most 2500 | 2313.8 | us | ss_cold | 1076.2 | 2313.8 | met on the schematic | extracted core, schematic bias and switch, routed sequencer, res_xhigh_po |
| largest node voltage of the datasheet filter's res_xhigh_po string at its operating point | at most 2 | 0.99 | V | ff_hot | 0.81 | 0.99 | met on the schematic | extracted core, schematic bias and switch, res_xhigh_po |
| largest DC error of BPQ, CPQ, CNQ against their bias lines | at most 1 | 0.028302 | mV | ss_hot | 0.017894 | 0.028302 | met on the schematic | extracted core, schematic bias and switch |
| IN against its run-state DC point when PRE is released | at most 0.5 | 0.3243 | mV | ss_cold | 0.092216 | 0.3243 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |
| array current error 200 us after a 0.4 V, 1 kHz sine at the pin through wake-up, its current peak at PRE release | at most 5 | 0.39348 | % | ss_hot | 0.092786 | 0.39348 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |
| array currents back within 5% after a 50 mV supply step in the run state | at most 50 | 28.613 | ms | ss_hot | 7.9408 | 28.613 | met on the schematic | extracted core, schematic bias and switch |
| mismatch sigma of the DC current at the pin, driven at VDD/2 through 10 kOhm | at most 70 | 142.23 | nA | tt, sigma of 40 samples | 142.23 | 142.23 | missed on the schematic | extracted core, schematic bias and switch |
| systematic DC current at the pin, driven at VDD/2 through 10 kOhm, absolute | at most 20 | 12.848 | nA | ff_hot | 7.9944 | 12.848 | met on the schematic | extracted core, schematic bias and switch |
| bench reference against 200 nA, sunk at the IREF pin's own voltage | at least -0.5, at most 0.5 | 0.13368 | % | ff_hot | -0.00094158 | 0.13368 | met on the schematic | extracted core, schematic bias and switch |
| least \|Q\| from 1 kHz to 5 kHz with margin for the extracted core | at least 10.5 | 11.258 |  | ss_hot | 11.258 | 11.258 | met on the schematic | extracted core, schematic bias and switch |
| enable to output-stage quiescent current within 5% of the same instance's settled value, each mismatch sample | at most 150 | 77.99 | us | tt sample 4 | 38.9 | 77.99 | met on the schematic | extracted core, schematic bias and switch, routed sequencer |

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
TRIM[5:0] cancels it with a current into IN, which Mn then carries, so the array returns 20 times the trim current to the pin and gmIN and Q are left alone.
The code is offset binary and is set by the integrator from fuses or registers after measuring the part at room temperature. It may change while the macro is enabled.

| Code | Current into IN | At the pin, tt, 27 C |
|---|---|---|
| 000000 | -32 LSB | -1131 nA |
| 011111 | -1 LSB | -35 nA |
| 100000 | none, nothing is connected to IN | 0 |
| 100001 | +1 LSB | +36 nA |
| 111111 | +31 LSB | +1106 nA |

A positive code step raises the DC current into the pin, driven at VDD/2, by one LSB (35.4 nA sinking, 35.7 nA sourcing, at tt and 27 C).
Sourcing bits are stacks of PMOS on VBP and sinking bits stacks of NMOS on vn_ref, so the trim scales with the unit current and is off in power-down.
Their current rises about 13% to 20% at -40 C and falls 7% to 10% at 85 C against the unit's, as the untrimmed offset does, so a code found at 27 C holds over the temperature range.
The trim bench (`signoff sim signoff/cmult.toml trim --corner tt`) finds each sample's code by bisection at 27 C and holds it at -40 C and 85 C in the same run. The tries behind the unit shapes are in runs/trim_attempts.md.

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
| benches/ | ngspice decks, one a bench, with the bench reference and clock in parts.spice |
| cmult/measure.py | the figures of every bench, run as each bench's post script |
| model/ | the Zs(s) model, whose parameters come from block runs, run as the model bench |
| tests/ | tests of the measurement code, the model and the tools, on ideal networks simulated in ngspice and small cases in tests/cases, and the planted faults in tests/faults |
| tools/ | gm/ID tables, the sequencer netlist converter, the seq_flow bench, plots, the gmin run, the long runs and the README table |
| layout/ | layout/core.py, which draws cmult_core with gdstk |
| signoff/ | the sign-off configurations (cmult.toml for the whole circuit, core.toml for the drawn core), the locked limits and the pending list |
| runs/ | the records of the long runs, each with the command and commit that made it |
| doc/ | the datasheet, design notes, the review table and plots |
