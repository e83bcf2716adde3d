# Charge pump

The pump is drain-switched. A PMOS source and an NMOS sink, each a wide-swing cascode mirror, run all the time, and transmission-gate switches steer their currents either into VC or into an idle node VX. A follower (NMOS-input five-transistor amplifier, tail from VBN) holds VX at VC, so a switch that closes finds its drain node already at VC and shares no charge. Each steering switch is a complementary pair (UP/UPB, DN/DNB), and a half-size dummy pair on the VC side, driven by the opposite phase, takes back the channel charge and the gate feed-through. PRESET ties VC to VMID through a transmission gate. C_LF is not in the cell.

| Device | Size | Reason |
|---|---|---|
| M1 source bottom (VBP) | pmos 64 fins, l=320n | matching: 4.5 % σ per pair at gm/I near 13 |
| M4 sink bottom (VBN) | nmos 64 fins, l=320n | matching: 4.8 % σ per pair at gm/I near 18 |
| M2, M3 cascodes | 64 fins, l=80n | low Vdsat, keeps the stack inside 0.28 V |
| M5 to M8, M11 to M14 switches | 16 fins | about 20 mV drop at 30 µA |
| M9, M10, M15, M16 dummies | 8 fins | half the switch |
| M17, M18 clamp pair | nmos 16 fins, l=40n | weak inversion, works down to VC near 0.27 V at ss |
| M21 clamp tail | 16 fins, l=320n (8 µA) | clamp output conductance sets the clamp error |
| C1 | 100 fF on VX | holds VX through one-sided pulses during acquisition |

The bias's reference branches are replicas of the pump stacks (same bottom and cascode devices), and their bottom Vds is set to about 0.1 V by a quarter-density diode and a resistor in each cascode-gate branch.

## Results (schematic)

Command: `make cp-bench` (runs `.venv/bin/python benches/cp.py tt ss`). The pump is fed by the bias cell, its switch inputs are driven by `INVx2_ASAP7_75t_L` from DC levels (DC sweep) or from 15 ps pulse sources (transient). VC is held by a DC source swept from 0.2 to 0.5 V in 5 mV steps. The clamp error is taken with both switches idle (VX minus VC). The transient runs 4 settling and 20 measured periods of 625 ps with equal 30 ps UP and DN pulses on C_LF = 0.5 pF × cscale from VC = VMID.

| Figure | tt (0.70 V, 25 °C) | ss (0.665 V, 105 °C) |
|---|---|---|
| icp_up_ua at VMID | 29.27 | 30.34 |
| icp_dn_ua at VMID | 29.30 | 30.22 |
| mismatch_pct at VMID | −0.09 | 0.41 |
| VLO from the bias (V) | 0.294 | 0.279 |
| VHI from the bias (V) | 0.405 | 0.384 |
| mismatch_pct_at_vlo | 0.63 | 1.77 |
| mismatch_pct_at_vhi | −0.90 | −1.44 |
| sat_lo_v (\|mismatch\| ≤ 2 %) | 0.215 | 0.275 |
| sat_hi_v | 0.450 | 0.390 |
| clamp_error_mv_max over VLO..VHI | 2.9 | 7.4 |
| UP / DN pulse width at the pump (ps) | 29.2 / 28.7 | 28.9 / 28.3 |
| drift_mv_per_cycle | 0.0147 | 0.0315 |
| drift as static phase error (ps) | 0.25 | 0.60 |
| run time (s, one thread) | 12 | 12 |

At ss the saturated range (0.275 to 0.39 V) just contains the divider's window (0.279 to 0.384 V), with 4 mV and 6 mV to spare, so VLO = 0.42·VDD and VHI = 0.58·VDD can stay. At tt the range is 0.215 to 0.45 V and the window sits well inside it. The mismatch grows linearly away from VMID because both sources lose output resistance, and the source side runs out first at ss.

The clamp error is the idle mismatch current (I_up − I_dn) flowing into the follower's output conductance, so it tracks the mismatch curve. A first run with a 4 µA tail gave 11.1 mV at ss, and doubling the tail brought it to 7.4 mV.

## Open points

Random mismatch is not simulated here. Two PMOS pairs and one NMOS pair stand between I_up and I_dn (the NMOS reference is fed by a copy of the pump source), so the estimate at tt is about 8 % σ, no better than the 7.5 % that the mirror sizing was meant to fix. Longer bottom devices are the only lever left, because at a fixed current σ stays nearly flat with fin count. The pump and bias draw about 103 µW at tt against a 100 µW share.
