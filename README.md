# ishphaselock

ishphaselock is a 16-phase delay-locked loop on ASAP7 (LVT FinFETs, 0.7 V ±5 %, 0 to 105 °C)
for the time-interpolating TDCs of a many-core accelerator's droop and skew monitors. It locks a
line of 16 current-starved cells to one period of the core clock (1.0 to 1.6 GHz), so adjacent
phases are T/16 apart (39.06 ps at 1.6 GHz). Its charge pump is drain-switched, with wide-swing
cascode mirrors, a clamping amplifier that holds the idle current path at VC, and complementary
switches with half-size dummies, so that the static phase error can stay under 5 ps untrimmed
(M. Feng et al., "The Design of Low-Jitter Delay-Locked Loop for Ultra High-Resolution Time
Measurement", Section II).

```
 CLK_IN -> inbuf -+-> dummy -> tap0 -> cell1 -> ... -> cell16 -> tap16 -> load cell -> tap17
                  |            every tap -> phase buffer P0..P17 -> TDC flops (P16, P17 dummies)
                  |            every tap -> detector buffer Q0..Q17 -> PFD (Q0, Q16), tap sampler
                  +-> div4 (TSPC /4) -> CLK_DIV4        PFD -> UP/DN -> charge pump -> VC -+- C_LF
                  |     retime flops <- sampler, VC window comparators <- VC --------------+
                  |     -> logic -> band[2:0], PRESET, PUMP_EN -> cells, pump, PFD
                  |
                  +-> line V: dummy -> tapV0 -> cell1 -> ... -> cell15 -> tapV15 -> load cell -> tapV16
                        PV0..PV16, QV0..QV16, PFD (QV0, QV15), sampler, pump -> VC_V -+- C_LF_V
                        retime flops, window comparators, VMIDV -> logic (vernier channel)
                        -> band_v[2:0], PRESET_V, PUMP_EN_V
```

The design is pre-layout. Leaf cells are xschem schematics in `cells/`, the levels above them
are SPICE in `spice/` (`line.spice`, `dll_core.spice`, line V's `line_v.spice` and
`dll_vernier.spice`, the top `dll_ip.spice`, and `design.spice` for C_LF and C_LF_V), benches are
plain ngspice decks in `benches/` with the Python that sweeps and measures them, the control logic
is `rtl/dll_ctrl.sv` with its cocotb testbench in `tb/`, and the sampled loop model is
`ishphaselock/model.py`. Each block has a page in `doc/`, and `doc/failures.md` keeps every design
failure with its cause and fix.

## Results

Every figure is marked schematic (transistor-level simulation of the schematics) or model (the
sampled loop, with parameters from schematic block benches at the same corner). Nothing is drawn,
so no figure comes from an extracted layout. Corners are tt (0.70 V, 25 C), ss (0.665 V, 105 C,
passives 1.15) and ff (0.735 V, 0 C, passives 0.85). The range rows run at 0 and 105 C at each
corner, and the table gives the worse of the two. Every figure in both tables is from CI's whole
run on a clean clone of d47f3b0 (`.ci/run`, 2026-12-24, SIGNOFF PASS).

| Row | Limit | tt | ss | ff | Kind | Run |
|---|---|---|---|---|---|---|
| range_fast | at most 625 ps | 358.74 | 514.35 | 260.56 | schematic | `signoff sim signoff/dll.toml line --corner C` |
| range_slow | at least 1000 ps | 1590.39 | 2155.30 | 1219.98 | schematic | same |
| band_overlap | at least 10 % | 76.74 | 79.93 | 70.05 | schematic | same |
| spacing | at most 5 ps (stretch 3) | 2.775 | 2.857 | 2.614 | schematic, 10 mismatch seeds | `signoff sim signoff/dll.toml spacing --corner C` |
| lock_tt, lock | at most 100 ns | 10.13 | 13.25 | 10.75 | schematic | `signoff sim signoff/dll.toml loop --corner C` |
| static_error | at most 5 ps | 0.397 | 0.048 | 0.503 | schematic, from a fit of the settled record | same |
| agreement_settling | at most 20 % | 11.08 | 18.21 | 0.03 | model against schematic | same |
| agreement_peak | at most 20 % | 9.98 | 7.90 | 4.52 | model against schematic | same |
| bandwidth_low | at least 15 MHz | 30.02 | 20.23 | 35.38 | model | `signoff sim signoff/dll.toml model --corner C` |
| bandwidth_high | at most 60 MHz | 37.98 | 26.26 | 42.47 | model | same |
| lock_time | at most 3 µs | 1.246 | 1.249 | 1.246 | model | same |
| ramp_lock | 0 drops | 0 | 0 | 0 | model | same |
| ramp_error | at most 10 ps | 0.34 | 0.17 | 0.45 | model | same |
| random_jitter | at most 3 ps rms (stretch 2) | | 1.154 | | estimate: schematic `.noise` and charge-kick ISFs, shaped by the model | `signoff sim signoff/dll.toml model --corner ss` |
| ripple | at most 10 ps p-p | | 1.401 | | schematic | `signoff sim signoff/dll.toml ripple --corner ss` |
| power | at most 1000 µW | 525.95 | | | schematic, the IP with line V off | `signoff sim signoff/dll.toml power --corner tt` |
| logic_failures, logic_cases, logic_unknown_outputs | 0, at least 6, 0 | 0, 37, 0 | | | RTL in Icarus | `make logic` |
| flow_violations, flow_setup, flow_hold, flow_derate | 0, at least 0 ns, at least 0 ns, at least 5 % | 0, 0.1465, 0.0188, 5.0 | | | routed logic, the flow's slow and fast Liberty | `signoff sim signoff/dll.toml flow` |

The vernier mode's rows are the project's own, in `signoff/dll.toml` beside the specification's.
Line V's range comes from the line bench's tap 15, because line V's 15 cells and tap loads are
exactly the main line's first fifteen. The integral error is the worst
|(V_k − V_0) − (M_k − M_0) − k·T/240| over k = 1 to 15, with both lines open and each trimmed to
D = T, and its limit is half a step (T/480).

| Row | Limit | tt | ss | ff | Kind | Run |
|---|---|---|---|---|---|---|
| vernier_range_fast | at most 625 ps | 336.15 | 481.86 | 244.54 | schematic | `signoff sim signoff/dll.toml line --corner C` |
| vernier_range_slow | at least 1000 ps | 1490.95 | 2020.21 | 1143.60 | schematic | same |
| vernier_overlap | at least 10 % | 76.66 | 79.91 | 70.09 | schematic | same |
| vernier_inl_1g6 | at most 1.30 ps | 0.633 | 0.520 | 0.262 | schematic | `signoff sim signoff/dll.toml vernier --corner C` |
| vernier_inl_1g0 | at most 2.08 ps | 0.355 | 0.538 | 0.277 | schematic | same |
| vernier_lock | at most 100 ns | 11.391 | 13.271 | 13.263 | schematic, line V's loop alone | `signoff sim signoff/dll.toml vernier_loop --corner C` |
| vernier_static_error | at most 5 ps | 0.549 | 0.033 | 0.833 | schematic, from a fit of the settled record | same |
| vernier_bandwidth_low | at least 15 MHz | 28.89 | 19.40 | 34.16 | model, line V's own blocks | `signoff sim signoff/dll.toml model --corner C` |
| vernier_bandwidth_high | at most 60 MHz | 37.13 | 25.19 | 41.40 | model, line V's own blocks | same |
| vernier_preset | 0 main comparator decisions | 0 | 0 | 0 | schematic | `signoff sim signoff/dll.toml vernier_preset --corner C` |
| vernier_power | at most 1000 µW | 833.52 | | | schematic, the IP with line V on | `signoff sim signoff/dll.toml power --corner tt` |
| bandwidth_high_tt | at most 60 MHz | 38.03 | | | model, for the pump faults | `signoff sim signoff/dll.toml bandwidth --corner tt` |

The rows are judged where the specification sets them: ripple and random jitter at ss, power at
tt. The other corners' figures are printed for the datasheet (`doc/datasheet.md`). Every row is met.
Everything still open stands in `signoff/pending`, which CI prints after the sign-off. A release run
(`signoff run signoff/dll.toml --release`) on a clean clone of a456eff, before line V's clock gate and
the shaped pump, gave SIGNOFF PASS on 2026-12-24 with all six faults caught, the bias-resistor fault
among them (bandwidth_high_tt 90.85 MHz). No release was run on 5f9bcc3.

The power row is the whole IP, both channels on one input buffer and bias, and the logic with
line V off as it is after reset. Line V's clock gate then holds its cells, buffers, sampler, PFD
and divider still, and sleep switches on its pump's bias cut the pump, clamp, trim and shaping tails, so its channel draws 29.8 µW, nearly all of it in its replica and comparators. The IP with line V on draws 833.52 µW (vernier_power), and the power bench's page gives the split.

The spacing stretch row (3 ps) now reads as met at every corner, but the line did not improve.
The bias gained three transistors for VMIDV, which moved every later device's mismatch draw, and
with those three left out of the netlist the bench gives 3.217 ps at tt again (the vernier page).
The worst of ten seeds moves by about 0.4 ps between draws. Most of the mismatch comes from the
phase buffers' first inverter (`make spacing-classes`, on the spacing bench's page).

The project's own row `bandwidth_high_tt` holds bandwidth_high's limit at tt on a short bench, so
that the pump faults rerun that bench alone instead of three model benches.

Random jitter is an estimate. ngspice has no periodic noise analysis, so the bench takes each
block's device noise from `.noise` at operating points held through the transition, weights it by
the impulse sensitivity measured with small charge kicks in one transient, and shapes it by the
loop's transfer from each source to tap 16. It is estimated at ss, where the row is judged. Pump,
bias and filter noise are not in the row's figure. The bench prints them as a second figure,
`rj_with_pump_bias_ps`, 1.244 ps at ss in the same run (pump 0.18, clamp 0.36, VCP 0.23 ps), inside
the stretch row's 2 ps. The pump's noise deck holds the whole pump cell, its shaping leg with it. The
page of the noise bench gives the method and what it leaves out.

Every row was also recomputed with every local wire load doubled, which stands in for the
layout. `doc/margin.md` gives each row at both loads, from `signoff sim` runs on d47f3b0 (2026-12-24),
and the datasheet adds the vernier rows. At 2× agreement_settling misses its limit at ss (20.02 %
against 20 %), and line V's static error is not measured at tt, on a tail of 1.96 ps that the
record can't tell from a drift. Every other row holds at 2×. The tightest are
range_fast at ss (601.26 ps, 3.8 % inside its limit), the spacing stretch row at tt and ff
(2.73 ps, 9.0 %) and vernier_range_fast at ss (563.69 ps, 9.8 %). The bandwidth rows hold at least
10 % at every corner with both wire loads and, from the bandwidth bench, at the four crossings
(main 19.37 to 49.26 MHz, line V 18.45 to 47.45 MHz, the loop model's page).

The model carries the core's own capacitance on VC beside C_LF (314 to 479 fF) and the delay's lag
behind VC (VCP follows VC through the replica), both measured by `benches/model_vc.sp` inside the
model bench, and C_LF is 1.05 pF. It also carries the window comparators' input filters as a
second state on VC (189 to 244 fF behind 32 to 56 ns), which the model bench measures. It settles
within 11.1, 18.2 and 0.03 % of the transistor loop at tt, ss and ff (`doc/failures.md` has the
three attempts).

The static error row is judged at the corners without mismatch. With ten seeds of mismatch on
every device between tap 0, tap 16 and VC, the worst seed leaves 3.00, 3.83 and 2.30 ps at tt, ss
and ff (`make static-error-mismatch` on eda21d7), and added to the whole loop's own error of CI's
run on 5f9bcc3 as a worst case it comes to 3.97, 3.88 and 3.63 ps. The detector buffers' first inverters give
the largest share.

The loop bench reads the static error from the settled record: a fit of the pairs after the lock
to a decaying tail, whose amplitude and time constant it prints. At ss the comparators' filters
leave a tail of 1.35 ps with 58.5 ns, and the fit reads 0.048 ps under it (the plain mean from the
lock on read 2.06 ps on an earlier tree). The loop bench's page gives the fit.

Block figures, each from the bench named (details in `doc/`). Those from the model bench come from the same CI run; those from a make target come from its own earlier run, which the bench's page names:

| Block | Figure | tt | ss | ff | Kind | Run |
|---|---|---|---|---|---|---|
| Pump and bias | I_up / I_dn at VMID (µA) | 32.97 / 33.02 | 27.50 / 27.55 | 40.75 / 40.82 | schematic | model bench |
| Pump | locked-cycle charge (fC), as static error (ps) | −0.0112, 0.34 | −0.0028, 0.10 | −0.0179, 0.44 | schematic, model | model bench |
| Bias | start-up from zero current, VMID on C_LF (ns) | 102.5 | 136.5 | 74.3 | schematic | model bench |
| PFD | least UP / DN width (ps) | 18.5 / 23.0 | 25.2 / 30.7 | 14.6 / 18.5 | schematic | model bench |
| Sampler | D/T where EARLY falls / LATE rises; S8's skew (ps) | 0.937 / 1.068; 10.5 | 0.934 / 1.069; 13.5 | 0.940 / 1.066; 8.5 | schematic | model bench |
| Line | delay gain at VMID over the bands (1/V) | 7.37 to 7.56 | 7.10 to 7.32 | 6.24 to 7.07 | schematic | model bench |
| Comparators | window pull-in over 10 seeds (mV) | | 7.42 (worst corner) | | schematic | `make vc-window-bench` |
| Phase buffer | capacitor for 8 clock pins and 2 fF (fF) | 4.97 | 5.11 | 4.94 | schematic | model bench |
| Core | capacitance on VC beside C_LF (fF), delay's immediate share, lag (ns) | 348, 0.47, 1.83 | 313, 0.55, 1.57 | 505, 0.57, 1.43 | schematic | model bench |
| Comparators | input filters' load on VC (fF), time constant (ns) | 217, 43.4 | 244, 56.3 | 188, 32.1 | schematic | model bench |
| Supply ripple | tap 16 jitter with the ripple on inbuf / line / bias / pump alone, C_LF 0.975 pF and the pump before its trim amplifier (ps p-p) | | 0.07 / 0.28 / 1.31 / 0.05 | | schematic | `make ripple-shares CORNER=ss` |
| Noise | random jitter from cells / inbuf and dummy / phase buffer / detector buffers (ps rms) | | 1.103 / 0.311 / 0.140 / 0.060 | | estimate | model bench |
| Spacing | worst error with mismatch on the phase and detector buffers alone (ps) | | 2.628 | | schematic | `make spacing-classes` |
| Taps 0 and 16 to VC | static error over 10 mismatch seeds, sigma / worst (ps) | 1.57 / 2.87 | 1.63 / 3.81 | 1.39 / 2.83 | schematic, 10 seeds | `make static-error-mismatch` |

The crossings (ss at 0 C, ff at 105 C and 0.665 V, and the passives against the transistors) are
recorded in `doc/crossings.md`.

Power at tt and 1.6 GHz in lock, split by block (power bench, schematic, CI's run above). Each
block's figure is what its own supply terminals draw, so it includes the loads that it drives. The
TDC flops are on their own supply and are not counted. The pump and bias share is over its budget
since the trim amplifier, VMIDV's divider, the halved dividers and the shaping leg went in, which
the total absorbs. The first column is the IP and the logic with line V off (the power row), the second the
IP with both lines locked (vernier_power). These are from CI's run on d47f3b0.

| Block | Budget (µW) | Line V off (µW) | Line V on (µW) |
|---|---|---|---|
| Input buffer and dummy cells | 40 | 10.31 | 10.51 |
| Delay cells | 330 | 107.28 | 107.28 |
| Phase buffers | 150 | 104.58 | 104.59 |
| Detector buffers | 40 | 31.22 | 31.22 |
| Pump, clamp, trim amplifier, shaping leg, bias and replica | 100 | 117.53 | 117.52 |
| PFD and sampler | 50 | 23.89 | 23.90 |
| div4 and retime flops | 30 | 3.70 | 3.70 |
| Comparators | 10 | 5.14 | 5.14 |
| Line V: clock gate | | 0.21 | 3.12 |
| Line V: cells / phase buffers / detector buffers | | 0.04 / 0.03 / 0.01 | 119.80 / 99.02 / 29.18 |
| Line V: pump, sleep switches and replica / PFD and sampler / retime flops / comparators | | 24.18 / 0.02 / 0.01 / 5.31 | 52.06 / 24.01 / 3.05 / 5.18 |
| Logic (gate netlist on kit cells, 400 MHz), both channels | 120 | 92.54 | 94.26 |
| Total | 870 | 525.95 | 833.52 |

## Getting started

The machine needs ngspice 45, xschem, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT`, Python 3.11
and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line reads SIGNOFF PASS
is signed off. CI (`.ci/run`) installs what it uses, runs the tests with `make test` and then
`signoff run signoff/dll.toml` whole, and prints `signoff/pending`.

    make test                      # the tests
    signoff run signoff/dll.toml   # every row at every corner, then the faults
    signoff sim signoff/dll.toml loop --corner tt   # one bench at one corner

Block benches are make targets (`line`, `cp-bench`, `bias-bench`, `pfd-bench`, `en-release-bench`,
`sampler-bench`, `div4-bench`, `buffers-bench`, `vc-window-bench`, `model`, `model-cases`,
`model-loop`, `logic`, `logic-synth`, `spacing-bench`, `spacing-classes`, `line-full-flops`,
`ripple-bench`, `ripple-shares`, `power-bench`, `noise`, `noise-linearity`,
`static-error-mismatch`, `static-error-classes`, `cp-offset`, `margin`, `margin-doc`, `datasheet`,
`flow`, `flow-plot`, `flow-drc`, `vernier-seeds`, `vernier-loop`, `vernier-both`,
`clock-gate-bench`), most with
`CORNER=tt|ss|ff`. `make plots` redraws the three figures below.

## Run time

The budgets, on one thread: 12 minutes a corner for the loop and the spacing bench, 5 minutes a
corner and temperature for the line, and 5 minutes for every other bench; the whole sign-off
(rows and faults) within 150 CPU-minutes, and CI within 30 minutes on 8 cores.

Every sign-off bench prints its own CPU time (with its children, ngspice included) and wall time
as `bench_cpu_s` and `bench_wall_s`. `make run-time` reads them from the logs of the last
`signoff run` and prints one line a run with the CPU-minutes of the rows and the faults, and it
exits non-zero when a run gave no figures. `make run-time-doc` writes the table below from the
same logs. This one is from CI's run on a clean clone of c658f97 (2026-12-24), which took 38.1
minutes on 8 cores from the first package to the last line: 32.2 for the rows and 5.2 for the
five faults. CI on d47f3b0, an hour earlier with the same benches, took 33.8 minutes. The bias-resistor fault runs only with `--release`.

<!-- run-time table: written by make run-time-doc -->
CPU and wall time of every bench run in the last `signoff run signoff/dll.toml`, read from the figures `bench_cpu_s` and `bench_wall_s` that each bench prints (schematic netlists). signoff does not record the commit it ran on; the tree was at c658f97 when the table was written. Runs of one check share the machine, so their wall times overlap.

| Bench | Corner or fault | CPU s | Wall s |
|---|---|---|---|
| bandwidth | tt | 152 | 153 |
| flow | tt | 371 | 276 |
| line | ff_temp_0 | 88 | 88 |
| line | ff_temp_105 | 94 | 94 |
| line | ss_temp_0 | 111 | 112 |
| line | ss_temp_105 | 120 | 120 |
| line | tt_temp_0 | 100 | 100 |
| line | tt_temp_105 | 101 | 101 |
| logic | tt | 20 | 20 |
| loop | ff | 928 | 945 |
| loop | ss | 898 | 912 |
| loop | tt | 921 | 938 |
| model | ff | 448 | 462 |
| model | ss | 614 | 631 |
| model | tt | 512 | 532 |
| power | tt | 783 | 799 |
| ripple | ss | 220 | 220 |
| spacing | ff | 560 | 564 |
| spacing | ss | 492 | 495 |
| spacing | tt | 526 | 527 |
| vernier | ff | 145 | 145 |
| vernier | ss | 97 | 97 |
| vernier | tt | 98 | 98 |
| vernier_loop | ff | 866 | 867 |
| vernier_loop | ss | 750 | 750 |
| vernier_loop | tt | 783 | 783 |
| vernier_preset | ff | 147 | 147 |
| vernier_preset | ss | 120 | 120 |
| vernier_preset | tt | 138 | 138 |
| bandwidth | cp_mirror_fins at tt | 126 | 126 |
| ripple | cp_up_switch_phases at ss | 189 | 189 |
| flow | flow_hold_margin at tt | 352 | 246 |
| logic | logic_lock_count_short at tt | 19 | 19 |
| vernier | vernier_load_cell at ff | 132 | 132 |
| vernier | vernier_load_cell at ss | 78 | 77 |
| vernier | vernier_load_cell at tt | 101 | 100 |

The rows took 186.7 CPU-minutes over 29 runs and the faults 16.6 over 7, 203.3 in all against 150.
signoff's report gives 32.2 minutes for its spec check and 5.2 minutes for its faults check (wall); CI's own wall time is not in these logs.
<!-- end of the run-time table -->

Against the budgets:

| Bench | Budget, one run | CI on 5f9bcc3, CPU-s a run | CI on c658f97, CPU-s a run | What is over, or what changed |
|---|---|---|---|---|
| loop | 720 s | 648 to 690 | 898 to 928 | over on this run; the same deck in both |
| vernier_loop | 720 s | 624 to 719 | 750 to 867 | over on this run; line V's pump now sleeps while off |
| model | 300 s | 326 to 454 | 448 to 614 | over |
| spacing | 720 s | 368 to 418 | 492 to 560 | within budget |
| line | 300 s | 65 to 91 | 88 to 120 | within budget; line V's range is read from the same runs |
| vernier | 300 s | 74 to 114 | 97 to 145 | within budget |
| vernier_preset | 300 s | 106 to 129 | 120 to 147 | within budget |
| bandwidth | 300 s | 111 | 152 | within budget: gives the pump faults a short bench |
| power | 300 s | 580 | 783 | over: the IP deck with line V off (the power row) and with line V on, and a logic deck for each mode |
| ripple | 300 s | 168 | 220 | within budget |
| flow | 300 s | 299 | 371 | over on this run (two threads) |

The whole run took 203.3 CPU-minutes against 150, rows 186.7 and faults 16.6, against 179.7 on
d47f3b0 an hour earlier with the same benches, 157.6 on 5f9bcc3 and 211.8 on bd0d02f. Between
5f9bcc3 and c658f97 only line V's channel changed, yet the main loop's deck took 35 % more CPU and
the line and spacing decks about a third more, so the rise is the machine's. Trees with the same benches have taken from about 158 to 212 CPU-minutes depending on the
machine, so `run_time` stays in the pending list.
The cuts tried, kept and dropped, are in the failure notes (sixth and seventh cuts). Neither the
loop benches nor the spacing bench gave a safe cut: a 3 ps step stops the loop deck at ff, a
record under 66 ns leaves the static error at ss unmeasured, and a 10 ps step moves the spacing
trim by 12 ps.

## Plots

![Line tuning curves per band at tt](doc/tuning_tt.png)

Tuning curves at tt and 25 C (schematic, `benches/line.py --plot`), every band over the control
window, with the phase buffers loaded by the fitted capacitor.

![Lock transient at tt](doc/lock_tt.png)

Lock transient at tt (schematic), from the loop bench's run at tt above (`benches/loop.py --corner tt
--plot`, run by hand on this design), which read lock_ns = 8.876 and a static error of 0.427 ps.

![Phase noise at tap 16 by source, ss](doc/phase_noise_ss.png)

Added phase noise at tap 16 at ss and 1.6 GHz by source, an estimate from schematic `.noise` and
charge-kick ISFs shaped by the loop model (`make noise-plot`, C_LF 0.975 pF), 1.12 ps rms from 1 to
800 MHz. The model bench at C_LF 0.68 pF gives the same 1.123 ps.

![Routed control logic](doc/flow_routed.png)

The control logic after the stock OpenROAD flow on ASAP7 (`make flow`, then `make flow-plot`),
cells and signal routing, 18 µm square.
