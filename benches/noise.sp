cmult current noise at the pin
.include $ROOT/spice/cmult.spice
.include $ROOT/benches/parts.spice

* SUPPLIES AND REFERENCE
Vvdd vdd 0 {vdd}
Vvddo vddo 0 {vdd}
Vvsso vsso 0 0
Xiref iref 0 bench_iref

* DEVICE, RUN STATE
Xdut vdd 0 vddo vsso pin iref 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 0 0 0 0 cmult

* PIN HELD AT HALF THE SUPPLY
* The pin current is read through a controlled source of 1 V/A, which adds no noise.
Vpin pin 0 dc {vdd/2} ac 1
Hsense sense 0 Vpin 1

* PSEUDO-RESISTOR PROBES
* No DC current. Each is the input of its own noise run, so that the run also gives the
* impedance of its node against its bias line.
Ibpq xdut.vbp xdut.bpq dc 0 ac 1
Icpq xdut.vcp xdut.cpq dc 0 ac 1
Icnq xdut.vcn xdut.cnq dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noacct

noise v(sense) vpin dec 20 10 100k
setplot noise1
let in_density = onoise_spectrum
wrdata noise_pin.dat in_density

noise v(xdut.bpq, xdut.vbp) ibpq dec 5 0.1 1
setplot noise3
let bpq_out = onoise_spectrum
let bpq_in = inoise_spectrum
wrdata noise_bpq.dat bpq_out bpq_in

noise v(xdut.cpq, xdut.vcp) icpq dec 5 0.1 1
setplot noise5
let cpq_out = onoise_spectrum
let cpq_in = inoise_spectrum
wrdata noise_cpq.dat cpq_out cpq_in

noise v(xdut.cnq, xdut.vcn) icnq dec 5 0.1 1
setplot noise7
let cnq_out = onoise_spectrum
let cnq_in = inoise_spectrum
wrdata noise_cnq.dat cnq_out cnq_in
.endc
.end
