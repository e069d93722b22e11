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
Xdut vdd 0 vddo vsso pin iref 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 t5 t4 t3 t2 t1 t0 cmult

* TRIM CODE
* code moves the trimmed input unit to the ends of the range for the rows at the end codes.
.param code=32
Vt5 t5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
Vt4 t4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vt3 t3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vt2 t2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vt1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vt0 t0 0 {vdd * (code - 2 * floor(code / 2))}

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
save v(vdd) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(xdut.bpq) v(xdut.vbp) v(xdut.cpq) v(xdut.vcp) v(xdut.cnq) v(xdut.vcn) v(xdut.in) v(pin) v(src) v(rep) i(vrep) i(vvddo) i(vvsso) i(viref)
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
let code_read = (v(t5) * 32 + v(t4) * 16 + v(t3) * 8 + v(t2) * 4 + v(t1) * 2 + v(t0)) / v(vdd)
print code_read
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
