* phase buffer delay and edges on a tap, with flop clock pins or a plain capacitor as load
.include corner.inc
.include params.inc

.options method=gear gmin=1e-10 rshunt=1e9 itl4=100
vdd VDD 0 {vdd}
vss VSS 0 0

* tap with 20 ps edges through the source resistance, shared with a detector buffer as in the line
* (kit inverters here stall ngspice's step at some corners)
vsrc src 0 pulse(0 {vdd} 100p {edge} {edge} {period/2-edge} {period})
rtap src tap {200*rscale}
xdet VDD VSS tap detout detector_buffer
xpb VDD VSS tap out phase_buffer

* flop clock pins with D low and QN open
.if (flops > 0)
xf0 VSS VDD out VSS qn0 DFFHQNx1_ASAP7_75t_L
.endif
.if (flops > 1)
xf1 VSS VDD out VSS qn1 DFFHQNx1_ASAP7_75t_L
.endif
.if (flops > 2)
xf2 VSS VDD out VSS qn2 DFFHQNx1_ASAP7_75t_L
.endif
.if (flops > 3)
xf3 VSS VDD out VSS qn3 DFFHQNx1_ASAP7_75t_L
.endif
.if (flops > 4)
xf4 VSS VDD out VSS qn4 DFFHQNx1_ASAP7_75t_L
.endif
.if (flops > 5)
xf5 VSS VDD out VSS qn5 DFFHQNx1_ASAP7_75t_L
.endif
.if (flops > 6)
xf6 VSS VDD out VSS qn6 DFFHQNx1_ASAP7_75t_L
.endif
.if (flops > 7)
xf7 VSS VDD out VSS qn7 DFFHQNx1_ASAP7_75t_L
.endif

* cextra scales with the corner, while cfit is a fitted value that already belongs to it
.if (cextra > 0)
cx out 0 {cextra*cscale}
.endif
.if (wires == 1)
cwo out 0 {0.15f*cscale*wire_scale}
cwt tap 0 {0.15f*cscale*wire_scale}
.endif
.if (cfit > 0)
cfit out 0 {cfit}
.endif

.meas tran pb_tdr trig v(tap) val='vdd/2' rise=2 targ v(out) val='vdd/2' rise=2
.meas tran pb_tdf trig v(tap) val='vdd/2' fall=2 targ v(out) val='vdd/2' fall=2
.meas tran pb_tr trig v(out) val='0.1*vdd' rise=2 targ v(out) val='0.9*vdd' rise=2
.meas tran pb_tf trig v(out) val='0.9*vdd' fall=2 targ v(out) val='0.1*vdd' fall=2

* a 1 ps step limit stalls the flop decks in ngspice, while 1.5 ps runs and moves delays by 0.1 ps
.tran 0.5p {100p+3*period} 0 1.5p
.end
