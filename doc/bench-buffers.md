# Buffers: phase buffer, detector buffer and input buffer

All three buffers are two static inverters in series, so they are non-inverting. Every wire load inside a cell is the usual 0.15 fF, and the testbenches add the same on the port nets they drive.

| Cell | First inverter (n / p fins) | Second inverter (n / p fins) | Load it is sized for |
|---|---|---|---|
| `phase_buffer` | 4 / 4 | 10 / 12 | eight `DFFHQNx1_ASAP7_75t_L` clock pins and 2 fF |
| `detector_buffer` | 2 / 2 | 4 / 5 | PFD input, or up to six flop pins (Q0 clocks five sampler flops) |
| `inbuf` | 4 / 4 | 8 / 8 | dummy cell input, divider clock and PFD CKB, a few fF |

The phase buffer's first inverter has 8 fins in all because its threshold mismatch goes straight into the spacing of the TDC clocks. It also sets the load that the phase buffer puts on a tap, which is shared with the next delay cell and a detector buffer, so we kept it at 8 and put the drive in the second stage. The output PMOS has 12 fins against 10 NMOS fins to bring the rising edge close to the falling one. The detector buffer is small because its load is light, and it is the same on every tap so that every tap carries the same load. Its output PMOS is one fin wider than the NMOS for the same reason.

## Testbench

`benches/buffers.py` drives each buffer from a pulse with 20 ps edges through kit inverters (`INVx1` then `INVx2` for a tap, two `INVx2` for the core clock), at 1.6 GHz. The phase buffer's tap also carries a detector buffer, as in the line. Loads are real kit flops with D tied low, except for the input buffer, whose load is a 4 fF capacitor (times `cscale`) standing in for the dummy cell, the divider and the PFD until the level above is measured. Delays are taken between 50 % crossings on the second edge, edges between 10 % and 90 %.

`fit_flop_load(corner, flops=7, extra_ff=0.0)` can be imported by other testbenches. It runs a phase buffer driving `flops` real clock pins (plus `extra_ff` femtofarads) once, then bisects a plain capacitor on a second phase buffer, 14 steps from 0 to 40 fF, until the mean of the rising and falling 50 % delays matches. It returns farads. The value already belongs to the corner it was fitted at, so it must be used as is and not multiplied by `cscale` again. The line, loop and model benches no longer use it. They take the model bench's plain-deck fit (`benches/model_flop.sp`), so the buffers bench's figure is a cross-check.

```
make buffers-bench CORNER=tt      # or: .venv/bin/python benches/buffers.py --corner tt
```

## Results (schematic)

| Figure | tt (0.70 V, 25 C) | ss (0.665 V, 105 C) | ff (0.735 V, 0 C) |
|---|---|---|---|
| `fit_7_ff` (fF) | 2.394 | 2.238 | 2.640 |
| `fit_8_plus_2_ff` (fF) | 4.769 | 4.596 | 5.050 |
| phase buffer delay, rise / fall (ps) | 11.79 / 12.85 | 16.24 / 17.69 | 9.30 / 10.15 |
| phase buffer edge 10-90 %, rise / fall (ps) | 13.21 / 12.11 | 20.22 / 16.97 | 9.79 / 9.41 |
| detector buffer delay, rise / fall (ps) | 12.03 / 13.32 | 16.29 / 18.09 | 9.65 / 10.71 |
| detector buffer edge, rise / fall (ps) | 17.51 / 15.61 | 25.44 / 20.57 | 13.42 / 12.98 |
| input buffer delay, rise / fall (ps) | 11.63 / 11.43 | 17.28 / 16.47 | 8.44 / 8.43 |
| input buffer duty in / out (%) | 50.12 / 50.08 | 50.13 / 50.00 | 50.11 / 50.10 |
| input buffer duty shift (points) | -0.03 | -0.13 | -0.00 |

The phase buffer meets its 20 ps edge target at tt with its full load, and its rising edge is 20.2 ps at ss. The fitted capacitor comes to about 0.34 fF a clock pin, and 8 pins plus 2 fF fit almost exactly to 8 times that plus 2 fF, so the flop pins behave much like a linear load. The fit moves with the corner (2.24 fF at ss, 2.64 fF at ff for seven pins), which is why it is made at each corner rather than fixed. The input buffer keeps the duty cycle within a tenth of a point.

## Run time and a simulator hazard

A whole run takes about one minute on one thread at tt and ss and two minutes at ff, on a shared machine. With a 1 ps step limit, ngspice stalled without error on the deck of a phase buffer driving eight flops and 2 fF (it ran over five minutes and was stopped), while 1.5 ps and 2 ps finished in under 20 s and moved the delays by less than 0.1 ps. The testbench therefore uses a 1.5 ps limit and stops any run after 600 s, which counts as a failure.
