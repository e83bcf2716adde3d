* model: noise current of the cell and buffers held at points along their rising-path transition
.include corner.inc
.include noise_op.par

vdd VDD 0 {vdd}
vss VSS 0 0

* bias, VC and band as in lock, noiseless so that each block shows its own devices
vc vc 0 {vc}
vcp vcp 0 {vcp}
vbn vbn 0 {vbn}
vbp vbp 0 {vbp}
vb0 b0 0 {vdd*b0}
vb1 b1 0 {vdd*b1}
vb2 b2 0 {vdd*b2}

* Each node is read on its own copy of the block. The input is held by a source, the node read
* is held at its transient voltage through a 1 H choke, which sets the DC point and is open in the
* noise run, and the block's other node is held by a source. A choked inner node would otherwise
* pass its own noise on to the output through the second stage's gain, which in the transient is
* the inner node's own timing error and is counted there. The injection source on the node read
* makes inoise that node's noise current.
vin_inbuf in_inbuf 0 0
xinbuf_mid VDD VSS in_inbuf out_inbuf_mid inbuf
lmid_inbuf xinbuf_mid.mid hold_mid_inbuf 1
vmid_inbuf hold_mid_inbuf 0 0
vouthard_inbuf out_inbuf_mid 0 0
imid_inbuf 0 xinbuf_mid.mid dc 0 ac 1
xinbuf_out VDD VSS in_inbuf out_inbuf inbuf
vmidhard_inbuf xinbuf_out.mid 0 0
lout_inbuf out_inbuf hold_out_inbuf 1
vout_inbuf hold_out_inbuf 0 0
iout_inbuf 0 out_inbuf dc 0 ac 1

vin_cell in_cell 0 0
xcell_mid VDD VSS in_cell out_cell_mid vc vcp vbn vbp b0 b1 b2 delay_cell
lmid_cell xcell_mid.x hold_mid_cell 1
vmid_cell hold_mid_cell 0 0
vouthard_cell out_cell_mid 0 0
imid_cell 0 xcell_mid.x dc 0 ac 1
xcell_out VDD VSS in_cell out_cell vc vcp vbn vbp b0 b1 b2 delay_cell
vmidhard_cell xcell_out.x 0 0
lout_cell out_cell hold_out_cell 1
vout_cell hold_out_cell 0 0
iout_cell 0 out_cell dc 0 ac 1

vin_phase in_phase 0 0
xphase_mid VDD VSS in_phase out_phase_mid phase_buffer
lmid_phase xphase_mid.mid hold_mid_phase 1
vmid_phase hold_mid_phase 0 0
vouthard_phase out_phase_mid 0 0
imid_phase 0 xphase_mid.mid dc 0 ac 1
xphase_out VDD VSS in_phase out_phase phase_buffer
vmidhard_phase xphase_out.mid 0 0
lout_phase out_phase hold_out_phase 1
vout_phase hold_out_phase 0 0
iout_phase 0 out_phase dc 0 ac 1

vin_detector in_detector 0 0
xdetector_mid VDD VSS in_detector out_detector_mid detector_buffer
lmid_detector xdetector_mid.mid hold_mid_detector 1
vmid_detector hold_mid_detector 0 0
vouthard_detector out_detector_mid 0 0
imid_detector 0 xdetector_mid.mid dc 0 ac 1
xdetector_out VDD VSS in_detector out_detector detector_buffer
vmidhard_detector xdetector_out.mid 0 0
lout_detector out_detector hold_out_detector 1
vout_detector hold_out_detector 0 0
iout_detector 0 out_detector dc 0 ac 1

* Without rshunt the operating point at some held points is false and ngspice still goes on
* (a node at -14 kV at ff), so every point is also checked on its supply and input currents.
.options rshunt=1e9

* One point per kick time. Each noise run appends its spectrum to the node's file, so a file
* holds the points in order. noise leaves the integrated plot current and the spectrum in the
* one before it, hence setplot previous.
.control
set appendwrite
let point = 0
while point < point_count
  set index = $&point
  let value = in_inbuf_$index
  alter vin_inbuf dc = value
  let value = mid_inbuf_$index
  alter vmid_inbuf dc = value
  alter vmidhard_inbuf dc = value
  let value = out_inbuf_$index
  alter vout_inbuf dc = value
  alter vouthard_inbuf dc = value
  let value = in_cell_$index
  alter vin_cell dc = value
  let value = mid_cell_$index
  alter vmid_cell dc = value
  alter vmidhard_cell dc = value
  let value = out_cell_$index
  alter vout_cell dc = value
  alter vouthard_cell dc = value
  let value = in_phase_$index
  alter vin_phase dc = value
  let value = mid_phase_$index
  alter vmid_phase dc = value
  alter vmidhard_phase dc = value
  let value = out_phase_$index
  alter vout_phase dc = value
  alter vouthard_phase dc = value
  let value = in_detector_$index
  alter vin_detector dc = value
  let value = mid_detector_$index
  alter vmid_detector dc = value
  alter vmidhard_detector dc = value
  let value = out_detector_$index
  alter vout_detector dc = value
  alter vouthard_detector dc = value
  op
  let supply = abs(i(vdd))
  let inputs = abs(i(vin_inbuf)) + abs(i(vin_cell)) + abs(i(vin_phase)) + abs(i(vin_detector))
  if supply > 5m
    echo "error: point $index draws $&supply A from VDD"
  end
  if inputs > 1u
    echo "error: point $index draws $&inputs A at the held inputs"
  end
  destroy all
  noise v(xinbuf_mid.mid) imid_inbuf dec 5 1meg 10g
  setplot previous
  wrdata noise_inbuf_mid.txt inoise_spectrum
  destroy all
  noise v(out_inbuf) iout_inbuf dec 5 1meg 10g
  setplot previous
  wrdata noise_inbuf_out.txt inoise_spectrum
  destroy all
  noise v(xcell_mid.x) imid_cell dec 5 1meg 10g
  setplot previous
  wrdata noise_cell_mid.txt inoise_spectrum
  destroy all
  noise v(out_cell) iout_cell dec 5 1meg 10g
  setplot previous
  wrdata noise_cell_out.txt inoise_spectrum
  destroy all
  noise v(xphase_mid.mid) imid_phase dec 5 1meg 10g
  setplot previous
  wrdata noise_phase_mid.txt inoise_spectrum
  destroy all
  noise v(out_phase) iout_phase dec 5 1meg 10g
  setplot previous
  wrdata noise_phase_out.txt inoise_spectrum
  destroy all
  noise v(xdetector_mid.mid) imid_detector dec 5 1meg 10g
  setplot previous
  wrdata noise_detector_mid.txt inoise_spectrum
  destroy all
  noise v(out_detector) iout_detector dec 5 1meg 10g
  setplot previous
  wrdata noise_detector_out.txt inoise_spectrum
  destroy all
  let point = point + 1
end
.endc
.end
