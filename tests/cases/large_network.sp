ideal capacitor with a cubic conductance, under a 5 kHz sine
.param c=420p g3=2e-5 amp=0.4
Vsrc src 0 dc 0.9 ac 1 sin(0.9 {amp} 5k)
Rdrv src pin 1m
Cload pin 0 {c}
Bcubic pin 0 i = {g3} * (v(pin) - 0.9) * (v(pin) - 0.9) * (v(pin) - 0.9)
Vrep rep 0 dc 0 ac 1 sin(0 {amp} 5k)
Crep rep 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 3 4k 6k
let vpin = v(pin)
let ipin = -i(vsrc)
let vrep = v(rep)
let irep = -i(vrep)
wrdata large_ac.dat vpin ipin vrep irep
tran 0.2u 1.2m 0 0.2u
let vpin = v(pin)
let ipin = -i(vsrc)
wrdata large_tran.dat vpin ipin
.endc
.end
