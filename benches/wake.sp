cmult wake-up from enable with the sequencer acting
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
* EN rises 0.5 us after a rising CLK edge, the latest case for the first enabling edge.
Xclock clk bench_clock
Vrst rst_src 0 pwl(0 0 2u 0 2.005u {vdd})
Rrst rst_src rst_n 1k
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 5n} {vdd})
Ren en_src en 1k

* DEVICE
Xtop vdd 0 vddo vsso pin iref en rst_n clk vdd 0 0 0 0 0 cmult_top
Vsrc src 0 {vdd/2}
Rdrv src pin 10k

* RUN-STATE REFERENCE
* A second macro held in the run state by static controls gives the settled currents and IN.
Vvdd2 vdd2 0 {vdd}
Vvddo2 vddo2 0 {vdd}
Vvsso2 vsso2 0 0
Xiref2 iref2 0 bench_iref
Xsettled vdd2 0 vddo2 vsso2 pin2 iref2 0 vdd2 0 vdd2 0 vdd2 0 vdd2 vdd2 0 vdd2 0 0 0 0 0 cmult
Vsrc2 src2 0 {vdd/2}
Rdrv2 src2 pin2 10k

.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(xtop.pre) v(xtop.xanalog.in) i(vvddo) i(vvsso) v(xsettled.in) i(vvddo2) i(vvsso2) v(vdd2)
* The two macros solved together failed every operating-point method at fs_cold and at ss_cold
* with low passives, and the transient operating point that ngspice then falls back on gave the
* reference 1.1 uA where its own operating point gives 4.8 uA. Each is solved alone: the reference
* with the woken macro's supplies at zero, and the transient with the reference's supplies and
* driver at zero, since its figures come from the operating point only.
alter vvdd dc = 0
alter vvddo dc = 0
op
let ip = -i(vvddo2)
let in = i(vvsso2)
let vin = v(xsettled.in)
wrdata wake_ref.dat ip in vin
let vsupply = v(vdd2)
alter vvdd dc = $&vsupply
alter vvddo dc = $&vsupply
alter vvdd2 dc = 0
alter vvddo2 dc = 0
alter vsrc2 dc = 0

* The kit's flops need a tight truncation error and steps of at most 50 ns: with looser settings ngspice
* flipped a flop whose clock and data were steady, or let data race through on one edge.
tran 0.1u 340u 0 50n
let ven = v(en)
let vpre = v(xtop.pre)
let vin = v(xtop.xanalog.in)
let ip = -i(vvddo)
let in = i(vvsso)
wrdata wake_tran.dat ven vpre vin ip in
.endc
.end
