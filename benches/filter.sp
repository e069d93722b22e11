cmult as the capacitor of a 500 Hz first-order low-pass
.include $ROOT/spice/cmult.spice
.include $ROOT/benches/parts.spice

* SUPPLIES AND REFERENCE
Vvdd vdd 0 {vdd}
Vvddo vddo 0 {vdd}
Vvsso vsso 0 0
Xiref iref 0 bench_iref

* DEVICE, RUN STATE
Xdut vdd 0 vddo vsso pin iref 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 0 0 0 0 cmult

* FILTER
Vdrv drv 0 dc {vdd/2} ac 1
Xfilter drv pin 0 lowpass_500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noacct

op
let vdrv = v(drv)
let vpin = v(pin)
let idrv = -i(vdrv)
wrdata filter_op.dat vdrv vpin idrv xfilter.n1 xfilter.n2 xfilter.n3 xfilter.n4 xfilter.n5 xfilter.n6 xfilter.n7

tf v(pin) vdrv
let dc_gain = transfer_function
wrdata filter_tf.dat dc_gain

ac dec 50 0.1 1meg
let vdrv = v(drv)
let vpin = v(pin)
wrdata filter_ac.dat vdrv vpin

noise v(pin) vdrv dec 20 0.1 100k 1
print all > filter_noise_sum.txt
setplot previous
let vn = onoise_spectrum
wrdata filter_noise.dat vn
.endc
.end
