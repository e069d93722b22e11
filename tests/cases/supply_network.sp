supply currents with clock-rate ripple
* Each current is a constant plus a square wave at the clock rate.
.param period=30.517578u
Vq q 0 pulse(0 {ripple} 0 1n 1n {period/4} {period})
.param base=5u ripple=20u
Bvdd nvdd 0 v = {base} + v(q)
Bvddo nvddo 0 v = {2*base}
Bseq nseq 0 v = {base/100} + v(q)/100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.05u 160u 0 0.05u
let ivdd = v(nvdd)
let ivddo = v(nvddo)
let iseq = v(nseq)
wrdata supply_tran.dat ivdd ivddo iseq
.endc
.end
