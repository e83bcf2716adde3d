# Loop model

The loop is first order and corrects once per reference period, so we model it as a sampled system that advances one period at a time. The model (`ishphaselock/model.py`) takes every figure from block simulations at the same corner, and the logic testbench closes it around the RTL. The same code gives the bandwidth, lock-time and temperature-ramp rows, and it is compared with the whole transistor loop after a phase step.

## Equations

The phase error of pair k is e_k = D_k − T, where D_k is the line delay (tap 0 to tap 16) at the present band, VC and temperature. Each period the PFD pairs a tap 0 edge with the tap 16 edge of the same reference edge, and the pump puts on C_LF

```
Q_k = I_up(VC) · e_k + q_cycle      when e_k > 0 (tap 16 late, UP)
Q_k = −I_dn(VC) · |e_k| + q_cycle   when e_k < 0 (DN)
VC_k+1 = VC_k + Q_k / C_LF,  clipped to 0..VDD
```

A pulse is never longer than T. UP is dropped while the range code asserts BLKUP (D below 2T/3) and DN while it asserts BLKDN (D above 4T/3), as the PFD does. For a small error this is

```
e_k+1 = (1 − a) · e_k + offset,   a = Icp · T · s / C_LF,   s = |d ln D / dVC|
```

so the loop settles to e_∞ = −q_cycle / Icp, and its closed-loop response is a/(z − 1 + a). We quote the bandwidth as the −3 dB point of that sampled response, which is

```
f_3dB = arccos((1 + b² − 2a²) / (2b)) / (2π T),   b = 1 − a
```

At 1.0 GHz a = 0.377 gives 77 MHz, and 60 MHz needs a ≤ 0.311. The bench finds the point with the `control` package and a root search, and the tests check it against this closed form.

The delay comes from a table of D against VC for every band at 0, 50 and 105 °C. Between VC points ln D follows a monotone cubic (PCHIP), beyond the table's ends it continues on the end slope, and between temperatures D is linear. The pump currents follow the same kind of curve.

## Start, hold and sampling

PRESET puts VC at VMID. With PUMP_EN low VC holds. When PUMP_EN rises the PFD applies it on a falling input edge at least three periods later, so the model leaves VC alone for three periods and then starts from the pair of a tap 0 edge and its own tap 16 edge. The first pulse therefore has the sign of D − T, as on transistors.

Every logic cycle (four reference periods) the model returns what the retimed sampler and the window comparators show. Tap k sampled on tap 0's rising edge is high when (k·D/16 mod T) > (1 − duty)·T, which gives S4, S6, S8 and S12. EARLY is tap 17 sampled on tap 0 and LATE the inverse of tap 16 sampled on tap 1. We place each of those two taps where its edge falls at the measured ratio, 16/early_ratio and 16/late_ratio cells after tap 0, so the flops' own offsets carry over. VC_LOW and VC_HIGH compare VC with VLO and VHI.

| D/T at 50 % duty | S4 | S6 | S8 | S12 |
|---|---|---|---|---|
| 0.6 | 0 | 0 | 0 | 0 |
| 0.9 | 0 | 0 | 0 | 1 |
| 1.1 | 0 | 0 | 1 | 1 |
| 1.5 | 0 | 1 | 1 | 0 |
| 2.1 | 1 | 1 | 0 | 1 |

At 45 % duty S4 rises only at 2.2T, and S6 still reads the line as too slow between 2T and 2.2T.

## Parameters

Each corner's set is a JSON file, tests/cases/params_CORNER.json, whose first key names the command that made it.

| Field | Meaning | Measured by |
|---|---|---|
| vc, temps, delay | D[temperature][band][VC] (s) on a VC grid of 0.38 to 0.62 VDD | `model_line.sp` |
| i_up, i_dn | pump currents into and out of VC on the same grid (A) | `model_cp.sp` |
| vlo, vmid, vhi | bias divider outputs (V) | `model_cp.sp` |
| q_cycle | net charge a locked cycle leaves on VC (C, positive towards UP) | pump bench, with the PFD's own pulses |
| pfd_min_pulse | least UP or DN width with coincident edges (s) | `model_pfd.sp` |
| early_ratio, late_ratio | D/T where EARLY falls and LATE rises at 1.6 GHz | `model_sampler.sp` |
| c_lf | C_LF (0.975 pF, `spice/design.spice`) × cscale | corner |
| bias_startup | time for every bias output to come within 1 % after EN, from zero current (s), or null while the bias bench gives none | bias bench |
| temp, vdd | the corner's own | corner |

The line delay is read from a short section of the line: the dummy cell, three cells and the next cell, each tap with its phase buffer and detector buffer, the bias and the VCP replica. Each phase buffer carries one capacitor with the same delay as eight flop clock pins, 2 fF and a wire (`model_flop.sp` fits it in the same run). D is the delay across two cells times eight. Two details matter. The band switches leave floating nodes whose DC state slows the first edge after rest by a third, so the second rising edge is timed. The floating nodes also remember the period, so each point runs near its own delay as the locked line does. The time step is held at 3 ps or less, because 4 ps moves D by 0.4 %.

## Results

All block figures are schematic simulations at the corner (nothing is drawn), and the rows marked model are computed by the model from them. Every column comes from `signoff sim signoff/dll.toml model --corner C` on the tree with C_LF at 0.975 pF, one thread a corner, three corners side by side.

| Figure | tt | ss | ff | Kind |
|---|---|---|---|---|
| phase buffer load, fitted (fF) | 4.97 | 5.11 | 4.94 | schematic |
| I_up / I_dn at VMID (µA) | 26.79 / 26.82 | 22.10 / 22.13 | 33.20 / 33.25 | schematic |
| VLO / VMID / VHI (V) | 0.294 / 0.349 / 0.405 | 0.279 / 0.332 / 0.384 | 0.309 / 0.367 / 0.425 | schematic |
| PFD least UP / DN width (ps) | 18.5 / 23.0 | 25.2 / 30.7 | 14.6 / 18.5 | schematic |
| q_cycle (fC) | −0.0108 | −0.0039 | −0.0238 | schematic |
| static error, −q_cycle/Icp (ps) | 0.40 | 0.18 | 0.72 | model |
| early_ratio / late_ratio | 0.937 / 1.052 | 0.934 / 1.045 | 0.940 / 1.057 | schematic |
| bias start-up (ns) | 173.2 | 231.2 | 124.5 | schematic |
| delay gain at VMID over the bands (1/V) | 7.37 to 7.53 | 7.11 to 7.34 | 6.45 to 7.07 | schematic |
| D at VMID, band 0 / band 7 (ps) | 439 / 1147 | 676 / 1570 | 284 / 840 | schematic |
| bandwidth_min_mhz (limit at least 15) | 23.07 | 15.67 | 31.66 | model |
| bandwidth_max_mhz (limit at most 60) | 39.75 | 28.19 | 58.71 | model |
| lock_time_us | 1.251 | 1.251 | 1.246 | model |
| ramp_lock_drops | 0 | 0 | 0 | model |
| ramp_error_ps | 0.40 | 0.18 | 0.72 | model |
| bench run time, one thread | 5 min 26 s | 6 min 26 s | 5 min 10 s | |

The parameter sets in `tests/cases/` come from `make model-cases`, which runs `benches/model.py --corner C --blocks-only --write-case tests/cases/params_C.json` for each corner. The logic testbench reads them.

The least bandwidth is at ss in band 2 at 1.45 GHz (VC 0.380 V, a = 0.066), and the greatest at ff in band 6 at 1.0 GHz (VC 0.331 V, a = 0.306). Both rows hold, with 4 % to spare at the low end and 2 % at the high end. The product Icp·s/(2π·C_LF) spreads 3.27:1 over the corners, bands and window, against the 3.4:1 that 15 to 60 MHz allows, so C_LF has one value that holds both. With the plan's 0.5 pF the loop spanned 30.8 to 155.3 MHz, because the cells' delay gain (7 to 7.5 /V) is twice what the plan assumed.

The short section agrees with the whole line bench to 0.6 %: band 2 at VC = 0.370 V and 50 °C reads 560.1 ps against 563.5 ps from `benches/line.py`'s single point (`make model-check-line CORNER=tt`), whose 5 ps step reads up to 1 % long.

With `--loop` the bench measures the blocks at the corner's own temperature only (48 line points instead of 144, and no bias start-up), which is all the comparison with the transistor loop needs.

## Limits

The model carries no noise itself. The bench estimates random jitter beside it from `.noise` and charge-kick ISFs, shaped by the same loop gain (see Random jitter at tap 16). The pump is described by its DC currents and one locked-cycle charge at VMID, so the static error does not follow the pump's mismatch across the window. The bench runs 5 to 6.5 minutes a corner against its 5-minute budget, mostly in the 144 transients of the line section at a 3 ps step, and the random-jitter estimate adds about 90 s to that.
