* BENCH REFERENCE
* Stands in for the chip's current reference: a cascoded NMOS mirror that sinks 200 nA from OUT.
* Its diode side is fed by an ideal source, so only the output current is drawn from the pin.
* The bottom pair sits at about 0.1 V to 0.16 V of drain, set by the wide cascode diode, so the
* output holds 200 nA within 0.2% from 0.66 V (the pin at ss_cold) to 1.34 V (ff_hot).
.subckt bench_iref OUT VSS
Iref 0 gate 200n
XMc gate gate diode VSS sky130_fd_pr__nfet_01v8 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMd diode gate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo drain gate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMco OUT gate drain VSS sky130_fd_pr__nfet_01v8 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends bench_iref

* BENCH CLOCK
* 32.768 kHz from 5 us on, 50% duty, 5 ns edges through 1 kOhm. Each edge is written as ten
* PWL segments because their breakpoints keep the time step short enough on the ramp for the
* kit's flops to take the right state.
.subckt bench_clock OUT
.param period=30.517578u
Vclk src 0 pwl(0 0 5u 0 {5u + 0.5n} {vdd*0.1} {5u + 1.0n} {vdd*0.2} {5u + 1.5n} {vdd*0.3} {5u + 2.0n} {vdd*0.4} {5u + 2.5n} {vdd*0.5} {5u + 3.0n} {vdd*0.6} {5u + 3.5n} {vdd*0.7} {5u + 4.0n} {vdd*0.8} {5u + 4.5n} {vdd*0.9} {5u + 5.0n} {vdd*1.0}
+ {5u + period/2 + 0.0n} {vdd*1.0} {5u + period/2 + 0.5n} {vdd*0.9} {5u + period/2 + 1.0n} {vdd*0.8} {5u + period/2 + 1.5n} {vdd*0.7} {5u + period/2 + 2.0n} {vdd*0.6} {5u + period/2 + 2.5n} {vdd*0.5} {5u + period/2 + 3.0n} {vdd*0.4} {5u + period/2 + 3.5n} {vdd*0.3} {5u + period/2 + 4.0n} {vdd*0.2} {5u + period/2 + 4.5n} {vdd*0.1} {5u + period/2 + 5.0n} {vdd*0.0} {5u + period} 0) r=5u
Rsource src OUT 1k
.ends bench_clock

* BENCH CLOCK BURST
* The same clock for five periods from 5 us, then held low, so that a bench can run on with
* long time steps once the sequence is over.
.subckt bench_clock_burst OUT
.param period=30.517578u
Vclk src 0 pwl(0 0 5u 0
+ {5u + 0.5n} {vdd*0.1} {5u + 1.0n} {vdd*0.2} {5u + 1.5n} {vdd*0.3} {5u + 2.0n} {vdd*0.4} {5u + 2.5n} {vdd*0.5} {5u + 3.0n} {vdd*0.6} {5u + 3.5n} {vdd*0.7} {5u + 4.0n} {vdd*0.8} {5u + 4.5n} {vdd*0.9} {5u + 5.0n} {vdd*1.0}
+ {5u + period/2 + 0.0n} {vdd*1.0} {5u + period/2 + 0.5n} {vdd*0.9} {5u + period/2 + 1.0n} {vdd*0.8} {5u + period/2 + 1.5n} {vdd*0.7} {5u + period/2 + 2.0n} {vdd*0.6} {5u + period/2 + 2.5n} {vdd*0.5} {5u + period/2 + 3.0n} {vdd*0.4} {5u + period/2 + 3.5n} {vdd*0.3} {5u + period/2 + 4.0n} {vdd*0.2} {5u + period/2 + 4.5n} {vdd*0.1} {5u + period/2 + 5.0n} {vdd*0.0}
+ {5u + 1*period + 0.5n} {vdd*0.1} {5u + 1*period + 1.0n} {vdd*0.2} {5u + 1*period + 1.5n} {vdd*0.3} {5u + 1*period + 2.0n} {vdd*0.4} {5u + 1*period + 2.5n} {vdd*0.5} {5u + 1*period + 3.0n} {vdd*0.6} {5u + 1*period + 3.5n} {vdd*0.7} {5u + 1*period + 4.0n} {vdd*0.8} {5u + 1*period + 4.5n} {vdd*0.9} {5u + 1*period + 5.0n} {vdd*1.0}
+ {5u + 1*period + period/2 + 0.0n} {vdd*1.0} {5u + 1*period + period/2 + 0.5n} {vdd*0.9} {5u + 1*period + period/2 + 1.0n} {vdd*0.8} {5u + 1*period + period/2 + 1.5n} {vdd*0.7} {5u + 1*period + period/2 + 2.0n} {vdd*0.6} {5u + 1*period + period/2 + 2.5n} {vdd*0.5} {5u + 1*period + period/2 + 3.0n} {vdd*0.4} {5u + 1*period + period/2 + 3.5n} {vdd*0.3} {5u + 1*period + period/2 + 4.0n} {vdd*0.2} {5u + 1*period + period/2 + 4.5n} {vdd*0.1} {5u + 1*period + period/2 + 5.0n} {vdd*0.0}
+ {5u + 2*period + 0.5n} {vdd*0.1} {5u + 2*period + 1.0n} {vdd*0.2} {5u + 2*period + 1.5n} {vdd*0.3} {5u + 2*period + 2.0n} {vdd*0.4} {5u + 2*period + 2.5n} {vdd*0.5} {5u + 2*period + 3.0n} {vdd*0.6} {5u + 2*period + 3.5n} {vdd*0.7} {5u + 2*period + 4.0n} {vdd*0.8} {5u + 2*period + 4.5n} {vdd*0.9} {5u + 2*period + 5.0n} {vdd*1.0}
+ {5u + 2*period + period/2 + 0.0n} {vdd*1.0} {5u + 2*period + period/2 + 0.5n} {vdd*0.9} {5u + 2*period + period/2 + 1.0n} {vdd*0.8} {5u + 2*period + period/2 + 1.5n} {vdd*0.7} {5u + 2*period + period/2 + 2.0n} {vdd*0.6} {5u + 2*period + period/2 + 2.5n} {vdd*0.5} {5u + 2*period + period/2 + 3.0n} {vdd*0.4} {5u + 2*period + period/2 + 3.5n} {vdd*0.3} {5u + 2*period + period/2 + 4.0n} {vdd*0.2} {5u + 2*period + period/2 + 4.5n} {vdd*0.1} {5u + 2*period + period/2 + 5.0n} {vdd*0.0}
+ {5u + 3*period + 0.5n} {vdd*0.1} {5u + 3*period + 1.0n} {vdd*0.2} {5u + 3*period + 1.5n} {vdd*0.3} {5u + 3*period + 2.0n} {vdd*0.4} {5u + 3*period + 2.5n} {vdd*0.5} {5u + 3*period + 3.0n} {vdd*0.6} {5u + 3*period + 3.5n} {vdd*0.7} {5u + 3*period + 4.0n} {vdd*0.8} {5u + 3*period + 4.5n} {vdd*0.9} {5u + 3*period + 5.0n} {vdd*1.0}
+ {5u + 3*period + period/2 + 0.0n} {vdd*1.0} {5u + 3*period + period/2 + 0.5n} {vdd*0.9} {5u + 3*period + period/2 + 1.0n} {vdd*0.8} {5u + 3*period + period/2 + 1.5n} {vdd*0.7} {5u + 3*period + period/2 + 2.0n} {vdd*0.6} {5u + 3*period + period/2 + 2.5n} {vdd*0.5} {5u + 3*period + period/2 + 3.0n} {vdd*0.4} {5u + 3*period + period/2 + 3.5n} {vdd*0.3} {5u + 3*period + period/2 + 4.0n} {vdd*0.2} {5u + 3*period + period/2 + 4.5n} {vdd*0.1} {5u + 3*period + period/2 + 5.0n} {vdd*0.0}
+ {5u + 4*period + 0.5n} {vdd*0.1} {5u + 4*period + 1.0n} {vdd*0.2} {5u + 4*period + 1.5n} {vdd*0.3} {5u + 4*period + 2.0n} {vdd*0.4} {5u + 4*period + 2.5n} {vdd*0.5} {5u + 4*period + 3.0n} {vdd*0.6} {5u + 4*period + 3.5n} {vdd*0.7} {5u + 4*period + 4.0n} {vdd*0.8} {5u + 4*period + 4.5n} {vdd*0.9} {5u + 4*period + 5.0n} {vdd*1.0}
+ {5u + 4*period + period/2 + 0.0n} {vdd*1.0} {5u + 4*period + period/2 + 0.5n} {vdd*0.9} {5u + 4*period + period/2 + 1.0n} {vdd*0.8} {5u + 4*period + period/2 + 1.5n} {vdd*0.7} {5u + 4*period + period/2 + 2.0n} {vdd*0.6} {5u + 4*period + period/2 + 2.5n} {vdd*0.5} {5u + 4*period + period/2 + 3.0n} {vdd*0.4} {5u + 4*period + period/2 + 3.5n} {vdd*0.3} {5u + 4*period + period/2 + 4.0n} {vdd*0.2} {5u + 4*period + period/2 + 4.5n} {vdd*0.1} {5u + 4*period + period/2 + 5.0n} {vdd*0.0})
Rsource src OUT 1k
.ends bench_clock_burst

* 500 HZ LOW-PASS RESISTOR
* 758 kOhm of res_xhigh_po against 420 pF, as eight 94.7 kOhm segments of 1.41 um width that
* the datasheet's filter draws in series. The body tracks to its nominal within the heads' 0.1%.
* ngspice drops the temperature coefficient of the kit's body, whose resistance is an expression
* of its own voltage, and gives it no noise. So each segment has two resistors across it: one of
* the nominal body with the kit's own tc1 (it follows the corner's sheet resistance), tc2 and
* tnom, which makes the body's 4kTR noise at the deck's temperature, and a noiseless one of minus
* the nominal body, which takes the kit's silent copy back out. Both sit across the segment
* because a node between a resistor and its negative has no conductance of its own, and the
* transient then stops with a step too small at the first clock edge.
.subckt lowpass_500 IN OUT SUB
.param segment_body={sw_sky130_fd_pr__res_xhigh_po_rs*(64.2 - 0.0592)/(1.41 - 0.056 + 2*sw_polycd)}
.model xhigh_body r tc1={-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2=2.7e-6 tnom=25
XR1 IN n1 SUB sky130_fd_pr__res_xhigh_po w=1.41 l=64.2
Rbody1 IN n1 xhigh_body r={segment_body}
Rcancel1 IN n1 r={-segment_body} noisy=0
XR2 n1 n2 SUB sky130_fd_pr__res_xhigh_po w=1.41 l=64.2
Rbody2 n1 n2 xhigh_body r={segment_body}
Rcancel2 n1 n2 r={-segment_body} noisy=0
XR3 n2 n3 SUB sky130_fd_pr__res_xhigh_po w=1.41 l=64.2
Rbody3 n2 n3 xhigh_body r={segment_body}
Rcancel3 n2 n3 r={-segment_body} noisy=0
XR4 n3 n4 SUB sky130_fd_pr__res_xhigh_po w=1.41 l=64.2
Rbody4 n3 n4 xhigh_body r={segment_body}
Rcancel4 n3 n4 r={-segment_body} noisy=0
XR5 n4 n5 SUB sky130_fd_pr__res_xhigh_po w=1.41 l=64.2
Rbody5 n4 n5 xhigh_body r={segment_body}
Rcancel5 n4 n5 r={-segment_body} noisy=0
XR6 n5 n6 SUB sky130_fd_pr__res_xhigh_po w=1.41 l=64.2
Rbody6 n5 n6 xhigh_body r={segment_body}
Rcancel6 n5 n6 r={-segment_body} noisy=0
XR7 n6 n7 SUB sky130_fd_pr__res_xhigh_po w=1.41 l=64.2
Rbody7 n6 n7 xhigh_body r={segment_body}
Rcancel7 n6 n7 r={-segment_body} noisy=0
XR8 n7 OUT SUB sky130_fd_pr__res_xhigh_po w=1.41 l=64.2
Rbody8 n7 OUT xhigh_body r={segment_body}
Rcancel8 n7 OUT r={-segment_body} noisy=0
.ends lowpass_500
