cmult recovery from 50 mV supply steps down and up
.include $ROOT/spice/cmult.spice
.include $ROOT/benches/parts.spice
* The supply starts 50 mV away from the corner's own (above it, or below it at the top of the
* range), steps to it at 1 ms and back at 51 ms, each with a 1 us edge. Its DC value is the
* corner's own, so op gives the settled state after the first step, and the transient's own
* operating point at the starting supply gives the one after the second.
.param vother={vdd < 1.9 ? vdd + 0.05 : vdd - 0.05}

* SUPPLIES AND REFERENCE
Vvdd vdd 0 dc {vdd} pwl(0 {vother} 1m {vother} 1.001m {vdd} 51m {vdd} 51.001m {vother})
Vvddo vddo 0 dc {vdd} pwl(0 {vother} 1m {vother} 1.001m {vdd} 51m {vdd} 51.001m {vother})
Vvsso vsso 0 0
Xiref iref 0 bench_iref

* DEVICE, RUN STATE
* The controls follow the supply as the sequencer's outputs would.
Xdut vdd 0 vddo vsso pin iref 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 0 0 0 0 cmult
Vsrc src 0 {vdd/2}
Rdrv src pin 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(vvddo) i(vvsso)
op
let vdd = v(vdd)
let ip = -i(vvddo)
let in = i(vvsso)
wrdata supply_ref.dat vdd ip in
tran 10u 101m 0 100u
let vdd = v(vdd)
let ip = -i(vvddo)
let in = i(vvsso)
wrdata supply_tran.dat vdd ip in
.endc
.end
