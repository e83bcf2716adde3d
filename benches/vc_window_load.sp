* VC window comparators: the charge they draw from VC after a step
.include corner.inc
.include params.inc

VDD VDD 0 {vdd}
VREF VREF 0 {vdd}
VSS VSS 0 0

* CLK_DIV4 at 400 MHz, 20 ps edges through a source resistance
VSRC SRC 0 PULSE(0 {vdd} 200p 20p 20p 1230p 2500p)
RCLK SRC CLK {200*rscale}
CWC CLK 0 {0.15f*cscale*wire_scale}

* window references, the bias block's divider scaled to about 100k
RD1 VREF VHI {42k*rscale}
RD2 VHI VMID {8k*rscale}
RD3 VMID VLO {8k*rscale}
RD4 VLO 0 {42k*rscale}
CWL VLO 0 {0.15f*cscale*wire_scale}
CWH VHI 0 {0.15f*cscale*wire_scale}

* Two cells on one clock. VC of the first steps by vc_step at step_at and VC of the second is
* held, so the difference of their currents is the step's own, without the clocked start that
* both cells make from the operating point.
VSTEP VCS 0 pwl(0 {vc0} {step_at} {vc0} {step_at+20p} {vc0+vc_step})
VHELD VCH 0 {vc0}
CWS VCS 0 {0.15f*cscale*wire_scale}
CWD VCH 0 {0.15f*cscale*wire_scale}
XS VDD VSS CLK VCS VLO VHI SLO SHI vc_window
XH VDD VSS CLK VCH VLO VHI HLO HHI vc_window
CSL SLO 0 {1f*cscale}
CSH SHI 0 {1f*cscale}
CHL HLO 0 {1f*cscale}
CHH HHI 0 {1f*cscale}

.options klu method=trap
.tran 2p {stop} 0 2p
.control
run
rusage time
set wr_singlescale
set numdgt=12
set wr_vecnames
wrdata vc_window_load.txt i(vstep) i(vheld) v(slo) v(shi) v(hlo) v(hhi)
.endc
.end
