# Whole-loop bench

The loop bench runs the whole transistor loop (`dll_core`: input buffer, line, sampler, PFD, pump, bias, divider and window comparators) at 1.6 GHz from a known phase error and measures how it locks. The logic is not in the deck. Its outputs are sources behind 1 kΩ onto 3 fF: the band is held, PRESET stays low, and PUMP_EN rises once at 2 ns, which the PFD applies on a later falling input edge (R5), so the first pair it compares is a tap 0 edge and its own tap 16 edge.

## How a run is set up

1. The phase buffers' load is the model bench's fit (`benches/model_flop.sp`), made once for the blocks: one capacitor with the delay of eight flop clock pins, 2 fF and a wire.
2. The band is the fastest one that reaches T (625 ps) at the slow end of the usable window. It is found by probing the open line (`line.probe`) at that end from band 0 up, which is the band the logic's search would settle in when T lies inside the window.
3. That band is probed at the window's fast end and middle too. ln D is fitted as a quadratic in VC, and VC is preset for D = 9T/8, or for D = 7T/8 where 9T/8 lies beyond the slow end. Either way the preset stays inside the window, as the plan requires (L10).
4. The deck `benches/loop.sp` runs with these settings as parameters.

| Parameter | Meaning |
|---|---|
| band | band code, driven onto B0 to B2 |
| vc0 | preset VC (`.ic` on the loop filter) |
| period | reference period |
| release | PUMP_EN rising edge |
| stop | end of the record, at least 68 ns after the release |
| cload | fitted phase-buffer load |

The phase error is e_k = t16(k) − t0(k+1), edges counted from the start. `lock_ns` is the last time |e_k| exceeds 10 ps after the release, and at least 50 ns must follow it. A lock the record can't confirm reads as the whole record. When the model bench runs the loop (bench `loop`), it first runs the model from the same band and preset, and stretches the record to 1.6 times the model's lock time plus 50 ns and the enable delay, if that is longer than 68 ns, so that a transistor loop up to 1.6 times slower than the model still shows its hold time. `static_error_ps` is the mean error after the lock. `benches/loop.py` also gives `run_step(corner, workdir)`, which returns the band, the preset VC, the first error after the release and the paired (times, errors) arrays, so the model bench can run its model from the same start.

## Results

All figures are schematic, from `signoff sim signoff/dll.toml loop --corner C` (the model bench with `--loop`, which runs `run_step`), each corner at its own temperature, with C_LF at 0.68 pF. The model columns come from the same command. Start error and final VC are read from the same records with `benches/loop.py --corner C --remeasure`.

| Corner | Band | Preset VC (V) | Start error (ps) | Record (ns) | lock_ns | static_error_ps | Final VC (V) | Settling, transistors / model (ns) | Peak, transistors / model (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.3223 (7T/8) | −79.1 | 68.0 | 10.13 | 0.69 | 0.3072 | 10.63 / 10.62 | −79.1 / −80.3 |
| ss | 0 | 0.3266 (9T/8) | +73.5 | 73.3 | 12.63 | 2.16 | 0.3437 | 13.75 / 15.00 | 74.9 / 76.0 |
| ff | 2 | 0.3374 (7T/8) | −80.2 | 68.0 | 8.88 | 0.86 | 0.3215 | 9.38 / 10.00 | −80.2 / −80.1 |

Limits: lock_ns at most 100, static_error_ps at most 5, and the model within 20 % of the transistors on settling time and peak error. The agreement on settling is 0.03 % at tt, 9.1 % at ss and 6.6 % at ff, and on the peak 1.6 %, 1.4 % and 0.13 %. Settling times are read on the pair grid, so one period (0.625 ns) is 4.5 to 6.7 % of them.

With C_LF at 0.975 pF and a model that put the pump's charge on C_LF alone, ff missed (22.2 %). The ratio e_(k+1)/e_k showed why. The model ran at 0.82 from the first corrected pair, while the transistors started at 0.93 and reached about 0.80 only after ten cycles. VC moved by only 0.57 to 0.67 of the model's step in each of the first ten cycles, which pointed at capacitance on VC beside C_LF, and the line's delay change per millivolt started at 2.7 ps/mV and rose to 5.5 to 6.5 ps/mV against a static slope of 4.5 ps/mV, so the delay follows VC with a lag (VCP trails VC through the replica). The model now carries both, measured at each corner by `model_vc.sp` (see the loop model page), and moves VC from the third pair after PUMP_EN, as these records do.

![Lock transient at tt](lock_tt.png)

## Run time

CPU time of the transient on one thread (ngspice's own figure), and the whole bench's wall time, with three corners side by side and a load average of 4 to 7 on the 8 cores:

| Corner | Record (ns) | Transient | CPU s per simulated ns | Whole bench |
|---|---|---|---|---|
| tt | 68.0 | 1434 s | 21.1 | 1942 s |
| ss | 73.3 | 1200 s | 16.4 | 1601 s |
| ff | 68.0 | 1641 s | 24.1 | 2199 s |

That is 27 to 37 minutes a corner, against the 12-minute budget. The block measurements before the transient, `model_vc.sp` among them, take 6 to 8 minutes of it. The tight charge tolerance resolves every edge.

Where the time goes was read from runs of this deck at tt with `.options acct`, over the same 70 ns record on one thread. Device evaluation takes 82 % of the run (1078 of 1314 s), about 4.4 ms per Newton iteration of the 1,100 BSIM-CMG devices. Each simulated nanosecond costs about 870 time points at 3.4 iterations each, and 27 % of the points are rejected, every one on the truncation error, none on Newton. The settings tried against it all failed or saved little:

| Setting | Effect at tt |
|---|---|
| `.options klu` | same points and iterations, 12 % less CPU (matrix and operating point), e_k within 0.04 ps |
| chgtol 2e-17 | 16 % fewer points, more iterations a point, stops at 11.3 ns |
| chgtol 5e-17, or reltol 2e-3 | stops before 0.5 ns |
| gear | 60 % more points |
| `xmu=0.4` | moves e_k by 2 ps |
| vntol 1e-5 or 1e-4 | 3 to 6 % fewer iterations, moves e_k by 0.07 to 0.17 ps |

The 12-minute budget would need about a third fewer device evaluations, which takes a simulator built with its predictor (for step control on node voltages), device models with voltage limiting, or fewer devices. We keep the default solver, since KLU alone does not bring the bench within its budget.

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
