* VC window comparators: decisions in steady state about the static trip points
* corner.inc: models and corner parameters; cells.inc: kit cells and the cell;
* trips.inc: trip_lo and trip_hi, the static trip points (V)

.include corner.inc
.include cells.inc
.include seed.inc
.include trips.inc
.param delta=0
.options method=trap

* supplies: the comparators alone on VDD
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

* one cell with VC at the low trip point plus delta, one at the high
CLFL VCL 0 {c_lf*cscale}
VSETL SETL 0 {trip_lo+delta}
RSETL SETL VCL 1k
XL VDD VSS CLK VCL VLO VHI OUT_LL OUT_LH vc_window
CLFH VCH 0 {c_lf*cscale}
VSETH SETH 0 {trip_hi+delta}
RSETH SETH VCH 1k
XH VDD VSS CLK VCH VLO VHI OUT_HL OUT_HH vc_window
CLLL OUT_LL 0 {1f*cscale}
CLLH OUT_LH 0 {1f*cscale}
CLHL OUT_HL 0 {1f*cscale}
CLHH OUT_HH 0 {1f*cscale}

* Each delta runs 80 periods, about four time constants of the input filters at
* ss, and prints the outputs averaged over the last 20 as a fraction of VDD
* (the share of decisions that read VC low, or VC high).
.control
foreach delta -0.00075 -0.00025 0.00025 0.00075
  alterparam delta=$delta
  reset
  tran 2p 200.2n
  meas tran low avg v(out_ll) from=150.2n to=200.2n
  meas tran high avg v(out_hh) from=150.2n to=200.2n
  meas tran top max v(vdd)
  let low = low / top
  let high = high / top
  echo "steady_lo_at = $delta $&low"
  echo "steady_hi_at = $delta $&high"
  setplot const
  destroy all
end
.endc
.end
