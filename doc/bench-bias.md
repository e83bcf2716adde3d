# Bias

The reference is a beta multiplier: a 4-fin nmos diode (VBNX) and a 16-fin nmos with a source resistor R1 (6.3 kΩ × rscale), closed through a 4-fin pmos mirror whose diode is VBPX. Every core device is l=40n and carries 10 µA, so VBNX and VBPX are exactly the floor-pair bias of the delay cells. EN=0 pulls VBNX, VBN low and VBPX, VBP high and opens the divider, and an internal inverter makes ENB. The start-up device pulls VBPX down while VBNX is low, through a weak pull-up that the running core overrides.

Copies of the core set a 30 µA PMOS reference (replica of the pump source, VBP) and, through a replica of the pump source, a 30 µA NMOS reference (VBN). The cascode gates VBPC and VBNC come from 7.5 µA branches, each a quarter-density diode plus a 12 kΩ × rscale resistor, which puts about 0.1 V on the bottom devices. The divider (58.8, 11.2, 11.2 and 58.8 kΩ × rscale, about 5 µA) gives VHI, VMID and VLO, and is switched at both ends.

## Operating point (schematic)

Command: `make bias-bench` (runs `.venv/bin/python benches/bias.py`). The pump is the load, with UP on into VC held at VDD/2. Icp is the current into VC.

| Figure | tt | ss | ff | ss, 0.665 V, 0 °C | ff, 0.665 V, 105 °C |
|---|---|---|---|---|---|
| core current (µA) | 9.77 | 10.72 | 10.54 | 7.82 | 14.15 |
| Icp (µA) | 29.27 | 30.34 | 32.54 | 22.59 | 41.88 |
| VBNX (V) | 0.323 | 0.333 | 0.315 | 0.334 | 0.310 |
| VBPX (V) | 0.350 | 0.310 | 0.389 | 0.307 | 0.330 |
| VMID (V) | 0.349 | 0.332 | 0.367 | 0.332 | 0.332 |
| VLO (V) | 0.294 | 0.279 | 0.309 | 0.279 | 0.279 |
| VHI (V) | 0.405 | 0.384 | 0.425 | 0.384 | 0.385 |
| supply current, bias and pump (µA) | 147.5 | 150.0 | 167.5 | 112.9 | 208.4 |
| supply current with EN=0 (nA) | 9.9 | 136 | 4.7 | 1.9 | 271 |
| Icp/C_LF (V/µs) | 58.5 | 52.8 | 76.6 | 39.3 | 98.5 |

The Icp/C_LF spread over these five points is 2.51:1, which fails the 1.8:1 allowed by the plan (section Control window and loop bandwidth). The cause is temperature: the core runs near weak inversion, where a beta multiplier's current is close to proportional to absolute temperature, and the two crossings take the extremes (39 and 99 V/µs). Across the three corners alone the spread is 1.45:1. Moving the core further into strong inversion (smaller multiplier devices or a larger R1) lets the mobility's fall with temperature cancel that slope, and is the next step.

## Start-up (schematic)

The supply ramps from 0 V in 1 ns with EN low, then EN rises at 20 ns through `INVx2_ASAP7_75t_L` from a 20 ps edge. The pump hangs on the outputs with PRESET asserted, so C_LF (0.5 pF × cscale) loads VMID. The start-up time is the last time after EN that any output is more than 1 % from its value at 5 µs.

| Corner | startup_ns | Slowest output |
|---|---|---|
| ss (0.665 V, 105 °C) | 113.4 | VMID |
| tt, ff, ss at 0 °C, ff at 0.665 V and 105 °C | no result | |

Only ss completed. At the other four points ngspice stops with "Timestep too small" at the EN edge (20.05 ns) or during the supply ramp (0.26 ns), blaming the kit inverter's internal node or the bias's own ENB node. The same happens with EN driven by an ideal ramp, with `method=gear`, with `rshunt` and with a 1 ps first step, so the stall is in the bias as it wakes, not in the driver. The bench exits non-zero until it is found. At ss the 113 ns is set by VMID charging C_LF through the divider's 35 kΩ, which sits well inside the 0.64 µs that the logic waits.

Run time: about 17 s for all five points including the failed transients (one thread).
