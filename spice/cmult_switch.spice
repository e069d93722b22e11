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
* A transmission gate, because PIN spans VDD/2 plus or minus 0.45 V. While open, the drains are
* parked at VSS, so the PMOS half runs into the park and the NMOS half stays off.
XSdrain_n DRAIN CONN PIN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ about 2 kOhm at ss_cold with PIN at VDD/2; L 0.5 for its leakage when open
XSdrain_p DRAIN CONN_N PIN VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ takes PIN above VDD/2
XPdrain DRAIN CONN_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ sinks the PMOS half's 5 uA within 0.1 V

* BASE CAPACITOR GATE
XSplate PLATE CONN IN VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ under 1 kOhm at ss_hot, so Q loses under 1%

* OPEN PLATE LEVEL
* While the gate is open the plate must stay at IN's run level, so that closing it moves nothing
* at the pin. In power-down a diode at Mn's current density holds it, fed by a long PMOS stack
* that needs no reference. From the bias edge until the gate closes, a weak keeper to IN itself
* takes out the diode's error (up to about 30 mV) slowly enough that the pin stays quiet.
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
XSsoft1 soft_0 PD_N soft_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ 10 x L 20 in triode, about 2 MOhm against CBASE at tt
XSsoft2 soft_1 PD_N soft_2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSsoft3 soft_2 PD_N soft_3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSsoft4 soft_3 PD_N soft_4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSsoft5 soft_4 PD_N soft_5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSsoft6 soft_5 PD_N soft_6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSsoft7 soft_6 PD_N soft_7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSsoft8 soft_7 PD_N soft_8 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSsoft9 soft_8 PD_N soft_9 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSsoft10 soft_9 PD_N soft_10 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSsoft_plate PLATE CONN_N soft_0 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ parts the chain from PLATE and IN once the gate closes,
XSsoft_in soft_10 CONN_N IN VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58       $ so its 0.85 pF of channel does not load IN

* WIRE LOADS
Cw_iref IREF VSS 20f   $ pin routing estimate
Cw_drain DRAIN VSS 20f   $ core to switch
Cw_plate PLATE VSS 20f

.ends cmult_switch
