cmult small-signal impedance of the pin
* The core comes from its extraction, so the CBASE replica takes the schematic.
.include $ROOT/spice/cmult_cbase.spice
.include $ROOT/spice/cmult.spice
.include $ROOT/benches/parts.spice

* SUPPLIES AND REFERENCE
Vvdd vdd 0 {vdd}
Vvddo vddo 0 {vdd}
Vvsso vsso 0 0
* The meter reads what the bench reference sinks at the IREF pin's own voltage.
Xiref irefm 0 bench_iref
Viref iref irefm 0

* DEVICE, RUN STATE
Xdut vdd 0 vddo vsso pin iref 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 0 0 0 0 cmult

* PIN DRIVER
Vsrc src 0 dc {vdd/2} ac 1
Rdrv src pin 10k

* CBASE REPLICA
* Driven on its top plate so that its bottom-plate parasitic carries no current.
Vrep rep 0 dc 0 ac 1
Xrep 0 rep 0 cmult_cbase

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.bpq) v(xdut.vbp) v(xdut.cpq) v(xdut.vcp) v(xdut.cnq) v(xdut.vcn) v(xdut.in) v(pin) v(src) v(rep) i(vrep) i(vvddo) i(vvsso) i(viref)
op
let bpq = v(xdut.bpq)
let vbp = v(xdut.vbp)
let cpq = v(xdut.cpq)
let vcp = v(xdut.vcp)
let cnq = v(xdut.cnq)
let vcn = v(xdut.vcn)
let vin = v(xdut.in)
let ip = -i(vvddo)
let in = i(vvsso)
let ioffset = (v(src) - v(pin)) / 10k
let iref = i(viref)
wrdata zs_op.dat bpq vbp cpq vcp cnq vcn vin ip in ioffset iref

ac dec 50 1 100meg
let vsrc = v(src)
let vpin = v(pin)
let ipin = (v(src) - v(pin)) / 10k
let vrep = v(rep)
let irep = -i(vrep)
let vin = v(xdut.in)
wrdata zs_ac.dat vsrc vpin ipin vrep irep vin
.endc
.end
