model block run, output array alone with its gates held at the input stage's DC point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include model_gates.spice

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvddo vddo 0 {vdd}
Vvsso vsso 0 0

* GATES AT THEIR DC POINT
Vin in 0 {in_dc}
Vbpq bpq 0 {bpq_dc}
Vcpq cpq 0 {cpq_dc}
Vcnq cnq 0 {cnq_dc}

* OUTPUT ARRAY, PIN DRIVEN AT VDD/2
Xoutput vdd 0 vddo vsso pin in bpq cpq cnq cmult_output
Vpin pin 0 dc {vdd/2} ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pin) i(vpin)
ac dec 50 1 100meg
let vpin = v(pin)
let ipin = -i(vpin)
wrdata model_output_ac.dat vpin ipin
.endc
.end
