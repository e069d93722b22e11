cmult wake-up and power-down as the capacitor of the 500 Hz low-pass
.include $ROOT/spice/cmult.spice
.include $ROOT/spice/cmult_top.spice
.include $ROOT/benches/parts.spice
.param period=30.517578u
.param t_en={5u + period + 0.5u}
.param t_off={t_en + 2.6m}

* SUPPLIES AND REFERENCE
Vvdd vdd 0 {vdd}
Vvddo vddo 0 {vdd}
Vvsso vsso 0 0
Xiref iref 0 bench_iref

* CONTROLS
* The transient starts from the power-down operating point, EN low, which is the state after a
* power-down of any length. EN rises 0.5 us after a rising CLK edge, as in the wake bench, the
* clock stops low after five periods, once the gates have closed, and EN falls 2.6 ms after it rose.
Xclock clk bench_clock_burst
Vrst rst_src 0 pwl(0 0 2u 0 2.005u {vdd})
Rrst rst_src rst_n 1k
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 5n} {vdd} {t_off} {vdd} {t_off + 5n} 0)
Ren en_src en 1k

* DEVICE AND FILTER
Xtop vdd 0 vddo vsso pin iref en rst_n clk vdd 0 0 0 0 0 cmult_top
Vdrv drv 0 {vdd/2}
Xfilter drv pin 0 lowpass_500

* RUN-STATE REFERENCE
* A second macro with its own filter, held in the run state, gives the settled output.
Vvdd2 vdd2 0 {vdd}
Vvddo2 vddo2 0 {vdd}
Vvsso2 vsso2 0 0
Xiref2 iref2 0 bench_iref
Xsettled vdd2 0 vddo2 vsso2 pin2 iref2 0 vdd2 0 vdd2 0 vdd2 0 vdd2 vdd2 0 vdd2 0 0 0 0 0 cmult
Vdrv2 drv2 0 {vdd/2}
Xfilter2 drv2 pin2 0 lowpass_500

* STEP LIMIT WHILE THE CLOCK RUNS AND AT POWER-DOWN
* As in the wake_mc bench, a 3 MHz sine on an unconnected RC holds the step near 50 ns until
* 200 us, after the sequence has ended, and again for 20 us after EN falls.
Btick tick 0 v = (time < 200u || (time > {t_off} && time < {t_off + 20u})) ? sin(2 * pi * 3meg * time) : 0
Rtick tick tick_rc 1k
Ctick tick_rc 0 1p

.option trtol=1

* OPERATING POINT
* In power-down the pin has no DC path but the filter, and gmin stepping can then find a false
* operating point of the res_xhigh_po string (its body limits the current), with its nodes at
* hundreds of volts. At the operating point alone, 1 mS holds the pin at the driver, which is
* where a power-down of any length leaves it, and carries no current there.
Bhold drv pin i = (time <= 0) ? (v(drv) - v(pin)) * 1m : 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(pin) v(drv) v(pin2) v(drv2) v(xtop.pd) v(xtop.pre) v(xtop.conn) v(xtop.xanalog.plate) v(xtop.xanalog.in) v(vdd2)
* As in the wake bench, where the two macros solved together failed every operating-point method
* at two cold crossings and the transient operating point gave a wrong reference, each is solved
* alone: the reference with the woken macro's supplies at zero, and the transient with the
* reference's supplies and driver at zero, since its figure comes from the operating point only.
alter vvdd dc = 0
alter vvddo dc = 0
op
let vpin = v(pin2)
let vdrv = v(drv2)
wrdata filter_wake_ref.dat vpin vdrv
let vsupply = v(vdd2)
alter vvdd dc = $&vsupply
alter vvddo dc = $&vsupply
alter vvdd2 dc = 0
alter vvddo2 dc = 0
alter vdrv2 dc = 0

tran 0.1u 2.84m 0 5u
let ven = v(en)
let vpin = v(pin)
let vpd = v(xtop.pd)
let vpre = v(xtop.pre)
let vconn = v(xtop.conn)
let vplate = v(xtop.xanalog.plate)
let vin = v(xtop.xanalog.in)
wrdata filter_wake_tran.dat ven vpin vpd vpre vconn vplate vin
.endc
.end
