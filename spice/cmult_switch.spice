.subckt cmult_switch VDD VSS IREF IREFI IN BPQ CPQ CNQ VBP VCP VCN PD PD_N PRE PRE_N CONN CONN_N
+ PIN DRAIN PLATE

* IN CLAMP
XMclamp IN PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 0.1 fF on IN; long for low leakage when enabled

* IREF SERIES SWITCH
* IREFI sits 0.5 to 1 V below VDD, which leaves neither polarity on at every corner, so a
* transmission gate is used. Each device has its well on the side that stays higher in
* power-down (n-well on IREFI, isolated p-well on IREF), so no junction is forward biased
* when the reference pulls IREF to VSS.
XMiref_p IREF PD IREFI IREFI sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ carries it at ff_hot, IREFI near VDD-0.5
XMiref_n IREFI PD_N IREF IREF sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ carries it at ss_cold, IREFI near 0.7 V

* PRECHARGE SWITCHES
* The lines sit at VDD in power-down and near mid-supply when biased, so BPQ and CPQ need
* both polarities. Every well is on its own line, so no junction on a quasi-floating gate
* carries DC current. Minimum gates keep charge injection on BPQ in the microvolts.
XMpre_bp BPQ PRE_N VBP VBP sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ on in power-down
XMpre_bn BPQ PRE VBP VBP sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ on at bias, isolated p-well
XMpre_cp CPQ PRE_N VCP VCP sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ on in power-down
XMpre_cn CPQ PRE VCP VCP sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ on at bias, isolated p-well
XMpre_n CNQ PRE VCN VCN sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ VCN at most 0.65 V, isolated p-well

* ARRAY GATE
* A transmission gate, because PIN spans VDD/2 plus or minus 0.45 V. While the gate is open during
* the wake-up the array's halves run into each other and park the drains near a rail. The park
* device holds them at VSS in power-down only, because one gated by CONN_N drew current from PIN
* through the closing transmission gate.
XSdrain_n DRAIN CONN PIN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ about 2 kOhm at ss_cold with PIN at VDD/2; L 0.5 for its leakage when open
XSdrain_p DRAIN CONN_N PIN VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ takes PIN above VDD/2
XPdrain DRAIN PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long for low leakage from PIN when enabled

* BASE CAPACITOR GATE
XSplate PLATE CONN IN VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ under 1 kOhm at ss_hot, so Q loses under 1%
XDplate PLATE CONN_N PLATE VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ half of XSplate, takes back its channel charge on the plate side

* OPEN PLATE LEVEL
* While the gate is open the plate must stay at IN's run level, so that closing it moves nothing
* at the pin. In power-down a diode at Mn's current density holds it, fed by a long PMOS stack
* that needs no reference. From the bias edge until the gate closes, a weak keeper to IN itself
* takes out the diode's error (up to about 25 mV) slowly enough that the pin stays quiet.
* It waits for PRE to be released. Switched on at the bias edge, it passed IN's first swings to
* the plate and the pin, and switched on when BOOSTL ends, its current moved IN by 0.2 mV at PRE
* release (ss_cold).
* The keeper is a poly resistor between small switches: a MOS chain of the same resistance
* carries 0.85 pF of channel, whose charge moved the pin by 60 mV at the bias edge and at
* power-down. Between the gate closing and power-down the resistor floats, and its 0.1 pF
* then moves the plate by under 3 mV however far it has drifted.
XMlevel1 level_1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ 32 x L 20 sets 9 to 30 nA over the corners from (VDD - |VTp|)^2; W 0.5, as the kit's ss model fails at 0.42
XMlevel2 level_2 VSS level_1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel3 level_3 VSS level_2 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel4 level_4 VSS level_3 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel5 level_5 VSS level_4 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel6 level_6 VSS level_5 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel7 level_7 VSS level_6 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel8 level_8 VSS level_7 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel9 level_9 VSS level_8 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel10 level_10 VSS level_9 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel11 level_11 VSS level_10 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel12 level_12 VSS level_11 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel13 level_13 VSS level_12 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel14 level_14 VSS level_13 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel15 level_15 VSS level_14 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel16 level_16 VSS level_15 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel17 level_17 VSS level_16 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel18 level_18 VSS level_17 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel19 level_19 VSS level_18 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel20 level_20 VSS level_19 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel21 level_21 VSS level_20 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel22 level_22 VSS level_21 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel23 level_23 VSS level_22 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel24 level_24 VSS level_23 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel25 level_25 VSS level_24 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel26 level_26 VSS level_25 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel27 level_27 VSS level_26 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel28 level_28 VSS level_27 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel29 level_29 VSS level_28 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel30 level_30 VSS level_29 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel31 level_31 VSS level_30 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel32 LEVEL VSS level_31 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel_diode LEVEL LEVEL VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=2 ad=0.348 as=0.348 pd=2.78 ps=2.78   $ W/L 0.6 at about 15 nA, the density of Mn at 250 nA
XKplate PLATE PD LEVEL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ on in power-down only
XSsoft_plate PLATE CONN_N soft_plate VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ on until the gate closes
XRsoft soft_plate soft_in VSS sky130_fd_pr__res_high_po w=0.35 l=800   $ 0.8 MOhm, tau about 30 us with the filter's resistor
XSsoft_bias soft_in PRE_N soft_mid VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ from PRE release
XSsoft_in soft_mid CONN_N IN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ until the gate closes

* PIN HOLD
* While the gates are open, the plate and the pin float together on about 0.5 pF, and the few tens
* of femtocoulombs that the bias edge, PRE and the closing gates couple onto them moved the filter
* output by up to 70 mV at ss_hot. Half the base capacitor from PIN to VSS holds them down to a few
* millivolts. It adds 0.5 to k, since it sits in parallel with Ceq.
XChold1 PIN VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XChold2 PIN VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XChold3 PIN VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XChold4 PIN VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XChold5 PIN VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XChold6 PIN VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XChold7 PIN VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XChold8 PIN VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XChold9 PIN VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XChold10 PIN VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* WIRE LOADS
Cw_iref IREF VSS 20f   $ pin routing estimate
Cw_drain DRAIN VSS 20f   $ core to switch
Cw_plate PLATE VSS 20f

.ends cmult_switch
