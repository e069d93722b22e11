yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set dont_use {*__probe_* *__lpflow_* *__clkdly* *__dlygate* *__dlymetal*}

# READ
read_liberty -lib $liberty
read_slang rtl/cmult_seq.sv
hierarchy -check -top cmult_seq

# MAP
# No buffers are put on the outputs, which are driven by flops and gates directly.
synth -top cmult_seq -flatten

dfflibmap -liberty $liberty {*}[concat {*}[lmap cell $dont_use {list -dont_use $cell}]]

# The bench clock reaches the pin with 5 ns edges, beyond the 1.5 ns clock transition
# that the cells are characterised for, and it clocks flops on both edges. One buffer
# gives every flop the same sharp edge.
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__dfrtp_1/w:CLK =sky130_fd_sc_hd__dfrtn_1/w:CLK_N
clkbufmap -buf sky130_fd_sc_hd__clkbuf_1 X:A

abc -liberty $liberty {*}[concat {*}[lmap cell $dont_use {list -dont_use $cell}]]
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
stat -liberty $liberty

# WRITE
write_verilog -noattr -noexpr build/cmult_seq.v
