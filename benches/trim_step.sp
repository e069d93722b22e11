cmult trim code stepped across the major carry behind the 500 Hz low-pass
.include $ROOT/spice/cmult.spice
.include $ROOT/benches/parts.spice

* SUPPLIES AND REFERENCE
Vvdd vdd 0 {vdd}
Vvddo vddo 0 {vdd}
Vvsso vsso 0 0
Xiref iref 0 bench_iref

* TRIM CODE
* 011111, then 100000 at 5 us, then 011111 again at 45 us, every bit with 5 ns edges through 1 kOhm.
Vt5 t5_src 0 pwl(0 0 5u 0 5.005u {vdd} 45u {vdd} 45.005u 0)
Vlow low_src 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 45u 0 45.005u {vdd})
Rt5 t5_src t5 1k
Rt4 low_src t4 1k
Rt3 low_src t3 1k
Rt2 low_src t2 1k
Rt1 low_src t1 1k
Rt0 low_src t0 1k

* DEVICE, RUN STATE
Xdut vdd 0 vddo vsso pin iref 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 t5 t4 t3 t2 t1 t0 cmult

* FILTER FROM A CLEAN DRIVER
Vdrv drv 0 {vdd/2}
Xfilter drv pin 0 lowpass_500

.control
set num_threads=1
save v(pin) v(xdut.in)

* Each window is 40 us, an eighth of the filter's time constant, so one LSB alone moves the output
* by under a tenth of its 26 mV there and a charge kick on IN stands out.
tran 20n 85u 0 200n
meas tran pin_rise find v(pin) at=5u
meas tran pin_fall find v(pin) at=45u
let move_rise = abs(v(pin) - pin_rise)
let move_fall = abs(v(pin) - pin_fall)
meas tran largest_rise max move_rise from=5u to=45u
meas tran largest_fall max move_fall from=45u to=85u
let step_rise_mv = 1e3 * largest_rise
let step_fall_mv = 1e3 * largest_fall
print step_rise_mv step_fall_mv
.endc
.end
