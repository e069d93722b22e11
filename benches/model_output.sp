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

* SWITCH BLOCK, RUN STATE
* Metered apart from the array for its own load on PIN. Its gates are closed onto the array's drains
* and onto IN, and its bias-side terminals stand on the gates' DC points.
Xswitch vdd 0 iref_dc iref_dc in bpq cpq cnq bpq cpq cnq 0 vdd 0 vdd vdd 0 pin_switch pin in cmult_switch
Vswitch pin pin_switch 0
Viref iref_dc 0 {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pin) i(vpin) i(vswitch)
ac dec 50 1 100meg
let vpin = v(pin)
let ipin = -i(vpin) - i(vswitch)
let iswitch = i(vswitch)
wrdata model_output_ac.dat vpin ipin iswitch
.endc
.end
