* PMOS UNIT, Mp OVER Mcp
.subckt cmult_bias_punit VDD G GC D MID
XMpa MID G VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=3.6 as=7.2 pd=20.36 ps=40.72 $ equal to Mp, two fingers with a shared drain as drawn
XMpb MID G VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=3.6 as=7.2 pd=20.36 ps=40.72
XMcp D GC MID VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equal to Mcp
.ends cmult_bias_punit

* NMOS UNIT, Mn UNDER Mcn
.subckt cmult_bias_nunit VSS G GC D MID
XMn MID G VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ equal to Mn, gm/ID 24.4 /V at IC 0.15 (L 1 table, tt)
XMcn D GC MID VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to Mcn
.ends cmult_bias_nunit

.subckt cmult_bias VDD VSS IREFI VBP VCP VCN IRQ IN PD PD_N BOOST BOOST_N BOOSTL BOOSTL_N
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BPQ

* REFERENCE DIODE
* The reference diode sits on IREFI, which is parted from the heavy VBP line while BOOSTL
* is high so that the reference starts on a light node. The line joins it after BOOSTL, half a
* period before PRE is released, so the quasi-floating gates are let go at the line's own level.
XMref_a ref_mid IREFI VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=2.88 as=5.76 pd=16.36 ps=32.72 $ 4/5 of Mp, so 200 nA in sets 250 nA a unit
XMref_b ref_mid IREFI VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=2.88 as=5.76 pd=16.36 ps=32.72
XMcref IREFI VCP ref_mid VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 4/5 of Mcp
XSline_n IREFI BOOSTL_N VBP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current
XSline_p IREFI BOOSTL VBP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.3, a PMOS at L 0.15 leaks 57 nA/um at ff_hot

* VCN GENERATOR
XMvcn_src VCN IREFI VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2/5 of Mp, 125 nA; no cascode, so it starts while VCP is at VDD
XMvcn_dio VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Mn VDS 128 to 184 mV over the corners

* VCP GENERATOR
XMvcp_snk VCP VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of the VCN diode
XMvcp_dio VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mp VDS 114 to 194 mV over the corners, gm/ID 13 /V (L 4 table, tt)

* INPUT BRANCH REPLICA
Xrep_p VDD IREFI VCP vn_ref rep_pmid cmult_bias_punit
Xrep_n VSS vn_ref VCN vn_ref rep_nmid cmult_bias_nunit

* IRQ SINK
XMirq IRQ vn_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/40 of Mn in current, 3.8 to 5.7 nA; narrow width adds 60%

* IRQ START
* The pseudo-resistor gate lines fall with VBP, VCP and VCN at wake-up and recharge from copies
* of IRQ. Until the BPQ line has recharged, its replica passes less current into VBP, which then
* sat 1 mV low at ss_hot when PRE was released. A second IRQ unit while BOOSTL is high doubles
* the recharge current. More overshoots, and the excess then drains into VBP after BOOSTL.
XMirq_boost irq_boost vn_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of XMirq
XSirq IRQ BOOSTL irq_boost VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long for low leakage into IRQ
XKirq irq_boost BOOSTL_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper

* BOOST CASCODE LINES
* The boost units take their cascode gates from copies of VCP and VCN. The copies are cut
* off first when BOOST falls, so the gate charge the units release stays off VCP and VCN.
XSvcp_n VCP BOOST vcp_boost VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current
XSvcp_p VCP BOOST_N vcp_boost VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current
XSvcp_park vcp_boost BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the copy is cut before it moves
XSvcn_n VCN BOOST vcn_boost VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current
XSvcn_p VCN BOOST_N vcn_boost VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current
XSvcn_park vcn_boost BOOST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the copy is cut before it moves

* VBP BOOST, 15 UNITS, ON BOOSTL
* Source and sink are cut on the line side by the same edge, so they stop together.
* Units that are off would leave their middle nodes floating, which stalls the operating
* point at ss_cold, so every group of units has a keeper.
Xvbp_p1 VDD VBP vcp_boost vbp_src vbp_pmid cmult_bias_punit
Xvbp_p2 VDD VBP vcp_boost vbp_src vbp_pmid cmult_bias_punit
Xvbp_p3 VDD VBP vcp_boost vbp_src vbp_pmid cmult_bias_punit
Xvbp_p4 VDD VBP vcp_boost vbp_src vbp_pmid cmult_bias_punit
Xvbp_p5 VDD VBP vcp_boost vbp_src vbp_pmid cmult_bias_punit
Xvbp_p6 VDD VBP vcp_boost vbp_src vbp_pmid cmult_bias_punit
Xvbp_p7 VDD VBP vcp_boost vbp_src vbp_pmid cmult_bias_punit
Xvbp_p8 VDD VBP vcp_boost vbp_src vbp_pmid cmult_bias_punit
Xvbp_p9 VDD VBP vcp_boost vbp_src vbp_pmid cmult_bias_punit
Xvbp_p10 VDD VBP vcp_boost vbp_src vbp_pmid cmult_bias_punit
Xvbp_p11 VDD VBP vcp_boost vbp_src vbp_pmid cmult_bias_punit
Xvbp_p12 VDD VBP vcp_boost vbp_src vbp_pmid cmult_bias_punit
Xvbp_p13 VDD VBP vcp_boost vbp_src vbp_pmid cmult_bias_punit
Xvbp_p14 VDD VBP vcp_boost vbp_src vbp_pmid cmult_bias_punit
Xvbp_p15 VDD VBP vcp_boost vbp_src vbp_pmid cmult_bias_punit
Xvbp_n1 VSS vn_ref vcn_boost vbp_snk vbp_nmid cmult_bias_nunit
Xvbp_n2 VSS vn_ref vcn_boost vbp_snk vbp_nmid cmult_bias_nunit
Xvbp_n3 VSS vn_ref vcn_boost vbp_snk vbp_nmid cmult_bias_nunit
Xvbp_n4 VSS vn_ref vcn_boost vbp_snk vbp_nmid cmult_bias_nunit
Xvbp_n5 VSS vn_ref vcn_boost vbp_snk vbp_nmid cmult_bias_nunit
Xvbp_n6 VSS vn_ref vcn_boost vbp_snk vbp_nmid cmult_bias_nunit
Xvbp_n7 VSS vn_ref vcn_boost vbp_snk vbp_nmid cmult_bias_nunit
Xvbp_n8 VSS vn_ref vcn_boost vbp_snk vbp_nmid cmult_bias_nunit
Xvbp_n9 VSS vn_ref vcn_boost vbp_snk vbp_nmid cmult_bias_nunit
Xvbp_n10 VSS vn_ref vcn_boost vbp_snk vbp_nmid cmult_bias_nunit
Xvbp_n11 VSS vn_ref vcn_boost vbp_snk vbp_nmid cmult_bias_nunit
Xvbp_n12 VSS vn_ref vcn_boost vbp_snk vbp_nmid cmult_bias_nunit
Xvbp_n13 VSS vn_ref vcn_boost vbp_snk vbp_nmid cmult_bias_nunit
Xvbp_n14 VSS vn_ref vcn_boost vbp_snk vbp_nmid cmult_bias_nunit
Xvbp_n15 VSS vn_ref vcn_boost vbp_snk vbp_nmid cmult_bias_nunit
XSsrc_n vbp_src BOOSTL VBP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3.75 uA
XSsrc_p vbp_src BOOSTL_N VBP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3.75 uA
XSsnk_n vbp_snk BOOSTL VBP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3.75 uA
XSsnk_p vbp_snk BOOSTL_N VBP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3.75 uA
XSsrc_park vbp_src BOOSTL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XSsnk_park vbp_snk BOOSTL_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XKvbp_p vbp_pmid BOOSTL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XKvbp_n vbp_nmid BOOSTL_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper

* IN REPLICA, 30 UNITS
* Thirty copies of the input branch with their gates on VBP, where PRE holds BPQ, so that the
* replica balances where the input branch does. The cascode line is parked at VDD after BOOST.
Xinb_p1 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p2 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p3 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p4 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p5 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p6 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p7 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p8 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p9 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p10 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p11 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p12 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p13 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p14 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p15 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p16 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p17 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p18 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p19 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p20 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p21 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p22 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p23 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p24 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p25 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p26 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p27 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p28 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p29 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_p30 VDD VBP vcp_boost inb inb_pmid cmult_bias_punit
Xinb_n1 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n2 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n3 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n4 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n5 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n6 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n7 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n8 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n9 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n10 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n11 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n12 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n13 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n14 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n15 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n16 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n17 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n18 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n19 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n20 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n21 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n22 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n23 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n24 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n25 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n26 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n27 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n28 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n29 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
Xinb_n30 VSS inb vcn_boost inb inb_nmid cmult_bias_nunit
XSinb_in inb BOOST IN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its drain is on IN
XSinb_off inb BOOST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ empties the replica after BOOST
XKinb_p inb_pmid BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XKinb_n inb_nmid BOOST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper

* POWER-DOWN CLAMPS
XCvbp VBP PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ IREFI follows through the closed line switch
XCvcp VCP PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long to cut leakage when enabled
XCvcn VCN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long to cut leakage when enabled
XCvn_ref vn_ref PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stops IRQ and the boost sinks
XKref ref_mid PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XKrep_p rep_pmid PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XKrep_n rep_nmid PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper


* OFFSET TRIM
* The code is offset binary. With TRIM5 high the set lower bits source their stacks into IN, and
* with TRIM5 low the clear lower bits and one more LSB sink from IN, so 100000 connects nothing
* to IN and every code is one LSB from its neighbours. Only the drains are switched, so a code
* change moves no gate charge onto IN. The stacks stop in power-down with BPQ, IN and the cascode
* lines that their lines copy.
XIt5_p TRIM5_N TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage in power-down
XIt5_n TRIM5_N TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIt0_p TRIM0_N TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIt0_n TRIM0_N TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIt1_p TRIM1_N TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIt1_n TRIM1_N TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIt2_p TRIM2_N TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIt2_n TRIM2_N TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIt3_p TRIM3_N TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIt3_n TRIM3_N TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIt4_p TRIM4_N TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIt4_n TRIM4_N TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSsrc IN TRIM5 trim_src VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the only source junction on IN
XSsnk IN TRIM5_N trim_snk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the only sink junction on IN
XSsrc0 trim_src TRIM0 tsrc0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSsnk0 trim_snk TRIM0_N tsnk0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSsrc1 trim_src TRIM1 tsrc1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSsnk1 trim_snk TRIM1_N tsnk1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSsrc2 trim_src TRIM2 tsrc2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSsnk2 trim_snk TRIM2_N tsnk2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSsrc3 trim_src TRIM3 tsrc3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSsnk3 trim_snk TRIM3_N tsnk3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSsrc4 trim_src TRIM4 tsrc4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSsnk4 trim_snk TRIM4_N tsnk4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRIM LINES
* Under supply ripple every unit current moves by about 8 /V, and the pin offset with it, so the
* trim current must move by the same fraction. The stacks therefore hang on two lines that carry
* copies of the input unit's own currents, from copies of Mp on BPQ and of Mn on IN, each with its
* cascode. Each line ends in a diode of a fifth of a unit, close to where VBP and vn_ref sit at DC,
* so the stacks keep most of their temperature ratio. BPQ sees 7 um2 of gate and IN 2.2 um2.
* The diodes are not cascoded as VBP's and vn_ref's are, because with cascodes one sample in 40
* found no operating point at -40 C.
* About 85% of each line's current is copied from the half on its own side, folded through a long
* 1:1 mirror, and the rest from the other half. For a signal on IN the two copies move in opposite
* directions, so the trim adds less conductance at IN. Lines copied from their own side alone made
* the trim part of the input unit, and k fell to 18.9 at ff_cold with the code at 000010. Lines
* copied from the other side alone closed a positive loop through IN, which latched with IN near
* VDD in an operating point at -40 C.
XMtrep_p tsrc_rmid BPQ VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ Mp at 7/40, 46 nA at tt
XMctrep_p tsrc_fold VCP tsrc_rmid VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ Mcp at 7/40, holds Mp's VSD
XMtfold_n tsrc_fold tsrc_fold VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ long pair, matched and with little DIBL
XMtmir_n trim_pline tsrc_fold VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtcross_n tsrc_xmid IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 10 nA at tt, narrow devices carry more than their W/L
XMctcross_n trim_pline VCN tsrc_xmid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest cascode
XMtdio_p trim_pline trim_pline VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Mp at a fifth, source line
XMtrep_n tsnk_rmid IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Mn at a fifth, 44 nA at tt
XMctrep_n tsnk_fold VCN tsnk_rmid VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ Mcn at a fifth, holds Mn's VDS
XMtfold_p tsnk_fold tsnk_fold VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long pair, matched and with little DIBL
XMtmir_p trim_nline tsnk_fold VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtcross_p tsnk_xmid BPQ VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 8 nA at tt, W of 0.5 and 1 both gave 23 nA
XMctcross_p trim_nline VCP tsnk_xmid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest cascode
XMtdio_n trim_nline trim_nline VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Mn at a fifth, sink line

* TRIM SOURCES AND SINKS
* Each LSB is a stack of short devices, whose current against the unit's rises about 13% to 20%
* at -40 C and falls 7% to 10% at 85 C, as the untrimmed offset does. Single long devices moved
* 31% and 15%. A bit is one stack with mult and m equal to its weight, because the kit scales
* mismatch with mult and repeated stacks slowed every transient bench by half.
XMtsrc0_1 tsrc0 trim_pline Mtsrc0_s1 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 $ five in series for one LSB
XMtsrc0_2 Mtsrc0_s1 trim_pline Mtsrc0_s2 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMtsrc0_3 Mtsrc0_s2 trim_pline Mtsrc0_s3 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMtsrc0_4 Mtsrc0_s3 trim_pline Mtsrc0_s4 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMtsrc0_5 Mtsrc0_s4 trim_pline VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMtsrc1_1 tsrc1 trim_pline Mtsrc1_s1 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XMtsrc1_2 Mtsrc1_s1 trim_pline Mtsrc1_s2 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XMtsrc1_3 Mtsrc1_s2 trim_pline Mtsrc1_s3 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XMtsrc1_4 Mtsrc1_s3 trim_pline Mtsrc1_s4 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XMtsrc1_5 Mtsrc1_s4 trim_pline VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XMtsrc2_1 tsrc2 trim_pline Mtsrc2_s1 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
XMtsrc2_2 Mtsrc2_s1 trim_pline Mtsrc2_s2 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
XMtsrc2_3 Mtsrc2_s2 trim_pline Mtsrc2_s3 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
XMtsrc2_4 Mtsrc2_s3 trim_pline Mtsrc2_s4 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
XMtsrc2_5 Mtsrc2_s4 trim_pline VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
XMtsrc3_1 tsrc3 trim_pline Mtsrc3_s1 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
XMtsrc3_2 Mtsrc3_s1 trim_pline Mtsrc3_s2 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
XMtsrc3_3 Mtsrc3_s2 trim_pline Mtsrc3_s3 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
XMtsrc3_4 Mtsrc3_s3 trim_pline Mtsrc3_s4 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
XMtsrc3_5 Mtsrc3_s4 trim_pline VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
XMtsrc4_1 tsrc4 trim_pline Mtsrc4_s1 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XMtsrc4_2 Mtsrc4_s1 trim_pline Mtsrc4_s2 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XMtsrc4_3 Mtsrc4_s2 trim_pline Mtsrc4_s3 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XMtsrc4_4 Mtsrc4_s3 trim_pline Mtsrc4_s4 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XMtsrc4_5 Mtsrc4_s4 trim_pline VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XMtsnk_half_1 trim_snk trim_nline Mtsnk_half_s1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1 $ three in series for one LSB
XMtsnk_half_2 Mtsnk_half_s1 trim_nline Mtsnk_half_s2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
XMtsnk_half_3 Mtsnk_half_s2 trim_nline VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
XMtsnk0_1 tsnk0 trim_nline Mtsnk0_s1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
XMtsnk0_2 Mtsnk0_s1 trim_nline Mtsnk0_s2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
XMtsnk0_3 Mtsnk0_s2 trim_nline VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
XMtsnk1_1 tsnk1 trim_nline Mtsnk1_s1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
XMtsnk1_2 Mtsnk1_s1 trim_nline Mtsnk1_s2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
XMtsnk1_3 Mtsnk1_s2 trim_nline VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
XMtsnk2_1 tsnk2 trim_nline Mtsnk2_s1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
XMtsnk2_2 Mtsnk2_s1 trim_nline Mtsnk2_s2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
XMtsnk2_3 Mtsnk2_s2 trim_nline VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
XMtsnk3_1 tsnk3 trim_nline Mtsnk3_s1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
XMtsnk3_2 Mtsnk3_s1 trim_nline Mtsnk3_s2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
XMtsnk3_3 Mtsnk3_s2 trim_nline VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
XMtsnk4_1 tsnk4 trim_nline Mtsnk4_s1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
XMtsnk4_2 Mtsnk4_s1 trim_nline Mtsnk4_s2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
XMtsnk4_3 Mtsnk4_s2 trim_nline VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16

.ends cmult_bias
