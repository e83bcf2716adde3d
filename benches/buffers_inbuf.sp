* input buffer duty cycle and delay on the core clock
.include corner.inc
.include params.inc

.options method=gear gmin=1e-10 rshunt=1e9 itl4=100
vdd VDD 0 {vdd}
vss VSS 0 0

* clock with 20 ps edges through two kit inverters
vsrc src 0 pulse(0 {vdd} 100p {edge} {edge} {period/2-edge} {period})
xdrv VSS VDD src clkb INVx2_ASAP7_75t_L
xdrv2 VSS VDD clkb clk INVx2_ASAP7_75t_L
xin VDD VSS clk out inbuf
cwi clk 0 {0.15f*cscale*wire_scale}

* dummy cell input, divider clock and PFD CKB, estimated as one capacitor
cl out 0 {cload*cscale}
cwo out 0 {0.15f*cscale*wire_scale}

.meas tran clk_high trig v(clk) val='vdd/2' rise=3 targ v(clk) val='vdd/2' fall=3
.meas tran clk_per trig v(clk) val='vdd/2' rise=3 targ v(clk) val='vdd/2' rise=4
.meas tran out_high trig v(out) val='vdd/2' rise=3 targ v(out) val='vdd/2' fall=3
.meas tran out_per trig v(out) val='vdd/2' rise=3 targ v(out) val='vdd/2' rise=4
.meas tran ib_tdr trig v(clk) val='vdd/2' rise=3 targ v(out) val='vdd/2' rise=3
.meas tran ib_tdf trig v(clk) val='vdd/2' fall=3 targ v(out) val='vdd/2' fall=3
.meas tran ib_tr trig v(out) val='0.1*vdd' rise=3 targ v(out) val='0.9*vdd' rise=3
.meas tran ib_tf trig v(out) val='0.9*vdd' fall=3 targ v(out) val='0.1*vdd' fall=3

.tran 0.5p {100p+5*period} 0 1.5p
.end
