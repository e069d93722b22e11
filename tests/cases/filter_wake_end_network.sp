ideal low-pass output kicked after enable, with a driver that relaxes slowly
* 1 MOhm against 318.31 pF (tau 318.31 us). EN rises at 50 us and 10 us later a 10 us pulse of
* `kick` amperes flows into the output node. The driver starts `slow` volts above 0.9 V and
* relaxes with tau_slow, as a frozen gate error does through the pseudo-resistors.
.param kick=3u slow=4m tau_slow=5m
Bdrv drv 0 v = 0.9 + {slow} * exp(-time / {tau_slow})
Xfilter drv pin network_r
C1 pin 0 318.31p
Ikick 0 pin pwl(0 0 60u 0 60.001u {kick} 70u {kick} 70.001u 0)
Ven en 0 pwl(0 0 50u 0 50.005u 1.8)

.subckt network_r IN OUT
R1 IN mid 500k
R2 mid OUT 500k
.ends network_r

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
tran 0.1u 40m 0 10u
let ven = v(en)
let vpin = v(pin)
wrdata filter_wake_tran.dat ven vpin xfilter.mid
.endc
.end
