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
save v(vdd) v(pin) v(xdut.in)
op
ac dec 20 1 100k
let vdd = v(vdd)
let vpin = v(pin)
let vin = v(xdut.in)
wrdata psrr_ac.dat vdd vpin vin
.endc
.end
