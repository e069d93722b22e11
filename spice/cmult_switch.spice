.subckt cmult_switch VDD VSS IREF IREFI IN BPQ CPQ CNQ VBP VCP VCN PD PD_N PRE PRE_N CONN CONN_N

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

* WIRE LOADS
Cw_iref IREF VSS 20f   $ pin routing estimate

.ends cmult_switch
