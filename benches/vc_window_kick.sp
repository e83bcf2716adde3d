* VC window comparators: kickback onto the loop capacitor and supply power
* corner.inc: models and corner parameters; cells.inc: kit cells and the cell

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

* VC starts at the set value and is then held by the loop capacitor, so every
* kick stays on it as in the loop. 10 Meg (5 us with C_LF) rather than more,
* because the input pairs' gate leakage would move VC off the set value.
CLF VC 0 {c_lf*cscale}
VSET SET 0 0.35
RSET SET VC 10meg

XW VDD VSS CLK VC VLO VHI OUT_LO OUT_HI vc_window
CLL OUT_LO 0 {1f*cscale}
CLH OUT_HI 0 {1f*cscale}

* 16 periods at VLO, VMID and VHI; kick over the last period, power over the last four
.control
op
set vdd = $&v(vdd)
set ref_lo = $&v(vlo)
set ref_mid = $&v(vmid)
set ref_hi = $&v(vhi)
setplot const
destroy all
let refs = vector(3)
let refs[0] = $ref_lo
let refs[1] = $ref_mid
let refs[2] = $ref_hi
let index = 0
foreach at lo mid hi
  let level = refs[index]
  let index = index + 1
  alter vset dc = $&level
  tran 2p 40.2n
  meas tran vstart find v(vc) at=37.7n
  meas tran vmax max v(vc) from=37.7n to=40.2n
  meas tran vmin min v(vc) from=37.7n to=40.2n
  meas tran gmax max v(xw.vci_lo) from=37.7n to=40.2n
  meas tran gmin min v(xw.vci_lo) from=37.7n to=40.2n
  meas tran supply avg i(vdd) from=30.2n to=40.2n
  let kick = max(vmax - vstart, vstart - vmin)
  let gate = gmax - gmin
  let power = -supply * $vdd
  echo "kick_$at = $&kick"
  echo "gate_kick_$at = $&gate"
  echo "power_$at = $&power"
  setplot const
  destroy all
end
.endc
.end
