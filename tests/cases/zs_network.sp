ideal network with the small-signal form of the multiplier
* PIN - C - IN, IN - 1/gm and Cpar to ground, and the mirror as a transconductance m gm from IN.
.param c=20p gm=10u cpar=2p m=20 rp=1g ioff=0 iref=200n
Vsrc src 0 dc 0.9 ac 1
Rdrv src pin 10k
Cbase pin in {c}
Rin in 0 {1/gm}
Cpar in 0 {cpar}
Gmirror pin 0 in 0 {m*gm}
Rp pin 0 {rp}
Ioff pin 0 dc {ioff}
Vrep rep 0 dc 0 ac 1
* BENCH REFERENCE, a plain current through a meter
Vrefsup rs 0 1
Vrefm rs rsm 0
Iref rsm 0 dc {iref}
Crep rep 0 {c}

* QFG NODES
Vvbp vbp 0 1.2
Vbpq bpq vbp {obp}
Vvcp vcp 0 0.8
Vcpq cpq vcp {ocp}
Vvcn vcn 0 0.7
Vcnq cnq vcn {ocn}
.param obp=0.3m ocp=-0.7m ocn=0.1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let bpq = v(bpq)
let vbp = v(vbp)
let cpq = v(cpq)
let vcp = v(vcp)
let cnq = v(cnq)
let vcn = v(vcn)
let ip = 4u
let ioffset = (v(src) - v(pin)) / 10k
let iref = i(vrefm)
wrdata zs_op.dat bpq vbp cpq vcp cnq vcn ip ioffset iref
ac dec 50 1 100meg
let vsrc = v(src)
let vpin = v(pin)
let ipin = (v(src) - v(pin)) / 10k
let vrep = v(rep)
let irep = -i(vrep)
let vin = v(in)
wrdata zs_ac.dat vsrc vpin ipin vrep irep vin
.endc
.end
