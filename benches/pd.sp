cmult power-down supply current
.include $ROOT/spice/cmult.spice
.include $ROOT/spice/cmult_top.spice
.include $ROOT/benches/parts.spice
.param period=30.517578u

* SUPPLIES AND REFERENCE
Vvdd vdd 0 {vdd}
Vvddo vddo 0 {vdd}
Vvsso vsso 0 0
Xiref iref 0 bench_iref

* CONTROLS
* EN stays low with the clock running and the reset released.
Xclock clk bench_clock
Vrst rst_src 0 pwl(0 0 2u 0 2.005u {vdd})
Rrst rst_src rst_n 1k
Ren 0 en 1k

* DEVICE
Xtop vdd 0 vddo vsso pin iref en rst_n clk vdd 0 0 0 0 0 cmult_top
Vsrc src 0 {vdd/2}
Rdrv src pin 10k

* SEQUENCER ALONE
* A second sequencer on its own supply meters the logic's share.
Vseq vseq 0 {vdd}
Xseq vseq 0 clk en rst_n pd2 pd2_n pre2 pre2_n boost2 boost2_n boostl2 boostl2_n conn2 conn2_n cmult_seq

.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vvdd) i(vvddo) i(vseq)
* The kit's flops need a tight truncation error and steps of at most 50 ns: with looser settings ngspice
* flipped a flop whose clock and data were steady, or let data race through on one edge.
tran 0.1u 160u 0 50n
let ivdd = -i(vvdd)
let ivddo = -i(vvddo)
let iseq = -i(vseq)
wrdata pd_tran.dat ivdd ivddo iseq
.endc
.end
