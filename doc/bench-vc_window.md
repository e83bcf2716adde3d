# VC window comparators

`vc_window` holds two clocked comparators that tell the control logic when VC has left the control window. VC_LOW is high when VC is below VLO and VC_HIGH is high when VC is above VHI. Both decide on every rising edge of CLK (CLK_DIV4, 400 MHz at a 1.6 GHz core clock) and hold their result until the next one.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| CLK | in | CLK_DIV4, evaluates while high |
| VC | in | loop-filter node |
| VLO, VHI | in | window limits from the bias divider (0.42 and 0.58 VDD) |
| VC_LOW | out | 1 when VC < VLO |
| VC_HIGH | out | 1 when VC > VHI |

## Design

Each comparator is a StrongARM stage followed by two inverters and a NOR set-reset latch, then an output inverter. The StrongARM's outputs are precharged high while CLK is low, and the side whose input is higher pulls its output low when CLK rises. The inverters keep the latch off the race nodes. In the first version the StrongARM drove a NAND latch directly, and the latch's state changed the load on the race nodes enough to shift both thresholds by 2 to 4 mV towards the previous decision. With the inverters the shift is gone (see the results).

| Devices | Fins | Reason |
|---|---|---|
| input pair | 32 each | offset, 3.75 mV sigma for the pair |
| tail | 8 | |
| cross-coupled NMOS / PMOS | 8 / 4 | their mismatch is divided by the pair's gain |
| precharge PMOS | 2 | |
| inverters, latch, output | 2 to 4 | logic |

Every comparator input goes through a 400 kOhm resistor (times `rscale`) to a 25 fF capacitor (times `cscale`) at the gate. When the tail switches, the input pair's gate capacitance pulls charge from its inputs. Without the filter the gates moved by more than 100 mV, and the difference between the impedance of VC (the loop capacitor) and of the reference divider turned that into an offset of tens of millivolts. The 25 fF holds the kick at the gate to about 20 mV, and the 10 ns time constant lets very little of the charge reach the loop capacitor before the opposite kick at the end of evaluation returns it. The reference inputs get the same resistor and capacitor as the VC inputs, so the two sides of each comparator see the same kick.

## Testbench

`benches/vc_window.py` clocks the cell at 400 MHz from a pulse with 20 ps edges through `INVx1` and `INVx2`. VLO and VHI come from a resistor divider of about 100 kOhm in all, standing in for the bias block's divider, and VC is the 0.5 pF loop capacitor (times `cscale`). Each output carries 1 fF. Every run covers 16 clock cycles, so the 10 ns input filters settle, and reads the outputs a quarter period before the last edge.

- Thresholds: VC is set through 1 kOhm and bisected, 10 steps over VLO or VHI plus or minus 30 mV (60 uV resolution).
- Kickback: VC starts at its operating point and is then held only through 1 GOhm, so every kick stays on the loop capacitor. The figure is the largest excursion of VC in the last clock period from its value at the start of that period, taken at VC = VLO, VMID and VHI.
- Offset: this is an estimate, not a mismatch run. Each matched pair contributes sqrt(2) x 15 mV / sqrt(nfin), referred to the input by its simulated sensitivity. For that, the threshold of the low comparator is found again with one device of the pair moved by 10 mV (`delvtrand`), for the input pair, the cross-coupled NMOS, the cross-coupled PMOS and the output precharge devices. The contributions add in root-sum-square. The input pair's sensitivity also checks the method, because it must come out near 1.
- `pull_in_mv` is the 3 sigma offset plus the kickback. The usable window is VLO + `pull_in_mv` to VHI - `pull_in_mv`.

```
make vc-window-bench CORNER=tt      # or: .venv/bin/python benches/vc_window.py --corner tt
.venv/bin/python benches/vc_window.py --corner ss --quick   # skips the sensitivity runs
```

## Results (schematic)

| Figure | tt (0.70 V, 25 C) | ss (0.665 V, 105 C) | ff (0.735 V, 0 C) |
|---|---|---|---|
| `thr_lo_mv_error` (mV) | -0.03 | -0.09 | +0.03 |
| `thr_hi_mv_error` (mV) | -0.03 | -0.09 | +0.03 |
| `kickback_uv` (uV) | 123 | 75 | 234 |
| kick at the comparator gate (mV) | 20.6 | 16.1 | 28.9 |
| input pair sigma (mV) | 3.74 | 3.75 (fins only) | 3.75 (fins only) |
| cross-coupled NMOS sigma (mV) | 0.75 | | |
| cross-coupled PMOS sigma (mV) | 0.50 | | |
| precharge sigma (mV) | below 0.06 | | |
| `offset_3sigma_mv` (mV) | 11.52 | 11.25 | 11.25 |
| `pull_in_mv` (mV) | 11.65 | 11.32 | 11.48 |

The threshold errors are within two bisection steps (0.06 mV each) at every corner. The offset is dominated by the input pair, whose simulated sensitivity came out at 1.00, which confirms the method. The cross-coupled devices add less than 1 mV sigma each. The precharge devices moved the threshold by less than one bisection step, so their share is below 0.06 mV. The pull-in of 11.7 mV at tt is inside the 20 mV first-cut pull-in that the line testbench uses, so the range rows measured at VLO + 20 mV and VHI - 20 mV stay inside the usable window. The kickback is largest at ff (234 uV), where the tail swings furthest, and still adds only 0.23 mV to the pull-in. With a delay gain near 3 /V, 234 uV on VC moves the line delay by about 0.07 %, or 0.4 ps at 625 ps, which is close to the 0.5 ps that the static-error budget gives leakage and kickback together.

The ss and ff columns were run with `--quick`, so their offset is the input pair's fin estimate alone. The kickback figure is the largest of the three VC values. In the first version it grew with VC (95, 107 and 123 uV at VLO, VMID and VHI at tt), because the tail node sits higher before each evaluation and so swings further.

## Run time

The full run is 75 simulations and took 14 minutes on one thread at tt on a shared machine, and a `--quick` run is 27 simulations. The `--quick` runs took 5.3 minutes at ss and 4.6 minutes at ff.

## Earlier results

The first version, with the NAND latch on the race nodes, gave `thr_lo_mv_error` = -1.85 mV and `thr_hi_mv_error` = +4.13 mV at tt. A version with only a 40 kOhm resistor on VC and no gate capacitors never flipped within 30 mV of VLO or VHI, because the tail kick pulled both gates down by more than 100 mV and recovered at different rates on the two sides.
