ideal 420 pF and its 20 pF replica under a 2 kHz sine after a delay
.param ceq=420p
Vsrc src 0 sin(0.9 0.1 2k 250u)
Rdrv src pin 10k
Cload pin 0 {ceq}
Vrep rep 0 sin(0 0.1 2k 250u)
Crep rep 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2u 1.5m 0 0.5u
let vpin = v(pin)
let ipin = (v(src) - v(pin)) / 10k
let vrep = v(rep)
let irep = -i(vrep)
wrdata function_tran.dat vpin ipin vrep irep
.endc
.end
