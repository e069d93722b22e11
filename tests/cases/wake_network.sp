two first-order settling currents after an enable step
* Node voltages stand for the currents of the two array halves (1 V = settled).
.param tau_p=10u tau_n=20u final_p=1 final_n=1 spike=0
Ven en 0 pwl(0 0 10u 0 10.005u 1.8)
Vpre pre 0 pwl(0 1.8 40u 1.8 40.005u 0)
Bp sp 0 v = {final_p} * (v(en) > 0.9 ? 1 : 0)
Rp sp ipc 10k
Cp ipc 0 {tau_p / 10k}
* a 0.5 ns displacement spike on the PMOS half, as at a control edge
Vspike spk 0 pwl(0 0 200u 0 200.0002u {spike} 200.0005u {spike} 200.0007u 0)
Bip ip 0 v = v(ipc) + v(spk)
Bn sn 0 v = {final_n} * (v(en) > 0.9 ? 1 : 0)
Rn sn in 10k
Cn in 0 {tau_n / 10k}
Vin vin_src 0 pwl(0 0.4 10u 0.4 60u 0.5)
Vref_p refp 0 1
Vref_n refn 0 1
Vref_in refin 0 0.45

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ip = v(refp)
let in = v(refn)
let vin = v(refin)
wrdata wake_ref.dat ip in vin
tran 0.05u 400u 0 0.05u
let ven = v(en)
let vpre = v(pre)
let vin = v(vin_src)
let ip = v(ip)
let in = v(in)
wrdata wake_tran.dat ven vpre vin ip in
.endc
.end
