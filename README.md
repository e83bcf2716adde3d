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
are SPICE in `spice/` (`line.spice`, `dll_core.spice`), benches are in `benches/`, and the
measurement code with its tests is in `ishphaselock/` and `tests/`. The logic and the model are
not built yet (see `signoff/pending`).

## Results

Figures are from transistor-level simulation of the schematics (schematic). No figure here comes
from the model, which is not built yet, or from an extracted layout, since nothing is drawn.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| range_fast | at most 625 ps | 310.0 ps | tt, 25 C | `benches/line.py --corner tt` |
| range_slow | at least 1000 ps | 2095.2 ps | tt, 25 C | same run |
| band_overlap | at least 10 % | 26.4 % | tt, 25 C | same run |
| lock_tt | at most 100 ns | 13.1 ns | tt | `signoff run` (bench `loop`) |
| static_error | at most 5 ps | 6.56 ps, unmet | tt | same run |

The full sign-off run in CI (`signoff run signoff/dll.toml`) gave the following at the other
corners. Five of its six line runs were stopped by the bench's old 20-minute limit
(now 90 minutes), so the line figures at tt and ff come from `signoff sim signoff/dll.toml line` on
the final benches; the ss figures at 105 C are from the CI run and agree with that sim.

| Corner | fastest_ps | band 7 slow end (ps) | overlap_pct | lock_ns | static_error_ps |
|---|---|---|---|---|---|
| tt, 0 C | 318.9 | 2274.0 (1.0 GHz) | 34.9 | | |
| tt, 25 C | | | | 13.1 | 6.56 |
| tt, 105 C | 298.3 | 1659.9 (1.0 GHz) | -3.8, unmet | | |
| ss, 0 C | no figure: the 1.6 GHz sweep lost a pulse in the slowest bands | | | | |
| ss, 105 C | 389.6 | 2372.3 (1.0 GHz) | -55.3, unmet | no figure (line lost its first pulse) | |
| ff, 0 C | 234.5 | 1517.2 (1.0 GHz) | 58.3 | no figure (time step collapsed) | |
| ff, 105 C | 233.5 | 1140.3 (1.0 GHz) | 29.5 | | |

The loop bench runs each corner at its own temperature (tt 25 C, ss 105 C, ff 0 C). Band overlap fails when hot. The floor current then carries most of
each stage's current, the delay gain falls from about 6.8 /V to 3.7 /V, and the span of band 0 no
longer covers the first load step.

The other rows of the specification (spacing, ripple, power, random jitter, lock time, the
temperature ramp, bandwidth, model agreement, logic and flow) have no bench yet and stand in
`signoff/pending` with the parts that are not built.

Block figures, each from the bench named (details in `doc/bench-*.md`):

| Block | Figure | tt | ss | ff | Run |
|---|---|---|---|---|---|
| PFD | least UP/DN width (ps), limit 30 at ss | 19.0 | 25.8 | 15.1 | `make pfd-bench` |
| PFD | EN release over one period at D = 7T/8 and 9T/8, first pulses of the wrong sign | 0 of 32 | 0 of 32 | 0 of 32 | `make en-release-bench` |
| Pump | I_up / I_dn at VMID (uA) | 29.27 / 29.30 | 30.34 / 30.22 | | `make cp-bench` |
| Pump | I_up - I_dn at VLO / VHI (%) | 0.63 / -0.90 | 1.77 / -1.44 | | same |
| Pump | range with mismatch within 2 % (V) | 0.215 to 0.450 | 0.275 to 0.390 | | same |
| Pump | clamp error over VLO to VHI (mV) | 2.9 | 7.4 | | same |
| Bias | start-up from zero current (ns) | no result | 113 | no result | `make bias-bench` |
| Bias | Icp/C_LF spread over corners and crossings | 2.51:1 against 1.8:1 | | | same |
| Sampler | D where EARLY falls / LATE rises (ps), 16T/17 and 16T/15 | 589.2 / 655.9 | | | `make sampler-bench` |
| Sampler | reads at D = 2.8T, and at 2.0T to 2.2T with 45 and 55 % duty | right, 0 misses of 6 | | | same |
| Divider | divides by 4 at 1.6 and 1.0 GHz, DET misses | 0 | 0 | 0 | `make div4-bench` |
| Comparators | window pull-in, 3 sigma offset estimate plus kickback (mV) | 11.7 | 11.3 | 11.5 | `make vc-window-bench` |
| Phase buffer | capacitor for 8 clock pins and 2 fF (fF) | 4.77 | 4.60 | 5.05 | `make buffers-bench` |

The LATE edge above is from the sampler alone. In the core, Q1 carries a capacitor for twelve more
clock pins, which moved LATE to between 666 and 670 ps in the same bench.


## Getting started

The machine needs ngspice 45, xschem, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 and
`signoff`, the project's sign-off tool. Only a `signoff run` whose last line reads
SIGNOFF PASS is signed off. CI (`.ci/run`) installs the Python packages into `.venv`, runs the
tests and then `signoff run signoff/dll.toml` whole.

Run the whole transistor loop at the typical corner (netlists, Python packages and all):

    make loop

Run the tests:

    make test

Block benches are make targets (`line`, `cp-bench`, `bias-bench`, `pfd-bench`,
`en-release-bench`, `sampler-bench`, `div4-bench`, `buffers-bench`, `vc-window-bench`), most with
`CORNER=tt|ss|ff`. Their results are recorded in `doc/bench-*.md`. `make plots` redraws the two
figures below.

## Run time

Each bench was timed once at ss. The figure is CPU time (user plus system), which is the time on
one thread; the EN-release and sampler benches run two ngspice processes and took about half of it
in wall time.

| Bench | Command | CPU time at ss |
|---|---|---|
| line, one temperature | `make line CORNER=ss` | 19.5 min wall at ss 105 C, in the CI run with eight runs on eight cores |
| loop | `make loop CORNER=ss` | not measured at ss, where the run stops on a lost pulse; 31.5 min wall at tt in the same CI run |
| pump | `benches/cp.py ss` | 12 s |
| bias, all corners and crossings | `make bias-bench` | 16 s |
| PFD reset | `make pfd-bench CORNER=ss` | 39 s |
| PFD EN release | `make en-release-bench CORNER=ss` | 287 s |
| sampler | `make sampler-bench CORNER=ss` | 860 s |
| divider | `make div4-bench CORNER=ss` | 168 s |
| buffers | `make buffers-bench CORNER=ss` | 46 s |
| window comparators | `make vc-window-bench CORNER=ss` | 735 s |

CI runs only `line` and `loop`, through `signoff run`, at every corner.

## Plots

![Line tuning curves per band at tt](doc/tuning_tt.png)

Tuning curves at tt (schematic, `benches/line.py --plot`), with the phase buffers loaded by the
fitted capacitor alone. They were drawn before the bench moved to gear integration with a 3 ps step
limit, and the delays differ from the results table by a few percent.

![Lock transient at tt](doc/lock_tt.png)

Lock transient at tt (schematic, `benches/loop.py --corner tt`), from the run with trap
integration, a 2 ps step limit and a 90 ns record, which read lock_ns = 13.1 and a static error of
7.49 ps. The CI run of the current bench reads 13.1 ns and 6.56 ps.
