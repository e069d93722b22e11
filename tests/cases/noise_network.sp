ideal networks with known thermal noise
* PIN held by a voltage source and loaded by a resistor, read through a 1 V/A sensing source, and
* three nodes each held to its line by a resistor and a capacitor, like the QFG nodes.
.param rpin=1meg rb=300meg rc=500meg rn=200meg
Vpin pin 0 dc 0.9 ac 1
Hsense sense 0 Vpin 1
Rload pin 0 {rpin}

Vvbp vbp 0 1.2
Rbpq bpq vbp {rb}
Cbpq bpq vbp 10p
Ibpq vbp bpq dc 0 ac 1
Vvcp vcp 0 0.8
Rcpq cpq vcp {rc}
Ccpq cpq vcp 2p
Icpq vcp cpq dc 0 ac 1
Vvcn vcn 0 0.7
Rcnq cnq vcn {rn}
Ccnq cnq vcn 2p
Icnq vcn cnq dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sense) vpin dec 20 10 100k
setplot noise1
let in_density = onoise_spectrum
wrdata noise_pin.dat in_density
noise v(bpq, vbp) ibpq dec 5 0.1 1
setplot noise3
let bpq_out = onoise_spectrum
let bpq_in = inoise_spectrum
wrdata noise_bpq.dat bpq_out bpq_in
noise v(cpq, vcp) icpq dec 5 0.1 1
setplot noise5
let cpq_out = onoise_spectrum
let cpq_in = inoise_spectrum
wrdata noise_cpq.dat cpq_out cpq_in
noise v(cnq, vcn) icnq dec 5 0.1 1
setplot noise7
let cnq_out = onoise_spectrum
let cnq_in = inoise_spectrum
wrdata noise_cnq.dat cnq_out cnq_in
.endc
.end
