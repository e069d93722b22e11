two array currents that ring under a signal and end off their settled values
.param off_p=0.01 off_n=0.03
Bp ip 0 v = (1 + {off_p}) * (1 + 0.3 * sin(2 * pi * 1k * time) * (time < 500u))
Bn in 0 v = (1 + {off_n}) * (1 + 0.3 * sin(2 * pi * 1k * time) * (time < 500u))
Ven en 0 0
Vref_p refp 0 1
Vref_n refn 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ip = v(refp)
let in = v(refn)
wrdata wake_ref.dat ip in
tran 0.5u 800u 0 0.5u
let ip = v(ip)
let in = v(in)
wrdata wake_live.dat ip in
.endc
.end
