# ishphaselock

ishphaselock is a 16-phase delay-locked loop on ASAP7 (LVT FinFETs, 0.7 V ±5 %, 0 to 105 °C)
for the time-interpolating TDCs of a many-core accelerator's droop and skew monitors. It locks a
line of 16 current-starved cells to one period of the core clock (1.0 to 1.6 GHz), so adjacent
phases are T/16 apart (39.06 ps at 1.6 GHz). Its charge pump is drain-switched, with wide-swing
cascode mirrors, a clamping amplifier that holds the idle current path at VC, and complementary
switches with half-size dummies, which keeps the static phase error small without trimming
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

RESULTS_TABLE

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

BENCH_TIMES

## Plots

![Line tuning curves per band at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)
