two array currents that move at each supply step and recover exponentially
* The supply falls from 1.85 V to 1.8 V at 1 ms and rises back at 21 ms. The settled currents
* are 1 at 1.8 V, from the reference, and 1.1 at 1.85 V, where the record starts.
.param tau_p=5m tau_n=2m tau_rise=3m depth=0.5 vref=1.8
Vvdd vdd 0 pwl(0 1.85 1m 1.85 1.001m 1.8 21m 1.8 21.001m 1.85)
Bp ip 0 v = time < 1m ? 1.1 : (time < 21m ? 1 - {depth} * exp(-(time - 1m) / {tau_p}) : 1.1 * (1 + {depth} * exp(-(time - 21m) / {tau_rise})))
Bn in 0 v = time < 1m ? 1.1 : (time < 21m ? 1 - {depth} * exp(-(time - 1m) / {tau_n}) : 1.1 * (1 + {depth} * exp(-(time - 21m) / {tau_rise})))
Vref_s refs 0 {vref}
Vref_p refp 0 1
Vref_n refn 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vdd = v(refs)
let ip = v(refp)
let in = v(refn)
wrdata supply_ref.dat vdd ip in
tran 10u 41m 0 10u
let vdd = v(vdd)
let ip = v(ip)
let in = v(in)
wrdata supply_tran.dat vdd ip in
.endc
.end
