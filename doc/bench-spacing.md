# Phase spacing bench

The TDC reads time from the sixteen phase buffer outputs P0 to P15, so what matters is how evenly
their rising edges divide the period. At 1.6 GHz each spacing should be T/16 = 39.06 ps, and the
spacing row allows 5 ps of error at every corner under mismatch (3 ps as a stretch). The bench
runs the open line with VC trimmed so that tap 0 to tap 16 takes exactly one period, which is what
the loop does in lock, and measures the sixteen buffered spacings P1 − P0, ..., P15 − P14 and
(P0 + T) − P15 over ten fixed mismatch seeds.

## The deck

`benches/spacing.sp` is the line bench's circuit with three changes. VC comes from a source through
100 Ω onto C_LF (times `rscale` and `cscale`), so that a trim step reaches the starving gates as a
smooth edge. Every phase buffer drives one real `DFFHQNx1_ASAP7_75t_L` clock pin and the capacitor
fitted for the other seven pins, 2 fF and the wire (the model bench's fit, `flop_load(pins=7)`).
And the deck can put all eight real flops on P0 to P16 instead (parameter `full`), which only
the full-flop run below uses. The clock is a 20 ps pulse behind 200 Ω and 3 fF into `inbuf`, the
bias is enabled, the band bits come through 1 kΩ onto 3 fF, and every detector buffer drives about
one sampler pin (1.15 fF), all as in the line bench.

The band is the one the loop bench and the logic's search would settle in: the fastest band whose
delay at the slow end of the usable window reaches 625 ps, found with the line bench's probe. That
is band 0 at tt and ss and band 2 at ff. The run without mismatch must then trim to a VC inside
the usable window, or the bench fails.

## Mismatch

Every FinFET line of our cells (the netlist signoff hands the bench, or `build/netlist` by hand)
and of the capacitance-only kit flops gets
`delvtrand={agauss(0, 0.015/sqrt(nfin), 1)}`, written by `add_mismatch` in `ishphaselock/mismatch.py`.
ngspice evaluates the expression afresh for every expanded instance, so each of the 18 delay cells,
36 buffers and 18 flops gets its own draws from one netlist text. We checked this on a small deck:
two instances of one subcircuit drew −8.5 mV and +6.8 mV, and the drain current moved by gm·ΔV
within 2 % (−2.74 µA against −2.79 µA predicted for 4 fins at 0.35 V). A positive `delvtrand`
raises an NMOS current, so it acts as a threshold shift of the opposite sign, which does not matter
for a zero-mean draw.

The seed needs care. ngspice keeps the first `.option seed` it reads, and signoff's corner header
already carries `.option seed=1`. The deck therefore includes `spacing_seed.inc` (`.option seed=K`,
K = 1 to 10) before the corner, and a small deck confirmed that the earlier option wins.

## Trimming VC

VC is trimmed inside one transient per seed. The run pauses, VC steps, and the run resumes, so the
draws are made once and the line settles once. Restarting every step from the operating point
would be much slower, because the line needs about eight periods to settle after the operating
point (D drifts by 3 ps at ss, with a ratio near 0.65 per period). The slow node is VCP, the
replica's diode node, which the starving PMOS gates load and the switching disturbs.

The same lag shows up after every VC step: three periods after a step only about 70 % of the
change in delay has arrived at ss. A secant on the measured delay therefore overshoots, and at ss
it diverged. The trim uses the line's static delay gain instead (d ln D / dVC = −7 /V, and the
model bench measures 6.5 to 7.5 /V at VMID over the corners and bands). It waits 6.5 periods
before the first measurement, 5 periods after the first step and 3 after each later one, and stops
once D is within 1 ps of T. D is read on the last full cycle before each pause, tap 16's edge and the tap 0 edge
that caused it.

The spacings are read on that same cycle. A trim residual of δ stretches the first fifteen
spacings alike, because VC and VCP reach every cell the same way, so the bench scales them by T/D
and closes the period with the sixteenth. The error left by the scaling is about δ/16 times the
spread of the cells' delay gain, under 0.02 ps for δ = 1 ps. Two trims of the run without mismatch
that ended at different residuals agreed within 0.04 ps on its worst spacing, which is the
bench's resolution. The residual is printed (`trim_residual_max_ps`), and a run that ends more than
1.5 ps from T fails.

## Figures

| Figure | Meaning |
|---|---|
| `worst_error_ps` | largest \|spacing − T/16\| over the 16 spacings and 10 seeds (the row) |
| `nominal_error_ps` | the same without mismatch, the systematic part |
| `seedK_error_ps`, `seedK_vc_v` | worst error and trimmed VC of each seed |
| `sigma_rms_ps`, `sigma_max_ps` | standard deviation of each spacing over the seeds, rms and largest over the 16 |
| `mean_error_max_ps` | largest mean error of a spacing over the seeds |
| `nominal_sK_ps`, `sigma_sK_ps` | each spacing without mismatch, and its sigma |

```
signoff sim signoff/dll.toml spacing --corner tt     # one corner
.venv/bin/python benches/spacing.py --corner ss      # by hand, the same figures
make spacing-classes                                 # ss, one device class at a time
make line-full-flops                                 # tt, 136 real flops against the fit
```

## Results

Schematic, on the trial delay cell with ideal load capacitors (not kept, see the line bench's page; the kept cell's figures are CI's), each corner at its own temperature. tt
and ff are `signoff sim signoff/dll.toml spacing --corner C`, ss is `.venv/bin/python
benches/spacing.py --corner ss` with `WIRE_SCALE=1` (the same corner and draws outside signoff).
CPU is the bench's own `bench_cpu_s` on one thread, with KLU.

| Corner | Band | VC for D = T (V) | nominal_error_ps | worst_error_ps | sigma_rms_ps | sigma_max_ps | Trim residual, worst (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt (0.70 V, 25 C) | 0 | 0.3183 | 0.439 | 3.395 | 1.163 | 1.822 | 0.98 | 337 |
| ss (0.665 V, 105 C) | 0 | 0.3725 | 0.252 | 3.173 | 1.136 | 1.764 | 0.85 | 361 |
| ff (0.735 V, 0 C) | 3 | 0.3243 | 0.642 | 3.014 | 1.010 | 1.481 | 0.92 | 403 |

The row (at most 5 ps) is met at every corner, with 1.6 ps to spare at tt. The stretch row (3 ps)
is missed at every corner, at ff by 0.014 ps. With the MOS loads the worst errors were 3.218,
3.366 and 2.991 ps. Removing the loads changes the sequence of draws, and seed 2, not
seed 3, now gives the worst spacing at every corner. Per seed (ps):

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.984 | 3.395 | 2.110 | 1.700 | 2.585 | 2.228 | 2.367 | 1.622 | 2.143 | 2.848 |
| ss | 2.059 | 3.173 | 2.407 | 1.894 | 2.467 | 2.276 | 1.808 | 1.864 | 2.141 | 3.161 |
| ff | 2.069 | 3.014 | 1.857 | 1.753 | 2.495 | 1.862 | 2.226 | 1.335 | 1.799 | 2.488 |

At ss, D = T now needs VC 0.3725 V, 5.7 mV inside the window's fast end, because band 0 at the
fast end is 603 ps there (see the line bench).

Without mismatch the spacings stay within 0.65 ps of T/16, against the 1.0 ps that the budget of
the ishphaselock architecture allows for the systematic part (section Budgets).
At tt and ss the short ones are s0, s1 and s8 (0.18 to 0.44 ps short). s0 and s8 begin half a period
apart, at the input clock's rising and falling edges, which suggests coupling from the input
buffer and dummy cell through the shared bias and VCP nodes. We have not tested this. At ff, in
band 3, the short ones are s1, s6, s9 and s14 (0.3 to 0.65 ps short).

### Run time

The deck runs KLU. At ff on the new cell the figures are the same to the last digit with and
without it (3.014 ps worst, every seed alike). The run without KLU took 457 s wall with other
runs on the machine (CPU not recorded), the one with KLU 403 s of CPU and 403 s wall. With the MOS
loads and without KLU the bench took 475 to 552 s wall a corner, with three to eight other runs on
the machine. The time goes into eleven ngspice sessions (the nominal run and ten seeds), one after another,
each one operating point and one trimmed transient of at most 29.5 periods for a seed (four trim
steps at most in these runs), about 30 s apiece at tt, plus about 10 s for the band probe and the
load fit.

The mismatch part is larger than budgeted. The budget counts on a sigma of 0.8 ps per spacing,
and the runs give 1.0 to 1.2 ps (rms over the 16 spacings, each over 10 seeds, so each sigma is
known only to about ±25 %). The run by device class below shows where it comes from.

## Mismatch by device class

`make spacing-classes` runs the bench at ss with `delvtrand` on one class of devices at a time,
chosen by subcircuit and device name (`CLASSES` in `benches/spacing.py`). Every other device,
the replica, bias, input buffer and kit flops included, has no mismatch in these runs.

The runs below were made on the delay cell with its MOS loads (class `loads`), which the cell
keeps. They have not been rerun since the KLU change.

| Class | Devices (fins) |
|---|---|
| starving | `delay_cell` NM1, NM14 (PMOS on VCP) and NM5, NM18 (NMOS on VC), 36 each, with the floor devices NM2, NM15, NM6, NM19, 8 each, which carry the same current |
| switching | `delay_cell` NM3, NM4, NM16, NM17, 12 each |
| band_switches | `delay_cell` NM9, NM11, NM13, NM22, NM24, NM26, 6, 6 and 8 |
| loads | `delay_cell` fixed and band MOS capacitors NM7, NM8, NM10, NM12, NM20, NM21, NM23, NM25 |
| buffers | every device of `phase_buffer` (4 / 4 and 10 / 12 fins) and `detector_buffer` (2 / 2 and 4 / 5) |
| phase_buffers | `phase_buffer` alone |

Each row comes from `.venv/bin/python benches/spacing.py --corner ss --only CLASS`, the command
that `make spacing-classes` runs for each class, at ss (0.665 V, 105 C, band 0, VC 0.3438 V).
Sigma is the standard deviation of each spacing over the 10 seeds, given as the rms over the 16
spacings and as the largest.

| Class | worst_error_ps | sigma_rms_ps | sigma_max_ps | Run (s) |
|---|---|---|---|---|
| none (nominal) | 0.320 | | | |
| starving | 1.052 | 0.403 | 0.625 | 471 |
| switching | 1.275 | 0.452 | 0.685 | 439 |
| band_switches | 0.309 | 0.006 | 0.009 | 486 |
| loads | 0.347 | 0.040 | 0.055 | 500 |
| buffers | 2.628 | 1.035 | 1.536 | 503 |
| phase_buffers | 2.347 | 0.926 | 1.328 | 453 |
| every device (the row) | 3.366 | 1.235 | 1.599 | 552 |

The delay cells stay inside their share. Starving and switching devices together give 0.60 ps
rms, under the 0.8 ps budgeted for every device. The band switches and loads hardly matter, because a
switch in series with a MOS capacitor only moves a small part of a stage's load. The buffers give
1.0 ps on their own, which is most of the total (the classes add in quadrature to 1.20 ps against
1.24 ps with every device, and the rest is the replica, bias, input buffer and flops, and
sampling). The phase buffers alone give 0.93 ps, so the detector buffers, whose mismatch moves
only the load on a tap, add about 0.45 ps. The phase buffer's first inverter has 8 fins in all,
4 NMOS and 4 PMOS, and each of those devices carries σ = 7.5 mV, which goes straight into its own
phase. A wider first inverter would bring the stretch row within reach, but it also loads every
tap more. We have not tried it.
