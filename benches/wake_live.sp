cmult wake-up with a live sine at the pin
.include $ROOT/spice/cmult.spice
.include $ROOT/spice/cmult_top.spice
.include $ROOT/benches/parts.spice
.param period=30.517578u
.param t_en={5u + period + 0.5u}
.param t_pre={5u + 3*period}

* SUPPLIES AND REFERENCE
Vvdd vdd 0 {vdd}
Vvddo vddo 0 {vdd}
Vvsso vsso 0 0
Xiref iref 0 bench_iref

* CONTROLS
* EN rises 0.5 us after a rising CLK edge, the latest case for the first enabling edge.
* The clock stops low after five periods, when the sequence is over and the sequencer's outputs
* are static. A running clock would reach the analog blocks only through the ideal supplies.
Xclock clk bench_clock_burst
Vrst rst_src 0 pwl(0 0 2u 0 2.005u {vdd})
Rrst rst_src rst_n 1k
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 5n} {vdd})
Ren en_src en 1k

* DEVICE
Xtop vdd 0 vddo vsso pin iref en rst_n clk vdd 0 0 0 0 0 cmult_top
* LIVE SIGNAL
* 0.4 V peak at 1 kHz from the start, crossing mid-supply (its current peak) when PRE is
* released, and stopped half a period later at the next crossing.
Bsrc src 0 v = {vdd/2} + 0.404 * sin(2 * pi * 1k * (time - t_pre)) * (time < t_pre + 0.5m)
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

* STEP LIMIT WHILE THE CLOCK RUNS
* The kit's flops need steps of about 50 ns or less while the clock runs. A 3 MHz sine on this
* unconnected RC holds the step there through truncation error until 200 us, after the clock has
* stopped, and the maximum step of the analysis is 2 us after that.
Btick tick 0 v = (time < 200u) ? sin(2 * pi * 3meg * time) : 0
Rtick tick tick_rc 1k
Ctick tick_rc 0 1p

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

tran 0.1u 800u 0 2u
let ven = v(en)
let vpre = v(xtop.pre)
let vin = v(xtop.xanalog.in)
let ip = -i(vvddo)
let in = i(vvsso)
wrdata wake_live.dat ven vpre vin ip in
.endc
.end
