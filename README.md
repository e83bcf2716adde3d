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
                        retime flops <- sampler, VC window comparators <- VC --------------+
                        -> logic -> band[2:0], PRESET, PUMP_EN -> cells, pump, PFD
```

The design is pre-layout. Leaf cells are xschem schematics in `cells/`, the levels above them
are SPICE in `spice/` (`line.spice`, `dll_core.spice`, and `design.spice` for C_LF), benches are
plain ngspice decks in `benches/` with the Python that sweeps and measures them, the control logic
is `rtl/dll_ctrl.sv` with its cocotb testbench in `tb/`, and the sampled loop model is
`ishphaselock/model.py`. Each block has a page in `doc/`, and `doc/failures.md` keeps every design
failure with its cause and fix.

## Results

Every figure is marked schematic (transistor-level simulation of the schematics) or model (the
sampled loop, with parameters from schematic block benches at the same corner). Nothing is drawn,
so no figure comes from an extracted layout. Corners are tt (0.70 V, 25 C), ss (0.665 V, 105 C,
passives 1.15) and ff (0.735 V, 0 C, passives 0.85). The range rows run at 0 and 105 C at each
corner, and the table gives the worse of the two. Every figure in the table is from CI's whole run on commit 8e8ecbd
(`.ci/run` on a clean clone).

| Row | Limit | tt | ss | ff | Kind | Run |
|---|---|---|---|---|---|---|
| range_fast | at most 625 ps | 358.7 | 514.4 | 260.6 | schematic | `signoff sim signoff/dll.toml line --corner C` |
| range_slow | at least 1000 ps | 1590.4 | 2155.3 | 1220.0 | schematic | same |
| band_overlap | at least 10 % | 76.7 | 79.9 | 70.1 | schematic | same |
| spacing | at most 5 ps (stretch 3) | 3.217 | 3.366 | 2.987 | schematic, 10 mismatch seeds | `signoff sim signoff/dll.toml spacing --corner C` |
| lock_tt, lock | at most 100 ns | 8.876 | 12.00 | 8.875 | schematic | `signoff sim signoff/dll.toml loop --corner C` |
| static_error | at most 5 ps | 0.43 | 2.06 | 0.64 | schematic | same |
| agreement_settling | at most 20 % | 13.29 | 14.31 | 0.03 | model against schematic | same |
| agreement_peak | at most 20 % | 1.64 | 1.43 | 0.08 | model against schematic | same |
| bandwidth_low | at least 15 MHz | 24.9 | 17.4 | 26.29 | model | `signoff sim signoff/dll.toml model --corner C` |
| bandwidth_high | at most 60 MHz | 44.98 | 33.2 | 50.03 | model | same |
| lock_time | at most 3 µs | 1.251 | 1.251 | 1.246 | model | same |
| ramp_lock | 0 drops | 0 | 0 | 0 | model | same |
| ramp_error | at most 10 ps | 0.38 | 0.07 | 0.48 | model | same |
| random_jitter | at most 3 ps rms (stretch 2) | 0.829 | 1.123 | 0.649 | estimate: schematic `.noise` and charge-kick ISFs, shaped by the model | `signoff sim signoff/dll.toml model --corner C` |
| ripple | at most 10 ps p-p | | 1.514 | | schematic | `signoff sim signoff/dll.toml ripple --corner ss` |
| power | at most 1000 µW | 433.61 | | | schematic | `signoff sim signoff/dll.toml power --corner tt` |
| logic_failures, logic_cases, logic_unknown_outputs | 0, at least 6, 0 | 0, 25, 0 | | | RTL in Icarus | `make logic` |
| flow_violations, flow_setup, flow_hold, flow_derate | 0, at least 0 ns, at least 0 ns, at least 5 % | 0, 0.2033, 0.0205, 5.0 | | | routed logic, the flow's slow and fast Liberty | `signoff sim signoff/dll.toml flow` |

The rows are judged where the specification sets them: ripple and random jitter at ss, power at
tt. The other corners' figures are printed for the datasheet (`doc/datasheet.md`). Every row is met.
Everything still open stands in `signoff/pending`, which CI prints after the sign-off. The spacing stretch row (3 ps) is missed at tt and ss. Most of the mismatch comes from
the phase buffers' first inverter (`make spacing-classes`, on the spacing bench's page).

Random jitter is an estimate. ngspice has no periodic noise analysis, so the bench takes each
block's device noise from `.noise` at operating points held through the transition, weights it by
the impulse sensitivity measured with small charge kicks in one transient, and shapes it by the
loop's transfer from each source to tap 16. Pump, bias and filter noise are not in the figure
(the page of the noise bench gives the method and what it leaves out).

Every row was also recomputed with every local wire load doubled, which stands in for the
layout. `doc/margin.md` gives each row at both loads. Every row holds at 2×. The tightest are
range_fast at ss (601.26 ps, 3.8 % inside its limit) and agreement_settling at ss (18.54 %, 7.3 %).

The model carries the core's own capacitance on VC beside C_LF (318 to 512 fF) and the delay's lag
behind VC (VCP follows VC through the replica), both measured by `benches/model_vc.sp` inside the
model bench, and C_LF is 0.68 pF. It settles within 13.3, 14.3 and 0.03 % of the transistor loop
at tt, ss and ff (`doc/failures.md` has the three attempts).

The static error row is judged at the corners without mismatch. With ten seeds of mismatch on the
PFD, pump and bias, the worst seed leaves 3.31, 4.36 and 2.64 ps at tt, ss and ff
(`make static-error-mismatch`), because a slow trim amplifier nulls the offset of the pump's clamp
amplifier. The whole loop's own error at the corner (2.06 ps at ss) is not in that figure.

Block figures, each from the bench named (details in `doc/`):

| Block | Figure | tt | ss | ff | Kind | Run |
|---|---|---|---|---|---|---|
| Pump and bias | I_up / I_dn at VMID (µA) | 26.79 / 26.82 | 22.10 / 22.13 | 33.20 / 33.25 | schematic | model bench |
| Pump | locked-cycle charge (fC), as static error (ps) | −0.0101, 0.38 | −0.0016, 0.07 | −0.0160, 0.48 | schematic, model | model bench |
| Bias | start-up from zero current, VMID on C_LF (ns) | 132.5 | 174.0 | 97.2 | schematic | model bench |
| PFD | least UP / DN width (ps) | 18.5 / 23.0 | 25.2 / 30.7 | 14.6 / 18.5 | schematic | model bench |
| Sampler | D/T where EARLY falls / LATE rises | 0.937 / 1.052 | 0.934 / 1.045 | 0.940 / 1.057 | schematic | model bench |
| Line | delay gain at VMID over the bands (1/V) | 7.37 to 7.53 | 7.11 to 7.34 | 6.45 to 7.07 | schematic | model bench |
| Comparators | window pull-in over 10 seeds (mV) | | 7.42 (worst corner) | | schematic | `make vc-window-bench` |
| Phase buffer | capacitor for 8 clock pins and 2 fF (fF) | 4.97 | 5.11 | 4.94 | schematic | model bench |
| Core | capacitance on VC beside C_LF (fF), delay's immediate share, lag (ns) | 356, 0.47, 1.83 | 319, 0.56, 1.63 | 512, 0.57, 1.46 | schematic | model bench |
| Supply ripple | tap 16 jitter with the ripple on inbuf / line / bias / pump alone, C_LF 0.975 pF and the pump before its trim amplifier (ps p-p) | | 0.07 / 0.28 / 1.31 / 0.05 | | schematic | `make ripple-shares CORNER=ss` |
| Noise | random jitter from cells / inbuf and dummy / phase buffer / detector buffers (ps rms) | 0.783 / 0.243 / 0.110 / 0.051 | 1.067 / 0.304 / 0.158 / 0.064 | 0.599 / 0.217 / 0.105 / 0.066 | estimate | model bench |
| Spacing | worst error with mismatch on the phase and detector buffers alone (ps) | | 2.628 | | schematic | `make spacing-classes` |
| Pump, PFD and bias | static error over 10 mismatch seeds, sigma / worst (ps) | 2.02 / 3.31 | 2.71 / 4.36 | 1.48 / 2.64 | schematic, 10 seeds | `make static-error-mismatch` |

The crossings (ss at 0 C, ff at 105 C and 0.665 V, and the passives against the transistors) are
recorded in `doc/crossings.md`.

Power at tt and 1.6 GHz in lock, split by block (power bench, schematic). Each block's figure is
what its own supply terminals draw, so it includes the loads that it drives. The TDC flops are on
their own supply and are not counted. The pump's share is 0.8 µW over its budget since the trim
amplifier went in (about 5 µA at tt), which the total absorbs.

| Block | Budget (µW) | tt (µW) |
|---|---|---|
| Input buffer and dummy cell | 40 | 9.10 |
| Delay cells | 330 | 107.26 |
| Phase buffers | 150 | 104.56 |
| Detector buffers | 40 | 31.21 |
| Pump, clamp, trim amplifier, bias and replica | 100 | 100.81 |
| PFD and sampler | 50 | 23.27 |
| div4 and retime flops | 30 | 3.35 |
| Comparators | 10 | 5.15 |
| Logic (gate netlist on kit cells, 400 MHz) | 120 | 48.94 |
| Total | 870 | 433.61 |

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
`flow`, `flow-plot`, `flow-drc`), most with
`CORNER=tt|ss|ff`. `make plots` redraws the three figures below.

## Run time

Wall time on one thread, measured while five to eight other runs shared the machine's eight cores.
The budgets are 12 minutes a corner for the loop and the spacing bench, 5 minutes a corner and
temperature for the line, and 5 minutes for every other bench.

Every sign-off bench prints its own CPU time (with its children, ngspice included) and wall time
as `bench_cpu_s` and `bench_wall_s`. `make run-time` reads them from the logs of the last
`signoff run` and prints one line a run with the CPU-minutes of the rows and the faults, and it
exits non-zero when a run gave no figures. `make run-time-doc` writes the table below from the
same logs. The table here is still the one measured by hand, with each bench run on its own.

<!-- run-time table: written by make run-time-doc -->
| Bench | Command | tt | ss | ff |
|---|---|---|---|---|
| line, each temperature | `signoff sim signoff/dll.toml line --corner C` | 291, 275 s (220, 221 in CI) | 260, 291 s (254, 265) | 209, 196 s (200, 185) |
| model (random jitter about 95 s, `model_vc.sp` 155 to 282 s of it) | `signoff sim signoff/dll.toml model --corner C` | 643 s (673 in CI) | 661 s (680) | 715 s (785) |
| spacing (10 seeds) | `signoff sim signoff/dll.toml spacing --corner C` | 475 s (521 in CI) | 552 s (558) | 540 s (578) |
| ripple | `signoff sim signoff/dll.toml ripple --corner ss` | | 244 s (274 in CI) | |
| power | `signoff sim signoff/dll.toml power --corner tt` | 331 s (364 in CI) | | |
| loop (the model bench's blocks, then the whole loop) | `signoff sim signoff/dll.toml loop --corner C` | 1584 s (1829 in CI) | 1269 s (1434) | 1844 s (2167) |
| logic | `make logic` | 14 s | | |
| flow (2 threads) | `signoff sim signoff/dll.toml flow` | 183 s (172 in CI) | | |
<!-- end of the run-time table -->

The loop bench is over its budget. The deck needs a charge tolerance of 0.01 fC to keep its time
step (see the loop bench's page), and at that tolerance every edge is resolved, 15 to 25 s a
simulated nanosecond for a record of 68 to 77 ns. The transient stays under the 30 minutes a
corner (28 minutes of CPU at ff) above which the specification allows two shorter runs in place of
the whole loop, so the whole loop is run. CI runs the rows with the corners side by side and then
the faults. On a clean clone of 8e8ecbd with eight cores it took 69 minutes: 40 for the rows, where
the loop bench at ff is the critical path, and 29 for four faults (the logic bench, two model
benches at each corner, and the flow). Both circuit faults that the model bench runs are now
in the configuration, so CI runs five. That is over the 30 minutes CI aims at,
because of the loop bench and the model bench in the faults. The
model bench is over its 5 minutes too (its 144 line-section transients, the VC-load deck and the
noise runs), and so is the power bench (331 s). The spacing bench ran 521 to 578 s a corner in CI
against its 12 minutes.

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
