two array currents that fall at a supply step and recover exponentially
.param tau_p=5m tau_n=10m depth=0.5
Bp ip 0 v = 1 - {depth} * exp(-(time - 1m) / {tau_p}) * (time >= 1m)
Bn in 0 v = 1 - {depth} * exp(-(time - 1m) / {tau_n}) * (time >= 1m)
Vref_p refp 0 1
Vref_n refn 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ip = v(refp)
let in = v(refn)
wrdata supply_ref.dat ip in
tran 10u 40m 0 10u
let ip = v(ip)
let in = v(in)
wrdata supply_tran.dat ip in
.endc
.end
