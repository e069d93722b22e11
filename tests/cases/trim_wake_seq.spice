.subckt cmult_seq VDD VSS CLK EN RST_N PD PD_N PRE PRE_N BOOST BOOST_N BOOSTL BOOSTL_N CONN CONN_N
X_01_ net1 net2 VSS VSS VDD VDD run_n sky130_fd_sc_hd__and2_2
X_02_ boost_done net10 net2 net1 VSS VSS VDD VDD net3 sky130_fd_sc_hd__and4b_1
X_03_ boost_done net10 net2 net1 VSS VSS VDD VDD net4 sky130_fd_sc_hd__nand4b_1
X_04_ half net10 net2 net1 VSS VSS VDD VDD net5 sky130_fd_sc_hd__and4b_1
X_05_ half net10 net2 net1 VSS VSS VDD VDD net6 sky130_fd_sc_hd__nand4b_1
X_06_ net1 net2 connected VSS VSS VDD VDD net8 sky130_fd_sc_hd__nand3_1
X_07_ net1 net2 connected VSS VSS VDD VDD net7 sky130_fd_sc_hd__and3_2
X_08_ net10 VSS VSS VDD VDD net9 sky130_fd_sc_hd__inv_1
X_09_ net12 VSS VSS VDD VDD net11 sky130_fd_sc_hd__inv_1
Xboost_done__DFF_NN0_ clknet_1_1__leaf_clk net12 run_n VSS VSS VDD VDD boost_done sky130_fd_sc_hd__dfrtn_1
Xclkbuf_0_clk CLK VSS VSS VDD VDD clknet_0_clk sky130_fd_sc_hd__clkbuf_4
Xclkbuf_1_0__f_clk clknet_0_clk VSS VSS VDD VDD clknet_1_0__leaf_clk sky130_fd_sc_hd__clkbuf_4
Xclkbuf_1_1__f_clk clknet_0_clk VSS VSS VDD VDD clknet_1_1__leaf_clk sky130_fd_sc_hd__clkbuf_4
Xclkload0 clknet_1_1__leaf_clk VSS VSS VDD VDD clkload0_X_open sky130_fd_sc_hd__clkbuf_1
Xconnected__DFF_PN0_ clknet_1_1__leaf_clk boost_done run_n VSS VSS VDD VDD connected sky130_fd_sc_hd__dfrtp_1
Xhalf__DFF_NN0_ clknet_1_0__leaf_clk net10 run_n VSS VSS VDD VDD half sky130_fd_sc_hd__dfrtn_1
Xinput2 EN VSS VSS VDD VDD net1 sky130_fd_sc_hd__clkdlybuf4s15_1
Xinput3 RST_N VSS VSS VDD VDD net2 sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput10 net9 VSS VSS VDD VDD PD sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput11 net10 VSS VSS VDD VDD PD_N sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput12 net11 VSS VSS VDD VDD PRE sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput13 net12 VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput4 net3 VSS VSS VDD VDD BOOST sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput5 net4 VSS VSS VDD VDD BOOST_N sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput6 net5 VSS VSS VDD VDD BOOSTL sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput7 net6 VSS VSS VDD VDD BOOSTL_N sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput8 net7 VSS VSS VDD VDD CONN sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput9 net8 VSS VSS VDD VDD CONN_N sky130_fd_sc_hd__clkdlybuf4s15_1
Xpd_n__DFF_PN0_ clknet_1_0__leaf_clk net run_n VSS VSS VDD VDD net10 sky130_fd_sc_hd__dfrtp_1
Xpd_n__DFF_PN0__1 VSS VSS VDD VDD net pd_n__DFF_PN0__1_LO_open sky130_fd_sc_hd__conb_1
Xpre_n__DFF_PN0_ clknet_1_0__leaf_clk half run_n VSS VSS VDD VDD net12 sky130_fd_sc_hd__dfrtp_1
.ends cmult_seq
