// A flop behind a clock buffer in the form OpenROAD's write_verilog gives, with escaped names,
// a tie cell, port buffers and the physical cells that carry no logic.
module seq_case (clk,
    d,
    q);
 input clk;
 input d;
 output q;

 wire \stage$one ;
 wire \stage[0] ;
 wire clknet_0_clk;
 wire net1;
 wire tie_hi;

 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__dfrtp_1 \stage$one$_DFF_PN0_  (.D(net1),
    .Q(\stage$one ),
    .RESET_B(tie_hi),
    .CLK(clknet_0_clk));
 sky130_fd_sc_hd__conb_1 tie (.HI(tie_hi));
 sky130_fd_sc_hd__buf_1 input1 (.A(d),
    .X(net1));
 sky130_fd_sc_hd__inv_1 _1_ (.A(\stage$one ),
    .Y(\stage[0] ));
 sky130_fd_sc_hd__inv_1 output2 (.A(\stage[0] ),
    .Y(q));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_1 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_2 ();
endmodule
