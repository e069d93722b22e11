cmult recovery from a 50 mV supply step
.include $ROOT/spice/cmult.spice
.include $ROOT/benches/parts.spice
* The supply settles 50 mV away from the corner's own (above it, or below it at the top of the
* range), then steps to it at 1 ms with a 1 us edge.
.param vstart={vdd < 1.9 ? vdd + 0.05 : vdd - 0.05}

* SUPPLIES AND REFERENCE
Vvdd vdd 0 pwl(0 {vstart} 1m {vstart} 1.001m {vdd})
Vvddo vddo 0 pwl(0 {vstart} 1m {vstart} 1.001m {vdd})
Vvsso vsso 0 0
Xiref iref 0 bench_iref

* DEVICE, RUN STATE
* The controls follow the supply as the sequencer's outputs would.
Xdut vdd 0 vddo vsso pin iref 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 0 0 0 0 cmult
Vsrc src 0 {vdd/2}
Rdrv src pin 10k

* RUN-STATE REFERENCE AT THE FINAL SUPPLY
Vvdd2 vdd2 0 {vdd}
Vvddo2 vddo2 0 {vdd}
Vvsso2 vsso2 0 0
Xiref2 iref2 0 bench_iref
Xsettled vdd2 0 vddo2 vsso2 pin2 iref2 0 vdd2 0 vdd2 0 vdd2 0 vdd2 vdd2 0 vdd2 0 0 0 0 0 cmult
Vsrc2 src2 0 {vdd/2}
Rdrv2 src2 pin2 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vvddo) i(vvsso) i(vvddo2) i(vvsso2)
op
let ip = -i(vvddo2)
let in = i(vvsso2)
wrdata supply_ref.dat ip in
tran 1u 40m 0 20u
let ip = -i(vvddo)
let in = i(vvsso)
wrdata supply_tran.dat ip in
.endc
.end
