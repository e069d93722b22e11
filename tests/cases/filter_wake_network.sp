ideal low-pass output kicked by a charge pulse after enable and another after EN falls
* 1 MOhm against 318.31 pF (tau 318.31 us). EN rises at 50 us and 10 us later a 10 us pulse of
* `kick` amperes flows into the output node. EN falls at `off`, and 10 us later a 10 us pulse of
* `offkick` amperes flows in. `offset` amperes flow into the output from EN rising to EN falling,
* and always into a second network, whose operating point is the settled level.
* The controls and the base capacitor's nodes follow the macro's sequence: PD falls at 80 us, PRE
* at 110 us and CONN rises at 140 us. IN rises to 0.5 V at PD falling. The plate starts at 0.5 V,
* dips by `dip` at 90 us and comes back to `dip` / 2 under, then sits `gap` off IN from 120 us until
* the gate closes, half a microsecond after CONN starts to rise.
.param kick=3u
.param off=2.6m
.param offkick=-2u
.param offset=0
.param dip=22m
.param gap=3m
Vdrv drv 0 dc 0.9
R1 drv pin 1meg
C1 pin 0 318.31p
Ikick 0 pin pwl(0 0 60u 0 60.001u {kick} 70u {kick} 70.001u 0)
Ikick2 0 pin pwl(0 0 {off + 10u} 0 {off + 10.001u} {offkick} {off + 20u} {offkick} {off + 20.001u} 0)
Ioffset 0 pin pwl(0 0 50u 0 50.001u {offset} {off} {offset} {off + 1n} 0)
Ven en 0 pwl(0 0 50u 0 50.005u 1.8 {off} 1.8 {off + 5n} 0)

* RUN-STATE REFERENCE
R2 drv pin2 1meg
C2 pin2 0 318.31p
Ioffset2 0 pin2 dc {offset}

* SEQUENCE
Vpd pd 0 pwl(0 1.8 80u 1.8 80.005u 0 {off} 0 {off + 5n} 1.8)
Vpre pre 0 pwl(0 1.8 110u 1.8 110.005u 0 {off} 0 {off + 5n} 1.8)
Vconn conn 0 pwl(0 0 140u 0 140.005u 1.8 {off} 1.8 {off + 5n} 0)
Vin in 0 pwl(0 0 80u 0 82u 0.5)
Vplate plate 0 pwl(0 0.5 90u 0.5 91u {0.5 - dip} 95u {0.5 - dip / 2} 120u {0.5 + gap} 140.5u {0.5 + gap} 141u 0.5)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vpin = v(pin2)
let vdrv = v(drv)
wrdata filter_wake_ref.dat vpin vdrv
tran 0.1u 3m 0 1u
let ven = v(en)
let vpin = v(pin)
let vpd = v(pd)
let vpre = v(pre)
let vconn = v(conn)
let vplate = v(plate)
let vin = v(in)
wrdata filter_wake_tran.dat ven vpin vpd vpre vconn vplate vin
.endc
.end
