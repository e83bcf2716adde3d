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
corner, and the table gives the worse of the two.

| Row | Limit | tt | ss | ff | Kind | Run |
|---|---|---|---|---|---|---|
| range_fast | at most 625 ps | 358.7 | 514.4 | 260.6 | schematic | `signoff sim signoff/dll.toml line --corner C` |
| range_slow | at least 1000 ps | 1590.4 | 2155.3 | 1220.0 | schematic | same |
| band_overlap | at least 10 % | 76.7 | 79.9 | 70.1 | schematic | same |
| lock_tt, lock | at most 100 ns | 12.00 | 16.38 | 10.13 | schematic | `signoff sim signoff/dll.toml loop --corner C` |
| static_error | at most 5 ps | 0.30 | 2.36 | 0.58 | schematic | same |
| agreement_settling | at most 20 % | 9.5 | 0.02 | 22.2, unmet | model against schematic | same |
| agreement_peak | at most 20 % | 2.6 | 0.24 | 0.97 | model against schematic | same |
| bandwidth_low | at least 15 MHz | 23.07 | 15.67 | 31.66 | model | `signoff sim signoff/dll.toml model --corner C` |
| bandwidth_high | at most 60 MHz | 39.75 | 28.19 | 58.71 | model | same |
| lock_time | at most 3 µs | 1.251 | 1.251 | 1.246 | model | same |
| ramp_lock | 0 drops | 0 | 0 | 0 | model | same |
| ramp_error | at most 10 ps | 0.40 | 0.18 | 0.72 | model | same |
| logic_failures, logic_cases, logic_unknown_outputs | 0, at least 6, 0 | 0, 25, 0 | | | RTL in Icarus | `make logic` |

The spacing, ripple, power, random-jitter and flow rows have no bench yet. They stand in
`signoff/pending` with every other open item, and CI prints that list after the sign-off.

agreement_settling misses at ff. The transistor loop settles in 11.25 ns and the model in 8.75 ns.
Late in the step the two decay at the same rate per cycle (within 3 %), so the difference lies in
the first ten cycles after the release, where the transistor loop corrects at a third to two thirds of
the model's rate. The loop bench's page has the details.

Block figures, each from the bench named (details in `doc/`):

| Block | Figure | tt | ss | ff | Kind | Run |
|---|---|---|---|---|---|---|
| Pump and bias | I_up / I_dn at VMID (µA) | 26.79 / 26.82 | 22.10 / 22.13 | 33.20 / 33.25 | schematic | model bench |
| Pump | locked-cycle charge (fC), as static error (ps) | −0.0108, 0.40 | −0.0039, 0.18 | −0.0238, 0.72 | schematic, model | model bench |
| Bias | start-up from zero current, VMID on C_LF (ns) | 173.2 | 231.2 | 124.5 | schematic | model bench |
| PFD | least UP / DN width (ps) | 18.5 / 23.0 | 25.2 / 30.7 | 14.6 / 18.5 | schematic | model bench |
| Sampler | D/T where EARLY falls / LATE rises | 0.937 / 1.052 | 0.934 / 1.045 | 0.940 / 1.057 | schematic | model bench |
| Line | delay gain at VMID over the bands (1/V) | 7.37 to 7.53 | 7.11 to 7.34 | 6.45 to 7.07 | schematic | model bench |
| Comparators | window pull-in over 10 seeds (mV) | | 7.42 (worst corner) | | schematic | `make vc-window-bench` |
| Phase buffer | capacitor for 8 clock pins and 2 fF (fF) | 4.97 | 5.11 | 4.94 | schematic | model bench |

The crossings (ss at 0 C, ff at 105 C and 0.665 V, and the passives against the transistors) are
recorded in `doc/crossings.md`.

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
`model-loop`, `logic`, `logic-synth`), most with `CORNER=tt|ss|ff`. `make plots` redraws the two
figures below.

## Run time

Wall time on one thread, measured while five to eight other runs shared the machine's eight cores.
The budgets are 12 minutes a corner for the loop, 5 minutes a corner and temperature for the line,
and 5 minutes for every other bench.

| Bench | Command | tt | ss | ff |
|---|---|---|---|---|
| line, each temperature | `signoff sim signoff/dll.toml line --corner C` | 291, 275 s | 260, 291 s | 209, 196 s |
| model | `signoff sim signoff/dll.toml model --corner C` | 326 s | 386 s | 310 s |
| loop (blocks 146 to 169 s, then the whole loop) | `signoff sim signoff/dll.toml loop --corner C` | 1638 s | 1389 s | 1917 s |
| logic | `make logic` | 18 s | | |

The loop bench is over its budget. The deck needs a charge tolerance of 0.01 fC to keep its time
step (see the loop bench's page), and at that tolerance every edge is resolved, 15 to 25 s a
simulated nanosecond for a record of 68 to 77 ns. The transient stays under the 30 minutes a
corner (28 minutes of CPU at ff) above which the specification allows two shorter runs in place of
the whole loop, so the whole loop is run. CI runs the rows with the corners side by side and then the three faults (the logic bench and
two model benches at each corner). On a clean clone with eight cores it took 43 minutes: 31 for the
rows, where the loop bench at ff (28 minutes) is the critical path, and 11 for the faults. That is
over the 30 minutes CI aims at, because of the loop bench.

## Plots

![Line tuning curves per band at tt](doc/tuning_tt.png)

Tuning curves at tt and 25 C (schematic, `benches/line.py --plot`), every band over the control
window, with the phase buffers loaded by the fitted capacitor.

![Lock transient at tt](doc/lock_tt.png)

Lock transient at tt (schematic), from the loop bench's run at tt above (`benches/loop.py --corner tt
--remeasure --plot`), which read lock_ns = 12.00 and a static error of 0.30 ps.
