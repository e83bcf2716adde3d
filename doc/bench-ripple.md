# Supply-ripple bench

The ripple row asks how far tap 16 moves against a clean reference when the supply carries 7 mV
peak-to-peak at 200 MHz, at ss and 1.6 GHz with VC held. The specification's limit is 10 ps
peak-to-peak. The bench runs the blocks that set the line delay on transistors: the input buffer,
the line with its replica (`vcp_gen`), phase and detector buffers, the bias, and the idle pump on
the loop capacitor. The PFD, sampler, divider and window comparators are left out, because with VC
held none of them acts on tap 16.

## How the ripple reaches tap 16

The supply reaches the line delay in four ways.

- The floor devices of every cell have their gates at the rails (VBNX at VDD, VBPX at VSS), so both
  floor currents follow the supply. The NMOS floor gate is driven by the bias block, so its share
  shows up under the bias below.
- The PMOS starving gate VCP comes from the replica, which has 40 fF from VDD to VCP. VCP follows
  VDD, so the PMOS starving devices see nearly the same gate voltage whatever the ripple.
- VC is held on C_LF against VSS. The line's gates, the pump and the bias couple a little of the
  ripple onto it (about 0.02 mV at 200 MHz), and leakage moves it slowly.
- The input buffer's delay moves with its supply.

At 1.6 GHz and 200 MHz the clock and the ripple line up again every 8 periods (one beat, 5 ns), so
tap 16 sees the ripple at only 8 phases, 45 degrees apart. Where those phases sit against the
ripple's peak depends on the phase between the two sources, so the bench measures three phase
offsets (0, 15 and 30 degrees) in one run and takes the worst. Together they place an edge every
15 degrees of the ripple, which reads a sinusoidal response within 1 % of its peak-to-peak.

## Testbench

`benches/ripple.py` first fits the phase-buffer load with the model bench's deck
(`benches/model_flop.sp`) and picks the band the way the loop bench does: the fastest band whose
delay reaches T at the slow end of the usable window, probed with the line bench's deck
(`benches/line.sp`) with VC forced. The same three probes (the window's ends and middle) give ln D
as a quadratic in VC, from which VC for D = T is interpolated. No further trim run is needed,
because the ripple figure does not depend on the exact delay.

`benches/ripple.sp` is the plain deck of the ripple run. It includes `corner.inc` and `params.inc`,
which the script writes, and builds the line as `benches/line.sp` does: the clock through
200 Ω × rscale onto 3 fF × cscale with 20 ps edges, the input buffer, every phase buffer on the
fitted capacitor and every detector buffer on 1.15 fF × cscale × wire_scale. The differences are
these.

| Item | In the ripple deck |
|---|---|
| Supply | 0.665 V plus 3.5 mV × sin(2π · 200 MHz · t + phase), on every block, phase stepped 15 degrees twice |
| Reference clock | its own clean source at the nominal supply |
| VC | the loop capacitor C_LF (c_lf × cscale), started at the trimmed VC with `.ic` |
| Pump | `cp` connected as in `dll_core`, with UP, DN and PRESET low and UPB, DNB and PRESETB high, each through 1 kΩ × rscale and 3 fF × cscale |
| Bias enable and band bits | through 1 kΩ × rscale from the rail of their block |
| Integration | trap with a step limit of T/200 (3.125 ps) |

Each block has its own supply source (`ripple_inbuf`, `ripple_line`, `ripple_bias`, `ripple_pump`
switch the ripple on each). In the normal run all four carry the same waveform, which is the same
as one supply. A phase step is spread over 1.25 ns so that the supply stays smooth, and it changes
the ripple's frequency by about 33 MHz only while it slides.

The record is 41.25 ns. Nothing is measured in the first 6.25 ns, because VCP (a time constant of
about 2 ns) and the band switches' floating nodes are still settling after the start. Then come
three segments of two beats (10 ns, 16 edges) at offsets of 0, 15 and 30 degrees, each 2.5 ns
after the previous one so that the step and its settling are left out. The deck then runs again
with the ripple off for 16.25 ns (the settling and one segment).

For each rising edge of tap 16 the script takes the time from the last rising edge of the
reference source before it (both at VDD/2) and removes the whole periods in flight. The figure
`jitter_pp_ps` is the largest max − min of that offset over the three segments, and
`jitter_pp_quiet_ps` the same over the quiet run's segment. The script also fits a 200 MHz sine to
the supply in each segment, which must read 7 mV peak-to-peak and the phase steps, and reports VC.

| Figure | Meaning |
|---|---|
| `jitter_pp_ps` | worst peak-to-peak of t16(k) − tref(k) over the three phase offsets (the row) |
| `jitter_pp_offsetN_ps` | the same for each offset |
| `jitter_pp_quiet_ps` | the same with no ripple, over one segment (VC droop and numerical floor) |
| `ripple_pp_offsetN_mv`, `ripple_phase_offsetN_deg` | supply ripple fitted in each segment, and its phase against the first |
| `vc_trim_v`, `vc_held_v` | VC from the trim, and VC averaged over the first beat of the quiet run |
| `d_minus_t_ps` | mean tap 0 to tap 16 delay less T in the quiet run; not printed, with the reason in a comment, when a tap 16 edge has no tap 0 edge within T/4 of T before it (VC not held), while the row's figure still is |
| `vc_drift_mv`, `vc_drift_quiet_mv` | VC averaged over the last beat less over the first, over the measured record |
| `vc_ripple_pp_mv` | 200 MHz component of VC in the rippled run |

```
signoff sim signoff/dll.toml ripple --corner ss             # the row
.venv/bin/python benches/ripple.py --corner tt               # any corner by hand
make ripple-shares CORNER=ss                                 # each block's supply alone as well
```

## Results (schematic)

The first column is the trial delay cell with ideal load capacitors (not kept, see the line bench's page), from `signoff sim signoff/dll.toml
ripple --corner ss` with KLU. The other columns are the earlier cell, whose loads were MOS
capacitors, and have not been rerun.

| Figure | ss | ss, MOS loads | ss, MOS loads, wire_scale = 2 | tt, MOS loads |
|---|---|---|---|---|
| band, VC trim (V) | 0, 0.3716 | 0, 0.3441 | 0, 0.3707 | 0, 0.3069 |
| `d_minus_t_ps` | −1.92 | −4.39 | −6.45 | −0.23 |
| `jitter_pp_offset0_ps` / `offset1` / `offset2` | 3.020 / 3.139 / 3.176 | 1.403 / 1.419 / 1.355 | 2.497 / 2.451 / 2.501 | 2.147 / 1.943 / 2.109 |
| `jitter_pp_ps` | **3.176** | **1.419** | **2.501** | 2.147 |
| `jitter_pp_quiet_ps` | 0.052 | 0.040 | 0.383 | 0.321 |
| `vc_drift_mv` over 35 ns | +0.0536 | −0.0044 | +0.0452 | −0.0358 |
| `vc_drift_quiet_mv` over 10 ns | +0.0065 | −0.0016 | +0.0069 | −0.0053 |
| `vc_ripple_pp_mv` | 0.0288 | 0.0227 | 0.0257 | 0.0222 |
| CPU (s) | 166 | | | |
| wall time (s) | 166 | 238, 255 (two runs) | 271 | 352 |

Runs with MOS loads: ss is `signoff sim signoff/dll.toml ripple --corner ss`, the margin column the
same with `-D wire_scale=2`, and tt `.venv/bin/python benches/ripple.py --corner tt`, with a load
average of 4 to 7 on the machine's eight cores. The row is judged at ss alone, and was met with
6.8 ps to spare on the trial cell.

The ripple figure doubled with the trial's ideal loads. Band 0 at ss was 603 ps there at the window's fast end,
so the trim puts VC at 0.3716 V, 6.6 mV inside it, against 0.3441 V before. We have not traced
the cause, and the new figure has not been split by block (`make ripple-shares` was not rerun).

The held VC sits about 0.8 mV above the trim, because it steps up when the clock starts switching
the line's gates, so D is a few picoseconds short of T. That changes the ripple figure by far less
than its last digit. At wire_scale = 2 and at tt the start-up has a slower tail, and most of the
quiet figure is that tail, not VC droop. VC moves less than 0.01 mV in the quiet segment, which is
under 0.05 ps of delay, and at tt it moves the wrong way to explain the 0.32 ps. VC also drifts
further in the rippled runs than in the quiet ones (0.045 mV against 0.007 mV at wire_scale = 2),
so the ripple itself moves VC a little. That drift is part of each figure.

### Share of each block

`make ripple-shares CORNER=ss` runs the same record four more times with the ripple on one block's
supply only (911 s in all). The line's share includes the replica and the buffers, because they
share the line's supply pin. Peak-to-peak values do not add, because the paths have different
phases.

| Ripple on | `jitter_pp_ps` at ss | VC at 200 MHz (mV p-p) | Budget in the plan (ps) |
|---|---|---|---|
| input buffer | 0.069 | 0.0009 | 1 |
| line, replica and buffers | 0.282 | 0.0166 | 6 (line) |
| bias | 1.308 | 0.0065 | 2 (bias and replica) |
| pump | 0.047 | 0.0077 | |
| all (the row) | 1.419 | 0.0227 | 10 |

The bias dominates because it drives the floor NMOS gates (VBNX) to its own supply, so the floor
current follows the ripple. The line's own supply matters much less because VCP follows VDD.

## Run time

At ss on the new cell the bench takes 166 s of CPU on one thread (166 s wall), against 238 and 255 s
wall before with MOS loads, without KLU and with other runs on the machine. The deck's two
transients are 149 s of it (108 s rippled, 41 s quiet), and the three line probes and the load fit
the rest. The same deck from the same includes without KLU took 160 s of CPU against 149 s with
it, at the same time points and within 0.2 µV on every saved node.

## What was not run

The bench holds VC, as the specification asks, so the loop does not correct the slow part of the
drift. It runs without mismatch, at 200 MHz only, and the row is judged at ss only. ff has not
been run.

## Fault

The UP-switch fault (`tests/faults/cp_up_switch_phases.patch`, the switch into VC gated on the
wrong phases) is aimed at this row. With the pump idle its switch ties VC to the clamped idle
node, and VC held on C_LF runs off: on a patched copy at ss VC moved 113 mV over the rippled run
and 33 mV over the quiet one, and `jitter_pp_ps` read 94.6 ps against the row's 10
(`signoff sim signoff/dll.toml ripple --corner ss`, schematic, 275 s of CPU). Before the bench
kept its figure when the line's delay left T, the same run stopped on the pairing of tap 0 and
tap 16 edges and printed nothing.
