cmult large-signal sine at the pin
* The core comes from its extraction, so the CBASE replica takes the schematic.
.include $ROOT/spice/cmult_cbase.spice
.include $ROOT/spice/cmult.spice
.include $ROOT/benches/parts.spice

* SUPPLIES AND REFERENCE
Vvdd vdd 0 {vdd}
Vvddo vddo 0 {vdd}
Vvsso vsso 0 0
Xiref iref 0 bench_iref

* DEVICE, RUN STATE
Xdut vdd 0 vddo vsso pin iref 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 0 0 0 0 cmult

* PIN DRIVER
* 0.41 V at the source leaves at least 0.4 V peak at the pin behind 10 kOhm at every corner.
* pin_dc moves the pin off half the supply for the compliance sweep of the long runs.
.param pin_dc=0
Vsrc src 0 dc {vdd/2 + pin_dc} ac 1 sin({vdd/2 + pin_dc} 0.41 5k)
Rdrv src pin 10k

* STEP LIMIT IN THE MEASURED WINDOW
* A 300 kHz sine on this unconnected RC holds the step near 0.5 us through truncation error over
* the last millisecond, where the figures are taken. Before it the step is at most 1 us, 200 points
* a period of the sine, which moved THD by under 0.01 points at ss_cold against 0.5 us throughout.
Btick tick 0 v = (time > 38.9m) ? sin(2 * pi * 300k * time) : 0
Rtick tick tick_rc 1k
Ctick tick_rc 0 1p

* CBASE REPLICA
Vrep rep 0 dc 0 ac 1 sin(0 0.41 5k)
Xrep 0 rep 0 cmult_cbase

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pin) v(src) v(rep) i(vrep)
ac lin 3 4k 6k
let vpin = v(pin)
let ipin = (v(src) - v(pin)) / 10k
let vrep = v(rep)
let irep = -i(vrep)
wrdata large_ac.dat vpin ipin vrep irep

* The gates shift by several millivolts under the sine and settle only after about 40 ms at
* ss_cold and ss_hot, so the figures come from the last periods of a 40 ms record, and only the
* last 1 ms is written.
tran 0.5u 40m 39m 1u
let vpin = v(pin)
let ipin = (v(src) - v(pin)) / 10k
wrdata large_tran.dat vpin ipin
.endc
.end
