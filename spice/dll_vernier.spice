* ishphaselock line V channel: line V, detector, pump, loop filter, retiming and window

.subckt dll_vernier VDD VSS CK EN RST PRESET PRESETB PUMP_EN B0 B1 B2 VC
+ P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16
+ CLK_DIV4 VBP VBPC VBN VBNC VBNX VBPX VLO VHI VMIDV
+ DET0 DET1 DET2 DET3 DET4 DET5 VC_LOW VC_HIGH

* Line V's clock and its divider's reset. While EN is low the gate holds GCK low and RSTV high,
* so nothing on GCK switches and the divider restarts from reset.
xgate VDD VSS CK EN RST GCK RSTV clock_gate

* line V, replica and buffers
xline VDD VSS GCK VC VBNX VBPX B0 B1 B2
+ P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 line_v

* detector: tap 15 plays the main line's tap 16, and the load cell's tap 16 its tap 17
xsampler VDD VSS Q0 Q1 Q4 Q6 Q8 Q11 Q15 Q16 S4 S6 S8 S12 EARLY LATE BLKUP BLKDN tap_sampler
xpfd VDD VSS Q0 Q15 GCK PUMP_EN BLKUP BLKDN UP UPB DN DNB pfd

* Dummy loads as in the main core. Q1's trim is the main one, which puts LATE's edge at 15T/14
* to within the small change in stage delay.
cdq1 Q1 VSS {3f*cscale}
cdq2 Q2 VSS {1f*cscale}
cdq3 Q3 VSS {1f*cscale}
cdq5 Q5 VSS {1f*cscale}
cdq7 Q7 VSS {1f*cscale}
cdq9 Q9 VSS {1f*cscale}
cdq10 Q10 VSS {1f*cscale}
cdq12 Q12 VSS {1f*cscale}
cdq13 Q13 VSS {1f*cscale}
cdq14 Q14 VSS {1f*cscale}

* Line V's pump takes its mirror gates through the sleep switches, so while EN is low its
* mirrors, amplifier, trim and shaping tails draw nothing.
xsleep VDD VSS EN VBN VBP VBNS VBPS pump_sleep

* pump presets from VMIDV, never from VMID, which sets VLO and VHI
xcp VDD VSS UP UPB DN DNB VC VBPS VBPC VBNS VBNC PRESET PRESETB VMIDV cp
clf VC VSS {c_lf_v*cscale}

* Retiming flops in a second divider on the gated clock. It restarts from reset at each enable in
* any phase against the main divider, so DET can change up to three core periods after CLK_DIV4,
* still a period ahead of the controller's next edge. Its own CLK_DIV4 output drives nothing.
xdiv VDD VSS GCK RSTV S4 S6 S8 S12 EARLY LATE CLK_DIV4_UNUSED DET0 DET1 DET2 DET3 DET4 DET5 div4
xwindow VDD VSS CLK_DIV4 VC VLO VHI VC_LOW VC_HIGH vc_window

* wire load on every local net
cw_gck GCK VSS {0.15f*cscale*wire_scale}
cw_rstv RSTV VSS {0.15f*cscale*wire_scale}
cw_up UP VSS {0.15f*cscale*wire_scale}
cw_upb UPB VSS {0.15f*cscale*wire_scale}
cw_dn DN VSS {0.15f*cscale*wire_scale}
cw_dnb DNB VSS {0.15f*cscale*wire_scale}
cw_blkup BLKUP VSS {0.15f*cscale*wire_scale}
cw_blkdn BLKDN VSS {0.15f*cscale*wire_scale}
cw_s4 S4 VSS {0.15f*cscale*wire_scale}
cw_s6 S6 VSS {0.15f*cscale*wire_scale}
cw_s8 S8 VSS {0.15f*cscale*wire_scale}
cw_s12 S12 VSS {0.15f*cscale*wire_scale}
cw_early EARLY VSS {0.15f*cscale*wire_scale}
cw_late LATE VSS {0.15f*cscale*wire_scale}
cw_clk_div4_unused CLK_DIV4_UNUSED VSS {0.15f*cscale*wire_scale}
cw_q0 Q0 VSS {0.15f*cscale*wire_scale}
cw_q1 Q1 VSS {0.15f*cscale*wire_scale}
cw_q2 Q2 VSS {0.15f*cscale*wire_scale}
cw_q3 Q3 VSS {0.15f*cscale*wire_scale}
cw_q4 Q4 VSS {0.15f*cscale*wire_scale}
cw_q5 Q5 VSS {0.15f*cscale*wire_scale}
cw_q6 Q6 VSS {0.15f*cscale*wire_scale}
cw_q7 Q7 VSS {0.15f*cscale*wire_scale}
cw_q8 Q8 VSS {0.15f*cscale*wire_scale}
cw_q9 Q9 VSS {0.15f*cscale*wire_scale}
cw_q10 Q10 VSS {0.15f*cscale*wire_scale}
cw_q11 Q11 VSS {0.15f*cscale*wire_scale}
cw_q12 Q12 VSS {0.15f*cscale*wire_scale}
cw_q13 Q13 VSS {0.15f*cscale*wire_scale}
cw_q14 Q14 VSS {0.15f*cscale*wire_scale}
cw_q15 Q15 VSS {0.15f*cscale*wire_scale}
cw_q16 Q16 VSS {0.15f*cscale*wire_scale}
.ends dll_vernier
