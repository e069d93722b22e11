cmult whole circuit, wake-up then a 2 kHz sine at the pin
* The core comes from its extraction, so the CBASE replica takes the schematic.
.include $ROOT/spice/cmult_cbase.spice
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
* The clock stops low after five periods, when the sequence is over and the sequencer's outputs
* are static. A running clock would reach the analog blocks only through the ideal supplies.
Xclock clk bench_clock_burst
Vrst rst_src 0 pwl(0 0 2u 0 2.005u {vdd})
Rrst rst_src rst_n 1k
Ven en_src 0 pwl(0 0 20u 0 20.005u {vdd})
Ren en_src en 1k

* DEVICE AND PIN DRIVER
* The sine starts at 250 us, after wake-up; the last two periods are measured.
Xtop vdd 0 vddo vsso pin iref en rst_n clk vdd 0 0 0 0 0 cmult_top
Vsrc src 0 sin({vdd/2} 0.1 2k 250u)
Rdrv src pin 10k

* CBASE REPLICA
Vrep rep 0 sin(0 0.1 2k 250u)
Xrep 0 rep 0 cmult_cbase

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
save v(pin) v(src) v(rep) i(vrep)
tran 0.2u 1.5m 0 2u
let vpin = v(pin)
let ipin = (v(src) - v(pin)) / 10k
let vrep = v(rep)
let irep = -i(vrep)
wrdata function_tran.dat vpin ipin vrep irep
.endc
.end
