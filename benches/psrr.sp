cmult supply rejection behind the 500 Hz low-pass
.include $ROOT/spice/cmult.spice
.include $ROOT/benches/parts.spice

* SUPPLIES AND REFERENCE
* VDD and VDDO carry the same 1 V AC.
Vvdd vdd 0 dc {vdd} ac 1
Vvddo vddo 0 dc {vdd} ac 1
Vvsso vsso 0 0
Xiref iref 0 bench_iref

* DEVICE, RUN STATE
Xdut vdd 0 vddo vsso pin iref 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 0 0 0 0 cmult

* FILTER FROM A CLEAN DRIVER
Vdrv drv 0 {vdd/2}
Xfilter drv pin 0 lowpass_500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(pin) v(xdut.in) v(xfilter.n1) v(xfilter.n2) v(xfilter.n3) v(xfilter.n4) v(xfilter.n5) v(xfilter.n6) v(xfilter.n7)
op
wrdata psrr_op.dat xfilter.n1 xfilter.n2 xfilter.n3 xfilter.n4 xfilter.n5 xfilter.n6 xfilter.n7
ac dec 20 1 100k
let vdd = v(vdd)
let vpin = v(pin)
let vin = v(xdut.in)
wrdata psrr_ac.dat vdd vpin vin
.endc
.end
