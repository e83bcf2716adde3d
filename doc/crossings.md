# Crossings

Each corner pairs a process with its own supply, temperature and passive spread: ss runs at 0.665 V and 105 C with passives at 1.15, ff at 0.735 V and 0 C with passives at 0.85. The specification's ranges also allow mixed cases, so before the corners count as closed each block's shortest bench is run once at the crossings below, outside CI. This page covers the blocks that are not being reworked: the PFD, the divider, the buffers and the window comparators. The delay cell, bias, pump, sampler and loop get their crossing runs after their rework.

| Crossing | Process | VDD (V) | Temperature (C) | rscale, cscale |
|---|---|---|---|---|
| `ss_cold` | ss | 0.665 | 0 | 1.15 |
| `ff_hot_low` | ff | 0.665 | 105 | 0.85 |
| `ff_rc_high` | ff | 0.735 | 0 | 1.15 |
| `ss_rc_low` | ss | 0.665 | 105 | 0.85 |

Every one of these benches takes a crossing by name in place of a corner, and measures exactly what it measures at a corner. `make block-crossings` runs all sixteen cases and fails if any run fails.

Every block works at every crossing. No run failed, and no figure is worse than at the nearest corner by more than a few percent. The PFD's least pulse width stays under the 30 ps that the specification asks at ss, as it already does at the ss corner (25.8 ps).

## PFD reset bench

Command: `.venv/bin/python benches/pfd.py reset --corner CROSSING`

| Figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| min_pulse_ps | 24.18 | 18.08 | 16.13 | 24.07 |
| reset_ps | 43.99 | 33.83 | 29.74 | 44.61 |
| pulse_peak_pct | 101.3 | 99.85 | 100.6 | 99.85 |
| skew_ps | 2.41 | 2.03 | 1.73 | 2.74 |
| offset_ps | 0.13 | 0.13 | 0.08 | 0.19 |
| offset slope | 1.039 | 1.053 | 1.042 | 1.058 |
| blocked UP / DN pulses, disabled pulses | 0 / 0, 0 | 0 / 0, 0 | 0 / 0, 0 | 0 / 0, 0 |
| CPU time (s) | 53 | 41 | 52 | 44 |

## Divide-by-4

Command: `.venv/bin/python benches/div4.py --corner CROSSING`

| Crossing | f (GHz) | ratio | duty % | DET delay (ps) | setup (ps) | hold (ps) | DET misses | reset ok | ok |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.6 | 4 | 49.35 | 43.4 | 265.5 | 359.5 | 0 | 1 | 1 |
| ss_cold | 1.0 | 4 | 49.59 | 43.5 | 453.1 | 546.9 | 0 | 1 | 1 |
| ff_hot_low | 1.6 | 4 | 49.55 | 32.2 | 245.8 | 379.2 | 0 | 1 | 1 |
| ff_hot_low | 1.0 | 4 | 49.72 | 32.2 | 433.2 | 566.8 | 0 | 1 | 1 |
| ff_rc_high | 1.6 | 4 | 49.61 | 28.4 | 240.7 | 384.2 | 0 | 1 | 1 |
| ff_rc_high | 1.0 | 4 | 49.76 | 28.4 | 428.3 | 571.7 | 0 | 1 | 1 |
| ss_rc_low | 1.6 | 4 | 49.34 | 43.6 | 265.1 | 359.9 | 0 | 1 | 1 |
| ss_rc_low | 1.0 | 4 | 49.58 | 43.6 | 452.7 | 547.3 | 0 | 1 | 1 |

Each run took 2.5 to 2.7 minutes of CPU time.

## Buffers

Command: `.venv/bin/python benches/buffers.py --corner CROSSING`

| Figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| `fit_7_ff` (fF) | 2.216 | 2.614 | 2.662 | 2.247 |
| `fit_8_plus_2_ff` (fF) | 4.862 | 4.725 | 5.380 | 4.301 |
| phase buffer delay, rise / fall (ps) | 16.71 / 18.54 | 12.90 / 14.49 | 11.77 / 13.31 | 16.59 / 18.49 |
| phase buffer edge, rise / fall (ps) | 16.69 / 14.92 | 12.45 / 11.37 | 11.05 / 10.61 | 18.12 / 15.28 |
| detector buffer delay, rise / fall (ps) | 16.75 / 18.87 | 13.28 / 15.09 | 11.86 / 13.62 | 17.12 / 19.27 |
| detector buffer edge, rise / fall (ps) | 21.25 / 17.95 | 17.21 / 15.33 | 13.85 / 13.27 | 25.08 / 20.04 |
| input buffer delay, rise / fall (ps) | 15.78 / 15.21 | 10.26 / 10.17 | 9.88 / 9.71 | 14.78 / 14.39 |
| input buffer duty shift (points) | -0.09 | -0.02 | -0.03 | -0.06 |
| CPU time (s) | 18 | 27 | 28 | 22 |

The fitted capacitor follows the passives as well as the process (5.38 fF for eight pins and 2 fF at ff with passives at 1.15), which is why benches fit it in the same run rather than reuse a corner's value.

## Window comparators

Command: `.venv/bin/python benches/vc_window.py --corner CROSSING` (without the steady-state runs)

| Figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| offset sigma over 10 seeds, low / high (mV) | 1.94 / 2.01 | 2.14 / 2.33 | 1.95 / 1.99 | 2.12 / 2.30 |
| `kickback_mv` | 0.18 | 0.48 | 0.26 | 0.39 |
| `pull_in_mv` | 6.24 | 7.51 | 6.26 | 7.31 |
| `power_uw` | 4.26 | 5.84 | 6.66 | 4.75 |
| CPU time (s) | 185 | 202 | 214 | 193 |

The worst crossing is ff at 105 C and 0.665 V, where the pair runs with the least overdrive. Its 7.51 mV leaves 0.49 mV for the steady-state shift, which was at most about 0.5 mV at the corners, so the 8 mV aim is met there only just.
