# Delay line bench

The line is a dummy cell, sixteen delay cells and a load cell, all the same `delay_cell`, with one `vcp_gen` replica for the PMOS starving gates. Each cell is two current-starved inverters. The starving devices (36 fins, l = 160 nm) take VC on the NMOS side and VCP on the PMOS side, and a floor device of 20 fins (l = 40 nm) on each side mirrors the bias outputs VBNX and VBPX, so every stage keeps 50 µA at tt whatever VC does. The floor lowers the delay gain and bounds the slow end. Three binary-weighted load capacitors (1.5, 3 and 6 fF, times `cscale`) hang on each stage output through NMOS switches driven by B0 to B2.

| Device | Fins | l | Reason |
|---|---|---|---|
| starving NMOS and PMOS | 36 | 160 nm | spacing mismatch, and the long channel keeps the current low enough to reach 39 ps a cell without extra load (flicker too) |
| floor NMOS and PMOS | 20 | 40 nm | 50 µA floor, about half the stage current at mid window |
| switching NMOS and PMOS | 16 | 20 nm | mismatch, and less source degeneration so the bands keep a 30 % span |
| load switches | 2, 4, 8 | 20 nm | on-resistance well below the load's reactance |
| replica (`vcp_gen`) | 9 | 160 nm | a quarter of one starving pair, with 40 fF from VCP to VDD against gate kicks |

We started with 40 nm starving devices. At 36 fins they were fast enough (15 ps a cell) that band 0 needed a fixed capacitor, and an ideal capacitor scales with `cscale`, which widened the corner spread of the fast end by about 10 %. The long channel gives the delay from the devices themselves.

## Results

All figures are schematic simulations. The bench is `.venv/bin/python benches/line.py` (`make line CORNER=tt`). It fits the flop load first (one phase buffer driving eight real `DFFHQNx1_ASAP7_75t_L` clock pins and 2 fF against one pin plus a capacitor) and then runs the full line with the real `bias` (EN = 1) and `inbuf`, driven by a 20 ps pulse through a kit `INVx2_ASAP7_75t_L`.

| Figure | Corner | Value | Command |
|---|---|---|---|
| flop load (7 pins + 2 fF) | tt 25 °C | 4.46 fF | `benches/line.py` fit, run alone |
| D, band 0, VC = 0.386 V, 1.6 GHz (fastest_ps) | tt 25 °C | 430.8 ps | `line.sweep` on the full line, two points |
| D, band 7, VC = 0.314 V, 1.0 GHz (slowest_ps) | tt 25 °C | 1408.5 ps | same run |
| deck supply power, band 0, VC = 0.386 V, 1.6 GHz | tt 25 °C | 390 µW | same run (line, buffers, 18 flops, bias and inbuf together) |
| VBNX at run time | tt 25 °C | 0.333 V | same run |

The band and corner survey below was made on a short line (dummy, two cells, load cell, with the placeholder buffers) and stand-in floor bias of ideal 10 µA sources into diode-connected 4-fin devices, scaled to 16 cells. It shows the shape of the ladder, not sign-off figures.

| Figure | Corner | Value |
|---|---|---|
| band 0 span (VC 0.386 to 0.314 V) | tt 25 °C | 299 to 468 ps |
| band 1 span | tt 25 °C | 414 to 669 ps |
| band 7 span | tt 25 °C | 1343 to 2104 ps |
| overlap of bands 0 and 1 | tt 25 °C | 32 % |
| delay gain, band 0 and band 7 | tt 25 °C | 6.2 /V and 6.2 /V |
| band 0 fast end (VC 0.366 V) | ss 105 °C | 384 ps |
| band 7 slow end (VC 0.329 V) | ff 105 °C | 1412 ps |

The delay gain is about twice the 3 /V of the plan. With binary-weighted loads the delay steps are equal in picoseconds, so the step from band 0 to band 1 is the largest in ratio (about 1.35). A band must span more than that step for the two to overlap, which at a window of 72 mV needs s above 4.2 /V. We kept the higher gain, which the pump current must follow.

## Failures and open points

- The operating point of the full line deck does not converge (ngspice stops at the drive inverter with "timestep too small"). The deck now starts every transient from zero (`uic`). The bias starts within the first few periods at tt, but this has not been checked at ss.
- Kit cells connected to node `0` in place of a named ground broke the operating point of the load-fit deck. Every kit cell now takes `vss`, a node held at 0 V by a source.
- The two-point run of the full line took 678 s on one thread, mostly in the 18 extracted flops, so the 16-point sweep takes about an hour. This is far over the five-minute target.
- The full line is faster than the short survey suggested at band 7 (1408 ps against 2104 ps), because the real buffers load the taps less than the placeholders did. Scaled by the survey's ff/tt ratio (0.67), band 7's slow end at ff 105 °C would be near 945 ps, under the 1000 ps floor. The likely fix is a larger load step (1.8 fF in place of 1.5 fF), which also lowers the band 0 to 1 overlap, so it must be checked together with the gain.
- The full-line band sweep, the overlap and gain figures from the full line, ss and ff, and `doc/tuning_tt.png` have not been run yet.
