cmult wake-up judged against the same instance run on to its settled state
.include $ROOT/spice/cmult.spice
.include $ROOT/spice/cmult_top.spice
.include $ROOT/benches/parts.spice
.param period=30.517578u
.param t_en={5u + period + 0.5u}

* SUPPLIES AND REFERENCE
Vvdd vdd 0 {vdd}
Vvddo vddo 0 {vdd}
Vvsso vsso 0 0
Xiref iref 0 bench_iref

* CONTROLS
* EN rises 0.5 us after a rising CLK edge, as in the wake bench. The clock stops low after five
* periods, 30 us after BOOST has fallen, and the macro runs on in the run state.
Xclock clk bench_clock_burst
Vrst rst_src 0 pwl(0 0 2u 0 2.005u {vdd})
Rrst rst_src rst_n 1k
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 5n} {vdd})
Ren en_src en 1k

* DEVICE
Xtop vdd 0 vddo vsso pin iref en rst_n clk vdd 0 0 0 0 0 cmult_top
Vsrc src 0 {vdd/2}
Rdrv src pin 10k

* STEP LIMIT WHILE THE CLOCK RUNS
* The kit's flops need steps of about 50 ns or less while the clock runs. A 3 MHz sine on this
* unconnected RC holds the step there through truncation error until 200 us, and the
* maximum step of the analysis is 20 us after that. Breakpoints would cut the steps far shorter.
Btick tick 0 v = (time < 200u) ? sin(2 * pi * 3meg * time) : 0
Rtick tick tick_rc 1k
Ctick tick_rc 0 1p

.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(xtop.pre) v(xtop.boost) v(xtop.pd) v(xtop.xanalog.in) i(vvddo) i(vvsso)
tran 0.1u 40m 0 20u
let ven = v(en)
let vpre = v(xtop.pre)
let vboost = v(xtop.boost)
let vpd = v(xtop.pd)
let vin = v(xtop.xanalog.in)
let ip = -i(vvddo)
let in = i(vvsso)
wrdata wake_mc_tran.dat ven vpre vboost vpd vin ip in
.endc
.end
