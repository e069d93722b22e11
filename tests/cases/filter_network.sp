ideal first-order low-pass with a current offset at its output
* 1 MOhm against 318.31 pF is a 500 Hz corner. The offset current pulls the output 10 mV low.
* Rp at the output lowers the DC gain, and Rz in series with the capacitor sets a stopband floor.
.param r=1meg c=318.31p ioff=10n rp=1e15 rz=1m
Vdrv drv 0 dc 0.9 ac 1
Xfilter drv pin 0 network_r
Cload pin zero {c}
Rz zero 0 {rz}
Rp pin 0 {rp}
Ioff pin 0 dc {ioff}

.subckt network_r IN OUT SUB
R1 IN mid {r/2}
R2 mid OUT {r/2}
.ends network_r

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vdrv = v(drv)
let vpin = v(pin)
let idrv = -i(vdrv)
wrdata filter_op.dat vdrv vpin idrv xfilter.mid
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
