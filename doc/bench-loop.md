# Whole-loop bench

The loop bench runs the whole transistor loop (`dll_core`: input buffer, line, sampler, PFD, pump, bias, divider and window comparators) at 1.6 GHz from a known phase error and measures how it locks. The logic is not in the deck. Its outputs are sources behind 1 kΩ onto 3 fF: the band is held, PRESET stays low, and PUMP_EN rises once at 2 ns, which the PFD applies on a later falling input edge (R5), so the first pair it compares is a tap 0 edge and its own tap 16 edge.

## How a run is set up

1. The phase buffers' load is fitted once (`line.flop_load`): one capacitor with the delay of eight flop clock pins and 2 fF.
2. The band is the fastest one that reaches T (625 ps) at the slow end of the usable window. It is found by probing the open line (`line.probe`) at that end from band 0 up, which is the band the logic's search would settle in when T lies inside the window.
3. That band is probed at the window's fast end and middle too. ln D is fitted as a quadratic in VC, and VC is preset for D = 9T/8, or for D = 7T/8 where 9T/8 lies beyond the slow end. Either way the preset stays inside the window, as the plan requires (L10).
4. The deck `benches/loop.sp` runs with these settings as parameters.

| Parameter | Meaning |
|---|---|
| band | band code, driven onto B0 to B2 |
| vc0 | preset VC (`.ic` on the loop filter) |
| period | reference period |
| release | PUMP_EN rising edge |
| stop | end of the record, 68 ns after the release |
| cload | fitted phase-buffer load |

The phase error is e_k = t16(k) − t0(k+1), edges counted from the start. `lock_ns` is the last time |e_k| exceeds 10 ps after the release, and at least 50 ns must follow it, so a lock later than 18 ns reads as the whole record. `static_error_ps` is the mean error after the lock. `benches/loop.py` also gives `run_step(corner, workdir)`, which returns the band, the preset VC, the first error after the release and the paired (times, errors) arrays, so the model bench can run its model from the same start.

## Results

All figures are schematic, from `.venv/bin/python benches/loop.py --corner <corner>`, each corner at its own temperature (tt 25 °C, ss 105 °C, ff 0 °C). They were taken with the cells in the tree of 22 December, before the line and pump redesigns were merged.

| Corner | Band | Preset VC (V) | Start error (ps) | lock_ns | static_error_ps | Final VC (V) |
|---|---|---|---|---|---|---|
| tt | 1 | 0.3454 (7T/8) | -81.7 | 10.13 | 0.39 | 0.3290 |
| ss | 0 | 0.3266 (9T/8) | +72.6 | 10.75 | 2.21 | 0.3434 |
| ff | 3 | 0.3584 (7T/8) | -83.8 | 8.25 | 0.84 | 0.3409 |

Limits: lock_ns at most 100, static_error_ps at most 5.

At tt band 1 reaches 702 ps at the slow end of the window, just short of 9T/8 (703 ps), so the run starts from 7T/8. At ss the line drops its first pulse while it starts from rest, long before the release, so edges are counted from 1 ns. The ss figures were measured again from the same run with `--remeasure` after that change.

![Lock transient at tt](lock_tt.png)

## Run time

CPU time on one thread, with the machine shared by other jobs:

| Corner | Transient | Whole bench |
|---|---|---|
| tt | 1774 s | 1769 s user |
| ss | 1343 s | 1326 s user |
| ff | 1764 s | 1879 s user |

That is 22 to 31 minutes a corner, against the 12-minute budget. The tight charge tolerance resolves every edge, so the run costs about 25 s a simulated nanosecond.

## Time step

The deck needs two settings that earlier loop decks lacked, and with them it runs with trap integration and no step limit below 12.5 ps.

First, ngspice's default charge tolerance (`chgtol`, 10 fC) is far above the charge our lightest nodes swing (a 0.15 fF wire and a few gates, 0.1 to 0.5 fC), so the truncation-error control never sees their edges and lets a time step cross a whole edge. Newton then fails on that step. ngspice retries at an eighth of the step, starting from the last iterate of the failed attempt. Native SPICE devices restart from their stored state and limit their junction voltages, but the BSIM-CMG devices come through OSDI without either (the kit's Verilog-A has no `$limit`), so every retry starts from the same point far outside the rails and the step falls to 1.6e-23 s. The node in the message (`clk_in`) is only the first free node of a solution vector that has gone bad everywhere. We set `chgtol=1e-17`, which keeps trtol (7) times the tolerance below the lightest node's swing.

Second, the operating point leaves every holding static latch at its balance point. The sampler's slave latches and the window comparators' output latches regenerate in the first 0.2 ns, on light nodes, before any clock edge. The deck starts them resolved with `.ic`, as a reset would.

On the small deck from the tool notes (input buffer, 18 delay cells, every tap's detector buffer on 1 fF, trap, 12.5 ps limit, 10 ns at tt):

| chgtol | Result | Time points | CPU |
|---|---|---|---|
| 1e-14 (default) | stops at 0.29 ns | | |
| 1e-15 | stops at 0.37 ns | | |
| 1e-16 | runs | 3245 | 33 s |
| 1e-17 | runs | 6548 | 62 s |
| 1e-14, 3 ps limit | runs | 3530 | 33 s |

On the whole loop at tt, trap with a 12.5 ps limit:

| Setting | Result |
|---|---|
| default chgtol | stops at 0.18 ns (latches regenerating) |
| latches set, default chgtol | stops at 0.23 ns (first clock edge) |
| latches set, chgtol 3e-16 | stops at 0.99 ns |
| latches set, chgtol 1e-16 | 4 ns in 51 s |
| latches set, chgtol 5e-17 | stops at 7.5 ns, after the pump release |
| latches set, chgtol 1e-17 | runs (this deck) |
| gear with a 3 ps limit, as before | stops at 0.79 ns |

Note that the step control, not a limit, now sets the step, and every edge is resolved to the truncation tolerance. In a DLL some node switches every 20 ps or so, so the run does not get cheaper than the old 3 ps limit. It gets more accurate and no longer stops.
