cmult wake-up as the capacitor of the 500 Hz low-pass, 60 ms record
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
* EN rises 0.5 us after a rising CLK edge, as in the wake bench, and the clock stops low after
* five periods.
Xclock clk bench_clock_burst
Vrst rst_src 0 pwl(0 0 2u 0 2.005u {vdd})
Rrst rst_src rst_n 1k
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 5n} {vdd})
Ren en_src en 1k

* DEVICE AND FILTER
* No second macro gives the settled output, because it would draw its own mismatch. Each sample
* is judged against the end of its own record, which outlasts the pseudo-resistors' relaxation.
Xtop vdd 0 vddo vsso pin iref en rst_n clk vdd 0 0 0 0 0 cmult_top
Vdrv drv 0 {vdd/2}
Xfilter drv pin 0 lowpass_500

* STEP LIMIT WHILE THE CLOCK RUNS
* A 3 MHz sine on an unconnected RC holds the step near 50 ns until 200 us, after the sequence
* has ended. From there the 20 us limit resolves the 318 us filter and the slower gate relaxation.
Btick tick 0 v = (time < 200u) ? sin(2 * pi * 3meg * time) : 0
Rtick tick tick_rc 1k
Ctick tick_rc 0 1p

* OPERATING POINT
* The kit string's false operating point, with its nodes at a kilovolt, came up in 8 of 40
* samples from its nodesets alone. At the operating point only, 1 mS holds the pin at the driver,
* as in the filter_wake bench, and carries no current there.
Bhold drv pin i = (time <= 0) ? (v(drv) - v(pin)) * 1m : 0

.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(pin) v(xfilter.n1) v(xfilter.n2) v(xfilter.n3) v(xfilter.n4) v(xfilter.n5) v(xfilter.n6) v(xfilter.n7)
tran 0.1u 60m 0 20u
let ven = v(en)
let vpin = v(pin)
wrdata filter_wake_tran.dat ven vpin xfilter.n1 xfilter.n2 xfilter.n3 xfilter.n4 xfilter.n5 xfilter.n6 xfilter.n7
.endc
.end
