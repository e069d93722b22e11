ideal low-pass output kicked by a charge pulse after enable and another after EN falls
* 1 MOhm against 318.31 pF (tau 318.31 us). EN rises at 50 us and 10 us later a 10 us pulse of
* `kick` amperes flows into the output node. EN falls at `off`, and 10 us later a 10 us pulse of
* `offkick` amperes flows in.
.param kick=3u
.param off=2.6m
.param offkick=-2u
Vdrv drv 0 dc 0.9
R1 drv pin 1meg
C1 pin 0 318.31p
Ikick 0 pin pwl(0 0 60u 0 60.001u {kick} 70u {kick} 70.001u 0)
Ikick2 0 pin pwl(0 0 {off + 10u} 0 {off + 10.001u} {offkick} {off + 20u} {offkick} {off + 20.001u} 0)
Ven en 0 pwl(0 0 50u 0 50.005u 1.8 {off} 1.8 {off + 5n} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vpin = v(pin)
let vdrv = v(drv)
wrdata filter_wake_ref.dat vpin vdrv
tran 0.1u 3m 0 1u
let ven = v(en)
let vpin = v(pin)
wrdata filter_wake_tran.dat ven vpin
.endc
.end
