cmult drift of the quasi-floating gates under the large-signal sine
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
* The same source and driver as the large bench, held for 60 ms, several times the time
* that the gates take to settle at the slowest corner.
Vsrc src 0 dc {vdd/2} ac 1 sin({vdd/2} 0.41 5k)
Rdrv src pin 10k

* CBASE REPLICA
Vrep rep 0 dc 0 ac 1 sin(0 0.41 5k)
Xrep 0 rep 0 cmult_cbase

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pin) v(src) v(rep) i(vrep) v(xdut.bpq) v(xdut.vbp) v(xdut.cpq) v(xdut.vcp) v(xdut.cnq) v(xdut.vcn) i(vvddo) i(vvsso)
ac lin 3 4k 6k
let vpin = v(pin)
let ipin = (v(src) - v(pin)) / 10k
let vrep = v(rep)
let irep = -i(vrep)
wrdata large_ac.dat vpin ipin vrep irep

tran 0.2u 60m 0 0.2u
let vpin = v(pin)
let ipin = (v(src) - v(pin)) / 10k
let bpq = v(xdut.bpq) - v(xdut.vbp)
let cpq = v(xdut.cpq) - v(xdut.vcp)
let cnq = v(xdut.cnq) - v(xdut.vcn)
let ip = -i(vvddo)
let in = i(vvsso)
wrdata drift_tran.dat vpin ipin bpq cpq cnq ip in
.endc
.end
