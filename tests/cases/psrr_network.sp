capacitor referred to a node that follows the supply, behind a first-order low-pass
* IN follows VDD by follow, so the output sees the supply through a 500 Hz high-pass.
.param follow=0.4
Vvdd vdd 0 dc 1.8 ac 1
Ein in 0 vdd 0 {follow}
Vdrv drv 0 0.9
R1 drv pin 1meg
Cload pin in 318.31p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 20 1 100k
let vdd = v(vdd)
let vpin = v(pin)
let vin = v(in)
wrdata psrr_ac.dat vdd vpin vin
.endc
.end
