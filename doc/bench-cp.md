# Charge pump

The pump is drain-switched, as in M. Feng et al., "The Design of Low-Jitter Delay-Locked Loop for Ultra High-Resolution Time Measurement", Section II. A PMOS source and an NMOS sink, each a wide-swing cascode mirror, run all the time, and transmission-gate switches steer their currents either into VC or into an idle node VX. A clamping amplifier holds VX at VC, so a switch that closes finds its drain node already at VC and shares no charge. Each steering switch is a complementary pair (UP/UPB, DN/DNB), and a half-size dummy pair on the VC side, driven by the opposite phase, takes back the channel charge and the gate feed-through at every edge. PRESET ties VC to VMID through a transmission gate. C_LF is not in the cell.

The switched drain nodes PD (source side) and ND (sink side) each carry 50 fF. The PFD delivers each complement about 2 ps after its true phase (2.5 to 2.9 ps at ss), and every edge of a switch gate kicks PD through the gate-drain capacitance of four 16-fin switches. Without the capacitor, PD follows these kicks at once, so the kick of the later edge flows into VC at the start of a pulse and the kick of the earlier edge at its end. Both have the same sign, and the first cut lost 0.1 fC a cycle to this on each side. With 50 fF the two kicks of a transition cancel on PD before either can flow out.

The clamp is a two-stage amplifier. Its first stage is an NMOS pair with a mirror load (M17 reads VX, M18 reads VC), and its output OB drives a small inverter (M24, M25) whose output is VX. The inverter can source or sink the whole pump current, so VX holds through one-sided pulses during acquisition, and its trip point puts OB at the level of the mirror's diode node OA, so the first stage has no systematic offset. The clamp error stays under 0.3 mV at every corner across the window. The follower of the first cut moved VX by up to 4 mV from VC across the window, and with 50 fF on PD and ND that offset alone gave 0.05 fC a cycle at the window's ends.

| Device | Size | Reason |
|---|---|---|
| M1 source bottom (VBP) | pmos 64 fins, l=320n | matching |
| M4 sink bottom (VBN) | nmos 64 fins, l=320n | matching |
| M2, M3 cascodes | 64 fins, l=80n | low Vdsat, keeps the stack inside the window at ss |
| M5 to M8, M11 to M14 switches | 16 fins | about 20 mV drop at the pump current |
| M9, M10, M15, M16 dummies | 8 fins | half the switch; the bench puts the zero of the turn-off kick at 7.3 to 7.8 fins |
| C9, C10 | 50 fF × cscale on PD and ND | hold the switched drains through the complement skew |
| M17, M18 clamp pair | nmos 16 fins, l=40n | weak inversion, works down to VC near 0.27 V at ss |
| M19, M20 mirror load | pmos 4 fins, l=80n | first-stage load |
| M21 clamp tail | nmos 16 fins, l=320n | a quarter of the sink |
| M24, M25 output inverter | nmos 1 fin, pmos 4 fins, l=60n | trip point puts OB at OA, so the clamp error stays under 0.3 mV |
| C1 | 100 fF × cscale on VX | holds VX through one-sided pulses |
| M22, M23 preset gate | 4 fins | PRESET to VMID |

The pump current comes from the bias cell as it now stands (V/R reference): 26.1 µA at tt, 21.5 µA at ss and 32.4 µA at ff, at VMID. The pump draws 37 µA at tt (30.7 µA at ss, 47.3 µA at ff) with both currents idle, 4 µA more than the first cut because of the clamp's output inverter.

## Testbench

The bench is `benches/cp.py` with three plain decks. Each includes the corner's header and the cell netlists (`corner.inc`) and takes its settings from `params.inc`, which the script writes.

- `cp_dc.sp` feeds the pump from the bias cell, drives its switch inputs from DC levels through `INVx2_ASAP7_75t_L`, and sweeps VC from 0.2 to 0.5 V in 5 mV steps with the pump idle, UP on and DN on. It gives the currents, their mismatch, the saturated range (mismatch within 2 %) and the clamp error (VX − VC, idle).
- `cp_lock.sp` is the locked cycle. Two sources with 25 ps edges stand in for taps 0 and 16, in phase, each through 200 Ω × rscale onto 3 fF and a real detector buffer, whose outputs carry 2.2 fF for the sampler pins as in the core. The core clock leads tap 0 by 50 ps into CKB, and EN rises at 0.2 ns and is retimed by the PFD itself. The real PFD drives the real pump, whose VC sits on C_LF × cscale (0.5 pF when the figures below were taken, 0.975 pF now), held at the chosen level through 10 kΩ. The pump current is integrated by a current-controlled source onto 100 fF, so the integrator reads 10 mV per fC. The bench reads the mean charge over 8 periods after 6 at 1.6 GHz and refuses the run if the two halves differ by more than 0.005 fC plus 5 %. Both transient decks run with `gmin=1e-10` and 1 GΩ shunts on every node, as the line decks do, because the operating point fails at ff without them. The shunt on the integrator then leaks under 0.1 aC a cycle.
- `cp_edges.sp` drives the pump's four switch inputs from the bench, each through 200 Ω × rscale with 8 ps edges like the PFD's, with UP and DN together as in lock. Each complement may lead or lag its true edge separately at the start and at the end of the pulse, and four extra dummies on VC (4 fins each, half the cell's dummy again) can be switched with the pulses.

The mechanisms are taken one at a time at VMID unless noted:

| Figure | How it is made |
|---|---|
| lock_q_fc at VMID, VLO, VHI | charge per cycle from the PFD's own pulses, taps in phase |
| lock_q_ps | the same divided by the pump current at VMID |
| lock_settles_ps | lag of tap 16 at which the cycle charge is zero, from a second run with tap 16 4 ps late |
| up_skew_q_fc, dn_skew_q_fc | bench pulses of the PFD's width with the PFD's measured skews on one side, minus the same pulses with aligned edges |
| aligned_q_fc (at VLO, VHI) | bench pulses with aligned edges: switch charge, charge sharing and current mismatch together |
| mismatch_q_fc | (I_up − I_dn) at VMID times the PFD's pulse width |
| kick_end_fc | charge into VC around the end of a 150 ps pulse, beyond the net current |
| kick_end_fc_per_dummy_fin | change of that kick per added dummy fin; dummy_fins_for_no_end_kick is where it crosses zero |
| dummy_q_fc_per_fin | change of the cycle charge per added dummy fin |

`charge_per_cycle(corner, workdir)` in `benches/cp.py` returns the net charge one locked cycle leaves on VC at VMID in coulombs, positive towards UP, for the model.

## Results (schematic)

Command: `make cp-bench` (runs `.venv/bin/python benches/cp.py tt ss ff`), or one corner with `.venv/bin/python benches/cp.py tt` (likewise `ss`, `ff`). A negative charge is net DN charge, with which the loop settles with tap 16 late.

| Figure | tt (0.70 V, 25 °C) | ss (0.665 V, 105 °C) | ff (0.735 V, 0 °C) |
|---|---|---|---|
| I_up / I_dn at VMID (µA) | 26.08 / 26.12 | 21.53 / 21.56 | 32.32 / 32.38 |
| VLO / VMID / VHI from the bias (V) | 0.294 / 0.349 / 0.405 | 0.279 / 0.332 / 0.384 | 0.309 / 0.367 / 0.425 |
| mismatch at VLO / VHI (%) | 0.25 / −0.63 | 0.69 / −1.31 | 0.09 / −0.49 |
| saturated range, mismatch within 2 % (V) | 0.200 to 0.470 | 0.220 to 0.400 | 0.200 to 0.500 |
| clamp error over VLO to VHI, worst (mV) | 0.14 | 0.11 | 0.26 |
| lock charge at VMID (fC) | −0.0105 | −0.0047 | −0.0229 |
| lock charge at VLO (fC) | −0.0248 | −0.0158 | −0.0279 |
| lock charge at VHI (fC) | 0.0001 | 0.0028 | −0.0184 |
| the same as static error, worst of the three (ps) | −0.95 | −0.73 | −0.86 |
| lag at which the charge is zero (ps) | 0.35 | 0.17 | 0.56 |
| PFD pulse width UP / DN at the pump (ps) | 19.2 / 19.3 | 26.2 / 26.4 | 15.2 / 15.3 |
| PFD complement lag, UP start / end (ps) | 1.92 / 2.04 | 2.55 / 2.86 | 1.55 / 1.64 |
| PFD complement lag, DN start / end (ps) | 2.01 / 1.95 | 2.67 / 2.73 | 1.61 / 1.56 |
| run time on one thread (s) | 120 | 136 | 145 |

Each mechanism alone, in fC a cycle, for the first cut (same bias cell and bench) and the pump as it stands:

| Mechanism | first cut tt | ss | ff | now tt | ss | ff |
|---|---|---|---|---|---|---|
| locked cycle, PFD pulses, VMID | −0.224 | −0.188 | −0.279 | −0.0105 | −0.0047 | −0.0229 |
| UP switch skew against UPB | −0.110 | −0.113 | −0.120 | −0.0005 | 0.0003 | −0.0047 |
| DN switch skew against DNB | −0.096 | −0.108 | −0.103 | 0.0019 | 0.0021 | 0.0035 |
| aligned edges at VMID | −0.0007 | −0.0009 | 0.0013 | −0.0045 | 0.0008 | −0.0120 |
| aligned edges at VLO / VHI | 0.010 / −0.014 | 0.020 / −0.025 | 0.008 / −0.008 | −0.014 / −0.001 | −0.005 / −0.002 | −0.012 / −0.012 |
| current mismatch × pulse width | −0.0009 | −0.0010 | −0.0010 | −0.0007 | −0.0008 | −0.0009 |
| turn-off kick into VC, 150 ps pulse | 0.0011 | 0.0038 | −0.0003 | −0.0010 | −0.0006 | −0.0005 |
| turn-off kick per dummy fin | −0.0007 | −0.0015 | −0.0004 | −0.0007 | −0.0014 | −0.0003 |
| dummy fins for no turn-off kick | 8.8 | 9.3 | 7.6 | 7.3 | 7.8 | 7.3 |
| cycle charge per dummy fin | −0.00001 | −0.000004 | −0.000004 | −0.00007 | −0.0001 | −0.00003 |

The first cut's residue was almost all complement skew. The dummies cancel the kick into VC at each edge, as the reference intends (the zero falls near 8 fins), but they cannot change the charge a cycle leaves, because a dummy returns at one edge what it took at the other. The charge split that matters is the one on PD and ND, and the complement skew decides it. Aligned edges and current mismatch were already small.

The first cut at the same bench gave a saturated range of 0.220 to 0.405 V at ss and a clamp error of 2.1 mV (tt), 4.2 mV (ss) and 1.7 mV (ff). The capacitors and the new clamp leave the range unchanged.

## Iterations

Each step was measured at tt, with VC at VMID unless noted, on the locked-cycle deck or, where the row says so, with aligned bench edges. The first three rows held VC with an ideal source instead of C_LF.

| Change | Charge a cycle (fC) | Outcome |
|---|---|---|
| first cut | −0.204 | the residue of the first loop |
| matched inverters inside the cell from UPB and UP (and DNB, DN) to the switch gates | +0.261 | the inverters reverse which edge comes first, so the sign flips |
| the same with cross-coupled keepers of 4 and 6 fins | +0.130, +0.088 | the keepers halve the skew but cannot remove it |
| 50 fF on PD and ND, direct drive | −0.003 | skew no longer matters; with bench edges at VLO and VHI +0.052 and −0.052, following the clamp's offset (+2.2 and −2.0 mV) |
| 20 fF on PD and ND | +0.043 / −0.046 at VLO / VHI, bench edges | the offset term hardly shrinks |
| 8-fin switches with 30 fF | +0.031 / −0.036 at VLO / VHI | the saturated range at ss ends at 0.385 V, rejected |
| clamp tail doubled, with 50 fF | +0.043 / −0.078 at VLO / VHI, bench edges | the offset moves but does not shrink |
| longer clamp devices | clamp error up to −5.1 mV at tt | worse, rejected |
| two-stage clamp, class-A output (1-fin nmos, 8-fin pmos from VBP) | −0.014 / −0.024 / −0.007 at VMID / VLO / VHI | met, but 150 ps and 300 ps UP pulses alone delivered 56 % and 33 % of their charge |
| output inverter (M24, M25), as built | −0.010 / −0.025 / 0.000 | met; 150 ps and 300 ps UP pulses alone deliver 94 % and 97 %, DN pulses 102 % and 99 % |

With the class-A output, the clamp could source only 3.3 µA into VX while a long UP pulse left the sink pulling 26 µA from it. VX sagged, and at the next pulse PD's 50 fF shared the sag with VC. The first cut's follower delivered 93 % and 87 % of such pulses.

## Static error under mismatch

The locked-cycle deck (`cp_lock.sp`) is run again for each of the ten fixed seeds 1 to 10, with `delvtrand` drawn at 15 mV/√nfin on every transistor of the PFD, the pump and the bias cell that sets the pump currents (138 devices). The detector buffers and the kit cells carry no draw. The script is `benches/static_error_mismatch.py`. It rewrites copies of the cell netlists with the spacing bench's mismatch rewrite and puts `.option seed` in `corner.inc` ahead of the corner header, because ngspice keeps the first seed option it reads. VC is held at the corner's nominal VMID for every seed, and each seed's charge per cycle is divided by the nominal pump current at VMID. The script also reads the clamp's offset in lock, the mean of VX − VC over the measured cycles.

Note that every deck draws its devices in its own instance order, so the same seed gives the DC deck a different pump from the lock deck. For that reason the current is the nominal one, and the offset is read from the lock deck itself.

Command: `make static-error-mismatch` (runs `.venv/bin/python benches/static_error_mismatch.py tt ss ff`), schematic. The whole command took 9 min 3 s with one other ngspice run beside it. A positive figure is net UP charge.

| Figure | tt (0.70 V, 25 °C) | ss (0.665 V, 105 °C) | ff (0.735 V, 0 °C) |
|---|---|---|---|
| pump current at VMID, nominal (µA) | 26.81 | 22.11 | 33.22 |
| static error without mismatch (ps) | −0.40 | −0.18 | −0.72 |
| mean over the seeds (ps) | −1.20 | −1.40 | −1.93 |
| sigma over the seeds (ps) | 10.6 | 12.6 | 8.3 |
| worst \|error\| (ps), seed | 18.0, seed 1 | 21.6, seed 8 | 16.0, seed 8 |
| worst plus the whole loop's static error at the corner (ps) | 18.3 | 23.9 | 16.6 |
| seeds within 5 ps once the loop's error is added | 5 of 10 | 2 of 10 | 5 of 10 |
| charge per mV of clamp offset, fit over the seeds (fC) | 0.029 | 0.030 | 0.027 |
| run time on one thread (s) | 193 | 176 | 173 |

Per seed, static error (ps) and clamp offset in lock (mV):

| Seed | tt | ss | ff |
|---|---|---|---|
| 1 | 18.02, 17.8 | 19.99, 16.6 | 12.36, 17.9 |
| 2 | −6.50, −5.8 | −7.49, −5.4 | −5.26, −6.1 |
| 3 | 2.98, 3.1 | 4.05, 3.2 | 2.23, 2.9 |
| 4 | −1.70, −1.1 | −1.93, −1.1 | −1.94, −1.4 |
| 5 | 9.85, 7.4 | 11.31, 6.9 | 5.45, 7.0 |
| 6 | −16.12, −14.3 | −18.35, −13.5 | −12.68, −14.8 |
| 7 | −2.30, −2.8 | −2.30, −2.6 | −2.90, −3.2 |
| 8 | −16.34, −14.8 | −21.57, −14.6 | −15.98, −15.9 |
| 9 | 3.08, 3.2 | 4.95, 3.6 | 2.43, 2.9 |
| 10 | −2.92, −3.4 | −2.71, −2.7 | −2.97, −4.0 |

The worst seed breaks the 5 ps static-error budget at every corner, by a factor of three to five. The whole loop's static error without mismatch (0.30 ps at tt, 2.36 ps at ss, 0.58 ps at ff) is small beside it.

With mismatch on one device class at a time (`make static-error-classes`, tt, 10 seeds each), the clamp amplifier alone gives almost all of it:

| Devices with mismatch | Devices | Sigma (ps) | Worst \|error\| (ps) | Run time (s) |
|---|---|---|---|---|
| clamp: M17 to M21, M24, M25 | 7 | 8.3 | 16.6 | 212 |
| pump without the clamp: mirrors, cascodes, switches, dummies, preset gate | 18 | 0.58 | 1.78 | 164 |
| bias cell | 37 | 0.50 | 1.23 | 180 |
| PFD | 76 | 0.47 | 0.74 | 208 |

The seeds fall on different devices in these runs, so only the sigmas and worst figures compare with the full run, not the seeds one by one.

The mechanism is the one the clamp was built to remove. Between pulses PD and ND rest at VX, and each pulse connects them to VC, so an offset in the clamp moves charge into VC every cycle, from both sides with the same sign. About 0.03 fC flows per mV of offset, some 30 % of what the 100 fF on PD and ND would take at full transfer, because a 19 ps pulse does not finish it. The clamp's offset in lock has a sigma near 10 mV at every corner. Its input pair is 16 fins (3.75 mV a device), its mirror load 4 fins (7.5 mV) and its output inverter's NMOS 1 fin (15 mV, divided by the first stage's gain). The rest of the pump, whose mirrors were sized for matching, adds little.

## Open points

The static error under mismatch is far over budget (above). At ss each mV of clamp offset is 1.35 ps, so meeting 5 ps on the worst of ten seeds there needs the clamp's offset in lock under about 2 mV, against 16.6 mV on the worst seed now. The choices are larger clamp devices (the offset falls only as the square root of the fins), less capacitance on PD and ND, which brings back the complement-skew error those capacitors removed, or an offset-cancelled clamp. None of these has been tried. The pump and bias draw about 4 µA more than the first cut.
