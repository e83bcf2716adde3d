* tap sampler at one line delay and input duty
.include corner.inc
.include params.inc

vdd VDD 0 {vdd}
vss VSS 0 0

* tap k rises k*delay/16 after tap 0, wrapped into the first period
.param edge=20p start=100p width={duty*period-edge}
.func first(k) {start + k*delay/16 - floor(k*delay/16/period)*period}
v0 s0 0 pulse(0 {vdd} {first(0)} {edge} {edge} {width} {period})
v1 s1 0 pulse(0 {vdd} {first(1)} {edge} {edge} {width} {period})
v4 s4 0 pulse(0 {vdd} {first(4)} {edge} {edge} {width} {period})
v6 s6 0 pulse(0 {vdd} {first(6)} {edge} {edge} {width} {period})
v8 s8 0 pulse(0 {vdd} {first(8)} {edge} {edge} {width} {period})
v12 s12 0 pulse(0 {vdd} {first(12)} {edge} {edge} {width} {period})
v16 s16 0 pulse(0 {vdd} {first(16)} {edge} {edge} {width} {period})
v17 s17 0 pulse(0 {vdd} {first(17)} {edge} {edge} {width} {period})

* taps through their source resistance and detector buffers
r0 s0 t0 {200*rscale}
r1 s1 t1 {200*rscale}
r4 s4 t4 {200*rscale}
r6 s6 t6 {200*rscale}
r8 s8 t8 {200*rscale}
r12 s12 t12 {200*rscale}
r16 s16 t16 {200*rscale}
r17 s17 t17 {200*rscale}
ct0 t0 0 {0.15f*cscale*wire_scale}
ct1 t1 0 {0.15f*cscale*wire_scale}
ct4 t4 0 {0.15f*cscale*wire_scale}
ct6 t6 0 {0.15f*cscale*wire_scale}
ct8 t8 0 {0.15f*cscale*wire_scale}
ct12 t12 0 {0.15f*cscale*wire_scale}
ct16 t16 0 {0.15f*cscale*wire_scale}
ct17 t17 0 {0.15f*cscale*wire_scale}
xb0 VDD VSS t0 q0 detector_buffer
xb1 VDD VSS t1 q1 detector_buffer
xb4 VDD VSS t4 q4 detector_buffer
xb6 VDD VSS t6 q6 detector_buffer
xb8 VDD VSS t8 q8 detector_buffer
xb12 VDD VSS t12 q12 detector_buffer
xb16 VDD VSS t16 q16 detector_buffer
xb17 VDD VSS t17 q17 detector_buffer

xs VDD VSS q0 q1 q4 q6 q8 q12 q16 q17 sampled4 sampled6 sampled8 sampled12 early late blkup blkdn
+ tap_sampler

* next stages: the PFD on Q0, Q16 and the blocks, retime pins on the rest, Q1 trimmed as in the core
xpfd VDD VSS q0 q16 VSS VSS blkup blkdn up upb dn dnb pfd
cq1 q1 0 {q1_load*cscale}
cr4 sampled4 0 {0.3f*cscale}
cr6 sampled6 0 {0.3f*cscale}
cr8 sampled8 0 {0.3f*cscale}
cr12 sampled12 0 {0.3f*cscale}
cre early 0 {0.3f*cscale}
crl late 0 {0.3f*cscale}
cw0 q0 0 {0.15f*cscale*wire_scale}
cw1 q1 0 {0.15f*cscale*wire_scale}
cw4 q4 0 {0.15f*cscale*wire_scale}
cw6 q6 0 {0.15f*cscale*wire_scale}
cw8 q8 0 {0.15f*cscale*wire_scale}
cw12 q12 0 {0.15f*cscale*wire_scale}
cw16 q16 0 {0.15f*cscale*wire_scale}
cw17 q17 0 {0.15f*cscale*wire_scale}
cws4 sampled4 0 {0.15f*cscale*wire_scale}
cws6 sampled6 0 {0.15f*cscale*wire_scale}
cws8 sampled8 0 {0.15f*cscale*wire_scale}
cws12 sampled12 0 {0.15f*cscale*wire_scale}
cwe early 0 {0.15f*cscale*wire_scale}
cwl late 0 {0.15f*cscale*wire_scale}
cwu blkup 0 {0.15f*cscale*wire_scale}
cwd blkdn 0 {0.15f*cscale*wire_scale}
cwp1 up 0 {0.15f*cscale*wire_scale}
cwp2 upb 0 {0.15f*cscale*wire_scale}
cwp3 dn 0 {0.15f*cscale*wire_scale}
cwp4 dnb 0 {0.15f*cscale*wire_scale}

* slave latches start resolved, and the charge tolerance is at these nodes' scale (see the loop deck)
.ic v(xs.f4s)={vdd} v(xs.f6s)={vdd} v(xs.f8s)={vdd} v(xs.f12s)={vdd} v(xs.f16s)={vdd} v(xs.f17s)={vdd}

* Gear, because trap's step collapses at tap 0's source with ss transistors and low passives
.options method=gear chgtol=1e-17
.tran 1p {start + 2.9*period} 0 12.5p

* every output read 0.6 periods after the second and third tap 0 edges
.meas tran s4_a find v(sampled4) at={start + 1.6*period}
.meas tran s6_a find v(sampled6) at={start + 1.6*period}
.meas tran s8_a find v(sampled8) at={start + 1.6*period}
.meas tran s12_a find v(sampled12) at={start + 1.6*period}
.meas tran early_a find v(early) at={start + 1.6*period}
.meas tran late_a find v(late) at={start + 1.6*period}
.meas tran blkup_a find v(blkup) at={start + 1.6*period}
.meas tran blkdn_a find v(blkdn) at={start + 1.6*period}
.meas tran s4_b find v(sampled4) at={start + 2.6*period}
.meas tran s6_b find v(sampled6) at={start + 2.6*period}
.meas tran s8_b find v(sampled8) at={start + 2.6*period}
.meas tran s12_b find v(sampled12) at={start + 2.6*period}
.meas tran early_b find v(early) at={start + 2.6*period}
.meas tran late_b find v(late) at={start + 2.6*period}
.meas tran blkup_b find v(blkup) at={start + 2.6*period}
.meas tran blkdn_b find v(blkdn) at={start + 2.6*period}
.end
