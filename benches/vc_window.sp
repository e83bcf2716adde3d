* VC window comparators: trip points of VC_LOW and VC_HIGH by bisection
* corner.inc: models and corner parameters; cells.inc: kit cells and the cell with delvtrand
* parameters; seed.inc: one delvtrand value per transistor

.include corner.inc
.include cells.inc
.include seed.inc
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

* VC on the loop capacitor, set through 1k
CLF VC 0 {c_lf*cscale}
VSET SET 0 0.35
RSET SET VC 1k

XW VDD VSS CLK VC VLO VHI OUT_LO OUT_HI vc_window
CLL OUT_LO 0 {1f*cscale}
CLH OUT_HI 0 {1f*cscale}

* Each step starts from the operating point at a new VC and reads the first
* decision, so the trip point carries no history of earlier decisions. The search
* is 9 steps over the reference plus or minus 16 mV (62.5 uV). A step limit of
* 5 ps or more stops the transient on a collapsed step at tt.
.control
op
set vdd = $&v(vdd)
set ref_lo = $&v(vlo)
set ref_hi = $&v(vhi)
echo "vlo = $ref_lo"
echo "vhi = $ref_hi"
setplot const
destroy all
let half = $vdd / 2
let refs = vector(2)
let refs[0] = $ref_lo
let refs[1] = $ref_hi
let index = 0
foreach side lo hi
  let ref = refs[index]
  let index = index + 1
  let low = ref - 0.016
  let high = ref + 0.016
  let moved_low = 0
  let moved_high = 0
  let undecided = 0
  strcmp flip $side lo
  let step = 0
  while step lt 9
    let mid = (low + high) / 2
    alter vset dc = $&mid
    tran 2p 2.55n
    meas tran out find v(out_$side) at=2.5n
    set level = $&out
    setplot const
    destroy all
    let out = $level
    let above = out lt half
    if $flip ne 0
      let above = out gt half
    end
    if abs(out - half) lt 0.3 * half
      let undecided = undecided + 1
    end
    if above
      let high = mid
      let moved_high = 1
    else
      let low = mid
      let moved_low = 1
    end
    let step = step + 1
  end
  let trip = (low + high) / 2
  echo "trip_$side = $&trip"
  echo "bracketed_$side = $&moved_low $&moved_high"
  echo "undecided_$side = $&undecided"
end
.endc
.end
