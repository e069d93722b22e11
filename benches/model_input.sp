model block run, input stage with its QFG network and base capacitor, array drains on a fixed pin
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/parts.spice

* SUPPLIES AND REFERENCE
Vvdd vdd 0 {vdd}
Vvddo vddo 0 {vdd}
Vvsso vsso 0 0
Xiref iref 0 bench_iref

* BIAS AND SWITCH, RUN STATE
Xbias vdd 0 irefi vbp vcp vcn irq in 0 vdd 0 vdd 0 vdd vdd 0 0 0 0 0 bpq cmult_bias
Xswitch vdd 0 iref irefi in bpq cpq cnq vbp vcp vcn 0 vdd 0 vdd vdd 0 pin switch_drain switch_plate cmult_switch

* CORE BLOCKS
* The meters part the input branch and the array from the nodes they share with the base capacitor.
Xinput vdd 0 in_branch bpq cpq cnq cmult_input
Vbranch in in_branch 0
Xqfg vdd 0 in bpq cpq cnq vbp vcp vcn irq cmult_qfg
Xcbase pin in 0 cmult_cbase
Xoutput vdd 0 vddo vsso pin_array in bpq cpq cnq cmult_output
Varray pin pin_array 0

* PIN HELD AT VDD/2
Vpin pin 0 {vdd/2}

* IN DRIVE
* A current drive leaves IN at the DC point that the input branch sets.
Idrive 0 drive dc 0 ac 1
Vdrive drive in 0

* CBASE REPLICA
* Driven on its top plate so that its bottom-plate parasitic carries no current.
Vrep rep 0 dc 0 ac 1
Xrep 0 rep 0 cmult_cbase

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(bpq) v(cpq) v(cnq) v(rep) i(vdrive) i(vbranch) i(varray) i(vrep) i(vvddo)
op
let vin = v(in)
let bpq = v(bpq)
let cpq = v(cpq)
let cnq = v(cnq)
let ibranch = i(vbranch)
let iarray = -i(vvddo)
wrdata model_input_op.dat vin bpq cpq cnq ibranch iarray

ac dec 50 1 100meg
let vin = v(in)
let idrive = i(vdrive)
let ibranch = i(vbranch)
let iarray = i(varray)
let bpq = v(bpq)
let cpq = v(cpq)
let cnq = v(cnq)
let vrep = v(rep)
let irep = -i(vrep)
wrdata model_input_ac.dat vin idrive ibranch iarray bpq cpq cnq vrep irep
.endc
.end
