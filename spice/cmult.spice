.subckt cmult VDD VSS VDDO VSSO PIN IREF PD PD_N PRE PRE_N BOOST BOOST_N BOOSTL BOOSTL_N CONN CONN_N
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
Xbias VDD VSS IREFI VBP VCP VCN IRQ IN PD PD_N BOOST BOOST_N BOOSTL BOOSTL_N TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BPQ
+ cmult_bias
Xcore VDD VSS VDDO VSSO PIN IN BPQ CPQ CNQ VBP VCP VCN IRQ DRAIN PLATE cmult_core
Xswitch VDD VSS IREF IREFI IN BPQ CPQ CNQ VBP VCP VCN PD PD_N PRE PRE_N CONN CONN_N PIN DRAIN PLATE
+ cmult_switch

* WIRE LOADS
Cw_vbp VBP VSS 30f  $ bias line routing to the core
Cw_vcp VCP VSS 30f
Cw_vcn VCN VSS 30f
Cw_irefi IREFI VSS 20f
.ends cmult
