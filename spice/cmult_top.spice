.subckt cmult_top VDD VSS VDDO VSSO PIN IREF EN RST_N CLK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
Xseq VDD VSS CLK EN RST_N PD PD_N PRE PRE_N BOOST BOOST_N BOOSTL BOOSTL_N CONN CONN_N cmult_seq
Xanalog VDD VSS VDDO VSSO PIN IREF PD PD_N PRE PRE_N BOOST BOOST_N BOOSTL BOOSTL_N CONN CONN_N
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cmult

* WIRE LOADS
Cw_pd PD VSS 10f  $ control routing across the macro
Cw_pd_n PD_N VSS 10f
Cw_pre PRE VSS 10f
Cw_pre_n PRE_N VSS 10f
Cw_boost BOOST VSS 10f
Cw_boost_n BOOST_N VSS 10f
Cw_boostl BOOSTL VSS 10f
Cw_boostl_n BOOSTL_N VSS 10f
Cw_conn CONN VSS 10f
Cw_conn_n CONN_N VSS 10f
.ends cmult_top
