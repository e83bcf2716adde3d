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

Each comparator is a StrongARM stage followed by two inverters and a NOR set-reset latch, then an output inverter. The StrongARM's outputs are precharged high while CLK is low, and the side whose input is higher pulls its output low when CLK rises. The inverters keep the latch off the race nodes, because a latch on those nodes shifts the thresholds towards the previous decision (see the earlier results).

The usable control window is VLO to VHI pulled in on each side by the comparators' offset and kickback, and every millivolt of pull-in is lost from every band, so the comparators are sized for a pull-in of 8 mV or less. The offset is set almost entirely by the input pair and the cross-coupled devices. At ss, moving one device's threshold by 10 mV moves the trip point by 10 mV for an input device, by 1.5 to 2.3 mV for a cross-coupled NMOS, by 0.8 to 0.9 mV for a cross-coupled PMOS and by less than 0.1 mV for a precharge device (`--sensitivity`, run below).

| Devices | Fins | Reason |
|---|---|---|
| input pair | 256 each | offset, 1.33 mV sigma for the pair |
| tail | 8 | |
| cross-coupled NMOS | 32 each | up to 0.87 mV sigma at the input |
| cross-coupled PMOS | 8 each | up to 0.70 mV sigma at the input |
| precharge PMOS | 2 | |
| inverters, latch, output | 2 to 4 | logic |

Together these give 1.57 mV sigma for the low comparator and 1.74 mV for the high one at ss (`sigma_lo_expected_mv`, `sigma_hi_expected_mv` from `.venv/bin/python benches/vc_window.py --corner ss --seeds 2 --sensitivity`), or 4.7 and 5.2 mV at 3 sigma.

Every comparator input goes through a 400 kOhm resistor (times `rscale`) to a 100 fF capacitor (times `cscale`) at the gate, and the reference inputs get the same filter as the VC inputs, so both sides of a comparator see the same kick. When the tail switches, the input pair's gate capacitance pulls charge from its inputs. The 100 fF holds that kick at the gate to 30 to 55 mV with the 256-fin pair, and the filter keeps VC's own kick to a few tenths of a millivolt. The filter's time constant is about 45 ns at tt and 60 ns at ss, so VC_LOW and VC_HIGH follow a step of VC with that lag, and they settle about 0.2 us after a preset of VC at ss.

Both comparators together draw about 5 uW at tt, within the 10 uW that the power budget gives them.

## Testbench

The decks are `benches/vc_window.sp` (trip points), `benches/vc_window_kick.sp` (kickback and power) and `benches/vc_window_steady.sp` (trip points in steady state). Each includes three small files that `benches/vc_window.py` writes into its run folder: the corner's header, the cell netlist with `delvtrand={dv_NAME}` on every transistor, and one value for each of those parameters. The script then runs the decks and measures.

In every deck, CLK is a 400 MHz pulse with 20 ps edges through 200 Ohm (times `rscale`), standing in for the divider's output. VLO and VHI come from a resistor divider of about 100 kOhm in all, standing in for the bias block's divider, VC sits on the loop capacitor (times `cscale`, 0.5 pF when the figures below were taken, 0.975 pF now), and each output carries 1 fF. The transient runs with trap and a 2 ps step limit, because with 5 ps the step collapsed at the clock edges at tt.

- Trip points: VC is set through 1 kOhm and bisected, 9 steps over VLO or VHI plus or minus 16 mV (62.5 uV). Each step starts from the operating point at its VC and reads the first decision, so the trip point carries no history of earlier decisions. A step whose output is not a logic level at the read time, or a trip point at an end of the span, fails the run.
- Mismatch: every one of the 50 transistors gets `delvtrand`, drawn as `numpy.random.default_rng(seed).standard_normal` in netlist order and scaled by 15 mV / sqrt(nfin). Seeds 1 to 10 are run, and a nominal run has every value at zero. The offset of a comparator is its trip point less its reference, and its sigma is the sample standard deviation over the 10 seeds.
- Kickback and power: VC starts at VLO, VMID or VHI and is then held only by the loop capacitor through 10 MOhm, so every kick stays on it as in the loop. Each run covers 16 clock periods, and the kick is the largest excursion of VC in the last period from its value at the start of that period. The power is the comparators' own supply over the last four periods at VMID, without the clock source and the reference divider.
- Steady state (`--steady`): Each decision leaves the two gates of a pair with slightly different charge, so a comparator that runs for many periods near its trip point does not trip exactly where a first decision does. Two cells run for 80 periods (about four filter time constants at ss) with VC at the nominal static trip points plus -0.75, -0.25, +0.25 and +0.75 mV. The share of decisions over the last 20 periods that read VC beyond the reference gives, by interpolation, the shift at which half of them do.

`pull_in_mv` of a comparator is its nominal offset (the static trip point less the reference, plus the steady-state shift when it was run), plus 3 sigma, plus the kickback. The bench prints the worse of the two comparators, and with several corners the worst corner as well. The usable window is VLO + `pull_in_mv` to VHI - `pull_in_mv`.

```
make vc-window-bench CORNER=tt      # one corner: .venv/bin/python benches/vc_window.py --corner tt
.venv/bin/python benches/vc_window.py --corner tt ss ff --steady
```

## Results (schematic)

Run: `.venv/bin/python benches/vc_window.py --corner tt ss ff --steady`. Offsets are in VC terms, the trip point less its reference.

| Figure | tt (0.70 V, 25 C) | ss (0.665 V, 105 C) | ff (0.735 V, 0 C) |
|---|---|---|---|
| static offset, low / high (mV) | -0.03 / -0.03 | -0.03 / +0.03 | -0.03 / +0.03 |
| steady-state shift, low / high (mV) | -0.21 / -0.30 | -0.50 / -0.50 | 0.00 / 0.00 |
| offset mean over seeds, low / high (mV) | -0.13 / -0.26 | -0.21 / -0.18 | -0.11 / -0.28 |
| offset sigma over seeds, low / high (mV) | 1.98 / 2.06 | 2.08 / 2.25 | 1.96 / 2.01 |
| worst seed, low / high (mV) | +3.53 / -3.09 | -3.59 / +3.41 | +3.59 / -3.09 |
| `kickback_mv` | 0.30 | 0.20 | 0.51 |
| kick at the VC gate (mV) | 38.1 | 30.5 | 51.5 |
| `pull_in_lo_mv` / `pull_in_hi_mv` | 6.47 / 6.81 | 6.97 / 7.42 | 6.44 / 6.57 |
| `power_uw` (both comparators, VC at VMID) | 5.40 | 4.87 | 6.48 |

pull_in_mv = 7.42 (high comparator at ss, run above)

The usable window is therefore VLO + 7.42 mV to VHI - 7.42 mV, and the range rows should be measured there. The crossings, run without `--steady`, reach 7.51 mV at ff, 105 C and 0.665 V (see the crossings page).

The seeded sigma is 2.0 to 2.3 mV, above the 1.6 mV that the fin counts and sensitivities give. The draws themselves explain it. Over seeds 1 to 10, the difference of the two input devices' standard normals has a sample spread of 2.00 (low comparator) and 1.81 (high comparator) where 1.41 is expected, so these ten seeds read the offset about 1.3 to 1.4 times high. We kept the fixed seeds and sized for them.

The steady-state steps are 0.5 mV apart, and at ss every decision had already turned at the first step inside the static trip point, so the shift there is known only to lie between -0.75 and -0.25 mV, and the bench reports the middle. In an earlier check with steps of plus and minus 0.5 mV at ss, 55 % of the high comparator's decisions read VC high at 0.5 mV below its static trip point, which puts the shift close to -0.5 mV. At ff all decisions followed the static trip point at plus and minus 0.25 mV. The shift therefore adds at most about 0.5 mV, and it is in the figure above.

The kickback is largest at ff (0.51 mV), where the tail swings furthest and the filter is fastest. Its charge returns within the period, so it moves the locked delay by well under the 0.5 ps that the static-error budget gives leakage and kickback. The input pairs' gate leakage draws about 0.6 nA from VC at ff in steady state, which is 0.01 ps of static error at 30 uA.

## Load on VC

The two VC filters hang on the loop capacitor as a series RC, 2 × 100 fF × cscale through 400 kΩ × rscale each. They follow VC with their own time constant, so whenever VC moves they keep drawing charge from it for about a hundred nanoseconds. In the loop that current must come from the pump, so after every acquisition the loop holds a small phase error of the current's sign, which decays with the filters' time constant. Take ss, where acquisition from the loop bench's 9T/8 preset raises VC by 17 mV. The filters then draw 245 fF × 17 mV / 56 ns = 74 nA at first, and the loop makes that up with tap 16 late by 74 nA × 625 ps / 29.6 µA = 1.6 ps, where 29.6 µA is the charge the pump gives per unit of tap 16 lag near lock (pump bench). This was the slow tail of the whole loop at ss (see the failure notes).

`benches/vc_window_load.sp` measures the load. Two cells run on one 400 MHz clock with the kick deck's references. VC of the first steps by 16 mV at 5 ns and VC of the second is held at VDD/2, and the record runs 115 ns past the step (two time constants at ss), so the difference of the two source currents is the step's own response, free of the 400 MHz kick and of the clocked start that both cells make from the operating point. Its means over whole clock periods from the third period after the step are fitted with settled + ΔV (C_w / τ_w) exp(−t/τ_w), which gives the filters' charge per volt C_w and their time constant τ_w. The held cell gives the charge that a start from the operating point takes, because the kick pulls each gate below VC during evaluation and the filters must first take up that mean. `ishphaselock/window_load.py` holds the fit.

Command: `make vc-window-load` (runs `.venv/bin/python benches/vc_window.py --corner tt ss ff --load`), schematic, one corner at a time on one thread.

| Figure | tt | ss | ff |
|---|---|---|---|
| C_w, charge per volt of VC (fF) | 215.8 | 244.7 | 189.4 |
| τ_w (ns) | 43.2 | 56.4 | 32.3 |
| settled current after the step (nA) | 0.16 | 0.08 | 0.09 |
| charge a start from the operating point takes (fC) | 4.23 | 3.80 | 4.80 |
| the same over C_w (mV) | 19.6 | 15.5 | 25.3 |
| CPU time (s) | 51 | 52 | 52 |

C_w is the two 100 fF capacitors times cscale plus the input devices' gate capacitance, and τ_w is close to 400 kΩ × rscale times that. The loop model carries the filters as a second state on VC with these two figures (see the loop model page).

## Run time

On one thread the bench without `--steady` takes 2.5 to 3.6 minutes of CPU time a corner (16 ngspice runs: the nominal and 10 seeded bisections and the kick run), within the 5-minute budget. `--steady` adds 4 to 8 minutes a corner on a shared machine, and the three corners with it took 32 minutes of CPU time. `--sensitivity` adds five bisections. `--load` is one run of about 52 s a corner.

## Earlier results

The first version, with 32-fin input pairs, 8-fin cross-coupled NMOS, 4-fin cross-coupled PMOS and a 25 fF filter capacitor, was never run with mismatch. Its pull-in was estimated from fin counts and simulated sensitivities at 11.3 to 11.7 mV.

A version with the NAND latch directly on the race nodes gave `thr_lo_mv_error` = -1.85 mV and `thr_hi_mv_error` = +4.13 mV at tt. A version with only a 40 kOhm resistor on VC and no gate capacitors never flipped within 30 mV of VLO or VHI, because the tail kick pulled both gates down by more than 100 mV and recovered at different rates on the two sides.
