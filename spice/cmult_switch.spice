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
* A transmission gate, because PIN spans VDD/2 plus or minus 0.45 V. While the gate is open before
* PRE release the array's halves run into each other and take the drains to a rail. The clamp
* holds them at VSS in power-down only, because one gated by CONN_N drew current from PIN
* through the closing transmission gate.
* The trimmed input unit passes up to 0.86 uA through the gate at an end code. At ss_cold and
* 1.62 V both devices are near weak inversion at VDD/2 with their body effect: at W 4 and 8 the
* gate took 275 mV, an array half left saturation and least Q fell to 6.9. Three times wider it
* takes a few mV (least Q 13.8). Low-threshold devices took less still, but their larger gate
* swing and leakage moved the plate at ff_hot (glitch 11 mV) and lost operating points in trimmed
* wake-ups.
XSdrain_n DRAIN CONN PIN VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ carries PIN below VDD/2; L 0.5 for its leakage when open
XSdrain_p DRAIN CONN_N PIN VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ takes PIN above VDD/2; twice the NMOS for hole mobility
XPdrain DRAIN PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long for low leakage from PIN when enabled

* DRAIN PARK
* From PRE release until CONN a divider holds DRAIN at half the supply, where the driver holds PIN,
* so that closing the gate moves no charge onto the pin. Parked at a rail, DRAIN moved the filter
* output by 4 mV at CONN, and by 12 to 13 mV in two trimmed samples. The divider draws 3 uA in
* that period alone, and its 150 kOhm holds DRAIN within 40 mV against 250 nA between the halves.
XSpark_p1 park_top PRE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ on after PRE release
XSpark_p2 park_hi CONN park_top VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ on until CONN
XRpark_hi park_hi DRAIN VSS sky130_fd_pr__res_high_po w=0.35 l=300   $ 0.3 MOhm
XRpark_lo DRAIN park_lo VSS sky130_fd_pr__res_high_po w=0.35 l=300   $ 0.3 MOhm
XSpark_n2 park_lo CONN_N park_bottom VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ on until CONN
XSpark_n1 park_bottom PRE_N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ on after PRE release

* BASE CAPACITOR GATE
XSplate PLATE CONN IN VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ under 1 kOhm at ss_hot, so Q loses under 1%
XDplate PLATE CONN_N PLATE VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ half of XSplate, takes back its channel charge on the plate side

* OPEN PLATE LEVEL
* While the gate is open the plate must stay at IN's run level, so that closing it moves nothing
* at the pin. In power-down a diode at Mn's current density holds it. No reference runs in
* power-down, so the diode sits in a beta multiplier whose resistor is a long NMOS stack in triode:
* its current, 3.7 to 4.8 nA a branch over the corners, rises with temperature about as Mn's gate
* voltage at 250 nA asks, and LEVEL stays within 2.1 mV of IN's run level at every corner. A plain
* PMOS stack from VSS drew 10.5 to 29 nA and left LEVEL 27 mV low at ss_hot.
* From the bias edge until the gate closes, a weak keeper to IN itself takes out what error is
* left slowly enough that the pin stays quiet.
* It waits for PRE to be released. Switched on at the bias edge, it passed IN's first swings to
* the plate and the pin, and switched on when BOOSTL ends, its current moved IN by 0.2 mV at PRE
* release (ss_cold).
* The keeper is a poly resistor between small switches: a MOS chain of the same resistance
* carries 0.85 pF of channel, whose charge moved the pin by 60 mV at the bias edge and at
* power-down. Between the gate closing and power-down the resistor floats, and its 0.1 pF
* then moves the plate by under 3 mV however far it has drifted.
XMlevel_p level_pg level_pg VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long for mirror matching at 5 nA
XMlevel_mirror LEVEL level_pg VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlevel_diode LEVEL LEVEL VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=6 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ W/L 0.083 at about 4.5 nA; this L gives LEVEL the run level's own spread over the corners
XMlevel_k level_pg LEVEL level_r0 VSS sky130_fd_pr__nfet_01v8 W=2 L=6 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 4 times the diode, so 50 mV sits across the stack below (tt)
XRlevel1 level_r0 VDD level_r1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ 64 x L 20 in triode, about 11 MOhm at tt; W 0.5, as the kit's ss model fails at 0.42
XRlevel2 level_r1 VDD level_r2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel3 level_r2 VDD level_r3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel4 level_r3 VDD level_r4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel5 level_r4 VDD level_r5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel6 level_r5 VDD level_r6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel7 level_r6 VDD level_r7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel8 level_r7 VDD level_r8 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel9 level_r8 VDD level_r9 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel10 level_r9 VDD level_r10 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel11 level_r10 VDD level_r11 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel12 level_r11 VDD level_r12 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel13 level_r12 VDD level_r13 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel14 level_r13 VDD level_r14 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel15 level_r14 VDD level_r15 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel16 level_r15 VDD level_r16 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel17 level_r16 VDD level_r17 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel18 level_r17 VDD level_r18 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel19 level_r18 VDD level_r19 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel20 level_r19 VDD level_r20 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel21 level_r20 VDD level_r21 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel22 level_r21 VDD level_r22 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel23 level_r22 VDD level_r23 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel24 level_r23 VDD level_r24 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel25 level_r24 VDD level_r25 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel26 level_r25 VDD level_r26 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel27 level_r26 VDD level_r27 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel28 level_r27 VDD level_r28 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel29 level_r28 VDD level_r29 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel30 level_r29 VDD level_r30 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel31 level_r30 VDD level_r31 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel32 level_r31 VDD level_r32 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel33 level_r32 VDD level_r33 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel34 level_r33 VDD level_r34 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel35 level_r34 VDD level_r35 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel36 level_r35 VDD level_r36 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel37 level_r36 VDD level_r37 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel38 level_r37 VDD level_r38 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel39 level_r38 VDD level_r39 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel40 level_r39 VDD level_r40 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel41 level_r40 VDD level_r41 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel42 level_r41 VDD level_r42 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel43 level_r42 VDD level_r43 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel44 level_r43 VDD level_r44 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel45 level_r44 VDD level_r45 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel46 level_r45 VDD level_r46 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel47 level_r46 VDD level_r47 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel48 level_r47 VDD level_r48 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel49 level_r48 VDD level_r49 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel50 level_r49 VDD level_r50 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel51 level_r50 VDD level_r51 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel52 level_r51 VDD level_r52 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel53 level_r52 VDD level_r53 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel54 level_r53 VDD level_r54 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel55 level_r54 VDD level_r55 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel56 level_r55 VDD level_r56 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel57 level_r56 VDD level_r57 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel58 level_r57 VDD level_r58 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel59 level_r58 VDD level_r59 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel60 level_r59 VDD level_r60 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel61 level_r60 VDD level_r61 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel62 level_r61 VDD level_r62 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel63 level_r62 VDD level_r63 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRlevel64 level_r63 VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlevel_start1 level_pg level_pg level_start1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ start-up, three diodes that conduct only while LEVEL is near VSS
XMlevel_start2 level_start1 level_start1 level_start2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlevel_start3 level_start2 level_start2 LEVEL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* IN CATCHER
* At the bias edge BPQ falls by about 0.7 V within a microsecond and C2 dragged IN to -0.41 V (tt),
* where the open plate gate and the soft keeper's switch conducted and moved the plate by 22 mV.
* The catcher's gate sits at LEVEL, about a threshold above VSS, so it sources current into IN only
* while IN is below VSS, and it is off by about LEVEL - IN, near zero, in the run state. Its drain
* switch keeps it from fighting the IN clamp in power-down.
XMcatch catch_mid LEVEL IN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ IN then stops at -0.19 V (tt), where the plate gate carries picoamperes
XScatch VDD PD_N catch_mid VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ no current in power-down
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
