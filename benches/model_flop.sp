* phase buffer load: eight (or seven) flop clock pins and 2 fF against one capacitor
.include corner.inc
.include model_flop.par

vdd VDD 0 {vdd}
vss VSS 0 0
vsrc src 0 pulse(0 {vdd} 50p 20p 20p {period/2-20p} {period})
rsrc src tap {200*rscale}
ctap tap 0 {0.15f*cscale*wire_scale}

* real load
xreal VDD VSS tap real phase_buffer
xf0 VSS VDD real VSS qn0 DFFHQNx1_ASAP7_75t_L
xf1 VSS VDD real VSS qn1 DFFHQNx1_ASAP7_75t_L
xf2 VSS VDD real VSS qn2 DFFHQNx1_ASAP7_75t_L
xf3 VSS VDD real VSS qn3 DFFHQNx1_ASAP7_75t_L
xf4 VSS VDD real VSS qn4 DFFHQNx1_ASAP7_75t_L
xf5 VSS VDD real VSS qn5 DFFHQNx1_ASAP7_75t_L
xf6 VSS VDD real VSS qn6 DFFHQNx1_ASAP7_75t_L
.if (pins == 8)
xf7 VSS VDD real VSS qn7 DFFHQNx1_ASAP7_75t_L
.endif
cwire real 0 {2f*cscale+0.15f*cscale*wire_scale}

* trial capacitors
xt1 VDD VSS tap t1 phase_buffer
xt2 VDD VSS tap t2 phase_buffer
xt3 VDD VSS tap t3 phase_buffer
xt4 VDD VSS tap t4 phase_buffer
ct1 t1 0 {trial1}
ct2 t2 0 {trial2}
ct3 t3 0 {trial3}
ct4 t4 0 {trial4}

.options method=trap klu
.tran 1p {50p+2.5*period} 0 2p
.meas tran real_r trig v(tap) val='vdd/2' rise=2 targ v(real) val='vdd/2' rise=2
.meas tran real_f trig v(tap) val='vdd/2' fall=1 targ v(real) val='vdd/2' fall=1
.meas tran t1_r trig v(tap) val='vdd/2' rise=2 targ v(t1) val='vdd/2' rise=2
.meas tran t1_f trig v(tap) val='vdd/2' fall=1 targ v(t1) val='vdd/2' fall=1
.meas tran t2_r trig v(tap) val='vdd/2' rise=2 targ v(t2) val='vdd/2' rise=2
.meas tran t2_f trig v(tap) val='vdd/2' fall=1 targ v(t2) val='vdd/2' fall=1
.meas tran t3_r trig v(tap) val='vdd/2' rise=2 targ v(t3) val='vdd/2' rise=2
.meas tran t3_f trig v(tap) val='vdd/2' fall=1 targ v(t3) val='vdd/2' fall=1
.meas tran t4_r trig v(tap) val='vdd/2' rise=2 targ v(t4) val='vdd/2' rise=2
.meas tran t4_f trig v(tap) val='vdd/2' fall=1 targ v(t4) val='vdd/2' fall=1
.end
