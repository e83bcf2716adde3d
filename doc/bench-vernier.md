# Vernier line and its benches

Line V is a second line of the same delay cells, locked to one period T like the main line but
with 15 cells between its tap 0 and tap 15, so each of its stages runs T/15 against the main
line's T/16. Both tap 0s come from the one input buffer (net CK) through a dummy cell each, line
V's also through its clock gate, so past the fixed offset between the two tap 0s, line V's tap k trails the main line's tap k by
k·T/240 (2.60 ps at 1.6 GHz, 4.17 ps at 1.0 GHz). A TDC that samples a signal on both lines reads
the main line for the coarse code and the pairs of taps for the fine one.

## Netlists

`spice/line_v.spice` holds line V: its own `vcp_gen` replica, a dummy cell, 15 cells, a load cell
behind tap 15 (tap 16), a phase buffer and a detector buffer on every tap, and the same wire load
on every tap as the main line. `spice/dll_vernier.spice` is line V's channel, and
`spice/dll_ip.spice` puts it beside `dll_core` on the shared input buffer, bias and CLK_DIV4. One
leaf cell is new, `clock_gate` (see Clock gate below), and `dll_core` exports the nets that the
channel shares.

| Port of `dll_ip` | Direction | Meaning |
|---|---|---|
| CLK_IN ... VC_HIGH | as `dll_core` | the main loop, unchanged |
| EN_V | in | line V's clock gate enable, the controller's `en_v` |
| PRESET_V, PRESETB_V | in | line V's preset to VMIDV |
| PUMP_EN_V | in | line V's pump enable (retimed in its PFD) |
| BV0, BV1, BV2 | in | line V's band |
| VC_V | inout | line V's control voltage |
| PV0 ... PV16 | out | line V's phase buffers (PV16 is a matched dummy) |
| DETV0 ... DETV5 | out | line V's retimed sampler outputs |
| VC_LOW_V, VC_HIGH_V | out | line V's window comparators, against the shared VLO and VHI |

Line V's sampler is the main one fed with line V's taps, re-derived for 15 cells.

| Sampler pin | Main line | Line V | What it gives on line V |
|---|---|---|---|
| Q0, Q1 | tap 0, tap 1 | tap 0, tap 1 | clocks |
| Q4, Q6, Q8 | taps 4, 6, 8 | taps 4, 6, 8 | range code and blocks |
| Q12 | tap 12 | tap 11 | range code and blocks |
| Q16 | tap 16 | tap 15 | LATE, the inverse of tap 15 on tap 1 (D > 15T/14), and the PFD's FB |
| Q17 | tap 17 | tap 16 | EARLY, tap 16 on tap 0 (D < 15T/16) |

The detector buffers carry the main core's dummy loads (1 fF on every buffer that feeds nothing,
3 fF on Q1). The retiming flops are a second `div4` on line V's gated clock, held in reset while
line V is off. Its own CLK_DIV4 output drives nothing, and the window comparators take the main
CLK_DIV4. A second divider costs a TSPC stage, and it was kept because `div4` is the only leaf that
holds the retiming flops.

C_LF_V is `c_lf_v` in `spice/design.spice`, 0.70 pF for a first cut. Line V's VC carries 17 cells
and a replica against the main line's 18 and one, about 18 fF less of the 0.35 pF the main core
adds at tt, so 20 fF more than C_LF keeps the capacitance on both VCs, and with it the loop gain
per period, equal. The model will resize it from line V's own gain and currents.

Line V presets from VMIDV, a second divider in `bias` with VMID's ratio and the same 17.5 kΩ seen from
its output (the bias page). Presetting from VMID would join line V's VC, at 0 V or a rail, to the
divider that sets VLO and VHI.

## Clock gate

`cells/clock_gate.sch` sits between CK and line V. It passes CK to GCK, which clocks line V's
dummy cell, PFD and divider, while EN_V is high, and while EN_V is low it holds GCK low and RSTV,
the divider's reset, high. Nothing in line V then switches, so its channel draws only its static
currents (the power bench's page). RSTV is also high while the IP's RST is.

| Pin | Direction | Meaning |
|---|---|---|
| CK | in | the input buffer's output |
| EN | in | EN_V, any time |
| RST | in | the IP's divider reset |
| GCK | out | line V's clock |
| RSTV | out | line V's divider reset, RST or line V off |

EN passes a falling-edge flop (a transmission-gate master and slave, as in the retime flops), and
its output ENS gates CK in a NAND and an inverter. ENS changes only just after a falling CK edge,
while CK is low, so GCK can't lose part of a pulse or gain a runt. An EN that changes right at the
falling edge can leave the flop undecided for a while, but it has half a period to settle before
CK rises. The output inverter has 6 fins a side for the 36 fins of gate on GCK, the fanout of the
input buffer on CK. The CK pin sees 20 fins of the gate's own devices, and a MOS load of 8 + 8 fins
makes up the 36 fins of line V's dummy cell, PFD and divider that used to hang on CK, so the main
line's tap 0 sees the same CK edge as before.

When line V is enabled, its divider comes out of reset with its clock, in whichever of its four
phases against the main divider the enable lands on. Every phase retimes the same sampler
outputs, and the controller registers DET_V at its input, so DET_V may now change up to three
core periods after CLK_DIV4 (the flow's constraints allow for it). Line V's comparators stay on the
main CLK_DIV4.

`benches/clock_gate.py` (`make clock-gate-bench`) runs the input buffer with the main dummy cell,
PFD and divider and line V's three on CK as before, beside a second input buffer with the gate in
their place, and turns EN off for four periods and on again. At tt on 5e793e6 (schematic,
2026-12-24, 133 CPU-s):

| Figure | tt |
|---|---|
| CK to GCK, rising / falling (ps) | 10.83 / 10.28 |
| line V's tap 0 against its place on CK (ps) | +8.46 |
| CK at the input buffer against before, rising / falling (ps) | −0.06 / +0.03 |
| main tap 0 against before (ps) | +0.05 |
| gate supply, open / shut (µW) | 3.13 / 0.21 |
| GCK pulses, narrowest (ps) | 13, 312.57 |
| GCK edges while shut, runts | 0, 0 |
| first GCK edge after EN rises (ns) | 0.56 |

In the vernier bench, where line V's tap 0 also drives its buffers, the gate moves line V's tap 0
by 8.63 ps at 1.6 GHz and 8.46 ps at 1.0 GHz (offsets of 11.16 and 12.28 ps against 2.53 and
3.82 ps before it).

## Pump sleep

Line V's pump takes VBN and VBP through `cells/pump_sleep.sch`. While EN_V is high, a transmission
gate of 4 + 4 fins passes each line. While EN_V is low the gates are open and VBNS is held at VSS
and VBPS at VDD, so the pump's source and sink mirrors, the clamp's tail, the trim and null tails
and the shaping tail carry no current. The cascode lines VBPC and VBNC stay shared. The gates carry
no DC current, so they drop nothing in steady state. Line V's replica still draws its current while
line V is off (24.19 µW at tt, the power bench).

When EN_V rises, line V's mirror gates take their charge from the VBN and VBP lines that the main
pump also uses. We checked this once with the power bench's IP deck at tt (`benches/power_ip.sp`
with EN_V rising at 4 ns and PRESET_V held, against the same run with EN_V low, a copy outside the
benches, 2026-12-24, schematic). VBN dips from 0.332 to 0.300 V and VBP rises from 0.328 to
0.343 V, and both are back within 3 ns. The main line's VC moves by 0.14 mV, and tap 16's lag moves
by at most 1.62 ps, back within 0.3 ps three cycles later. The datasheet's enable sequence gives
this figure, so that a TDC reading in those cycles can be discarded.

## Integral error

`benches/vernier.sp` runs both lines open on one input buffer and bias, each VC from its own
source, the band bits through their drivers' resistance, the phase buffers on the fitted flop load
and the detector buffers on 1.15 fF, as in the line bench. `benches/vernier.py` does three things.

1. It picks each line's band as the search does: the slowest band whose delay at its preset level is
   within T. Two runs at VMID and VMIDV (main line in bands 0 and 2, line V in bands 1 and 4) give
   the stage delay of four bands, and each band bit adds its own load, which gives all eight.
2. It trims both VCs to D = T in the same runs, main tap 16 − tap 0 and line V tap 15 − tap 0, from a
   step along 7 /V and then secants, until both are within 0.5 % of T. A VC for D = T outside the
   usable window moves that line one band, as the first drift move would (this has not happened
   at tt, ss or ff).
3. On the last run it traces one wavefront through each line's phase buffers and reads
   |(V_k − V_0) − (M_k − M_0) − k·T/240| for k = 1 to 15. Each line's taps are first scaled by T over
   its measured delay. VC reaches every cell alike, so a residual of 0.5 % stretches the taps in
   proportion and the scaling removes it.

Every run starts from the operating point and stops at the second edge through each line's last
phase buffer, because the first edge through a line at rest is slow. The second edge reads D
0.2 % short of the settled value at tt (band 2 at VMID, eight periods at a 5 ps limit gave 643.4, 644.2, 644.5 and 644.6 ps
on edges 2 to 5), alike on both lines. Trims and the measured run use a 2 ps step limit, the
probes 5 ps (see the failure notes).

There are two rows, one a frequency, each at half a step (T/480): 1.30 ps at 1.6 GHz and 2.08 ps
at 1.0 GHz. The bench also prints the error as a share of a step (`inl_1g6_steps`).

What the bench leaves out: both lines are open, so the two loops' static errors are not in it, and
line V's sampler, PFD and pump are not on its taps (the detector buffers drive 1.15 fF). Line V's
clock gate is in the deck, enabled, with GCK driving line V's dummy cell alone.

## Range

Line V's cells and tap loads are the main line's first fifteen, so its delay at a band and VC is the
main line's tap 0 to tap 15 delay. The line bench reads it from the same runs, traced to tap 15 as
tap 16 is, and prints `vernier_range_fast_ps` (band 0 at the window's fast end),
`vernier_range_slow_ps` (band 7 at the slow end) and `vernier_overlap_pct`, at 0 and 105 C. This
costs nothing. The one difference, a replica driving 17 cells instead of 18, does not move a VC held
by a source.

## Preset

`benches/vernier_preset.sp` holds the bias with both dividers, the main window comparators, and
line V's pump, window comparators, C_LF_V and a capacitor of 0.33 pF × `cscale` for its core's own
VC load, with CLK_DIV4 at 400 MHz. For the first 100 ns line V's VC sits at 0 V or VDD, as when
the line is off, and the comparators' input filters settle. The main VC is then set 2 mV inside VLO
(or VHI), from a 10 ns average of each, and held there by a source, as the locked loop holds it,
and 5.5 ns later line V's PRESET rises. The bench counts the main comparators' decisions that read
high over the next 100 ns (`asserts`, four cases) and prints each case's smallest margin of the
main VC inside the averaged reference, the largest shift of that reference, and line V's preset
time constant.

As a check of the bench, the same deck with line V's pump presetting from VMID asserted in 36 of 39
decisions at tt in both cases tried (VHI with line V from 0 V, VLO with line V from VDD), with the
reference dragged 247 mV.

## Results

Schematic. Every figure comes from `signoff sim signoff/dll.toml BENCH --corner C` on this tree.

Integral error, from `signoff sim signoff/dll.toml vernier --corner C` (tt 25 C, ss 105 C, ff
0 C). Bands are main line / line V, VC is main line / line V, and the offset is line V's P0 after
the main line's.

| Corner | Frequency | inl (ps) | limit (ps) | worst tap | share of a step | bands | VC (V) | offset (ps) | trim runs |
|---|---|---|---|---|---|---|---|---|---|
| tt, with the clock gate | 1.0 GHz | 0.357 | 2.08 | 11 | 0.086 | 5 / 6 | 0.3425 / 0.3488 | 12.28 | 1 |
| tt, with the clock gate | 1.6 GHz | 0.633 | 1.30 | 7 | 0.243 | 1 / 2 | 0.3280 / 0.3434 | 11.16 | 2 |
| tt | 1.0 GHz | 0.282 | 2.08 | 13 | 0.068 | 5 / 6 | 0.3426 / 0.3487 | 3.82 | 1 |
| tt | 1.6 GHz | 0.567 | 1.30 | 7 | 0.218 | 1 / 2 | 0.3280 / 0.3434 | 2.53 | 2 |
| ss | 1.0 GHz | 0.469 | 2.08 | 11 | 0.113 | 2 / 3 | 0.3211 / 0.3278 | 3.74 | 1 |
| ss | 1.6 GHz | 0.532 | 1.30 | 15 | 0.204 | 0 / 0 | 0.3430 / 0.3335 | 2.26 | 2 |
| ff | 1.0 GHz | 0.297 | 2.08 | 15 | 0.071 | 7 / 7 | 0.3433 / 0.3346 | 3.42 | 2 |
| ff | 1.6 GHz | 0.234 | 1.30 | 15 | 0.090 | 4 / 4 | 0.3631 / 0.3541 | 2.26 | 2 |

The two rows with the clock gate come from the same command at tt on 0dd8ae1 (2026-12-24,
98 CPU-s), and the others from before the gate, which were not rerun at ss and ff. The trims land
on the same VCs as before the gate to 0.1 mV, and the errors rose from 0.282 to 0.357 ps at
1.0 GHz and from 0.567 to 0.633 ps at 1.6 GHz, where the step between taps 5 and 7 is now 0.6 ps.
Both rows are met at every corner, with the worst at 49 % of its limit (tt, 1.6 GHz, with the
gate). No line had to
move a band. Line V usually sits one band slower than the main line, because its 15 cells need
a sixteenth more delay each. At ss and 1.6 GHz no band is within T at VMID, so both lines stay in
band 0 with VC above VMID. At tt and 1.6 GHz most of the error is a step of about 0.4 ps between
taps 5 and 7, after which it stays flat. We have not traced it to a cause. The lines sit in
different bands and at VCs 15 mV apart there, so their stages need not match exactly.

Range, from `signoff sim signoff/dll.toml line --corner C` at 0 and 105 C (line V's figures; the
main line's figures in the same runs are those of the line bench's page to the last digit).

| Corner | Temp (C) | vernier_range_fast_ps | vernier_range_slow_ps | vernier_overlap_pct |
|---|---|---|---|---|
| tt | 0 | 306.25 | 1537.00 | 80.52 |
| tt | 105 | 336.15 | 1490.95 | 76.66 |
| ss | 0 | 463.90 | 2140.51 | 82.33 |
| ss | 105 | 481.86 | 2020.21 | 79.91 |
| ff | 0 | 215.56 | 1143.60 | 74.64 |
| ff | 105 | 244.54 | 1149.58 | 70.09 |

Limits: at most 625, at least 1000, at least 10. The fast end has 23 % to spare (ss, 105 C) and the
slow end 14 % (ff, 0 C), which is 15/16 of the main line's 1220 ps, as expected.

Preset, from `signoff sim signoff/dll.toml vernier_preset --corner C`.

| Corner | asserts (4 cases) | decisions a case | least margin, VLO side (mV) | least margin, VHI side (mV) | largest reference shift (mV) | preset time constant, from 0 V / VDD (ns) |
|---|---|---|---|---|---|---|
| tt | 0 | 39 | 1.64 | 2.06 | 0.27 | 30.7 / 37.1 |
| ss | 0 | 39 | 1.58 | 2.07 | 0.32 | 41.1 / 48.2 |
| ff | 0 | 39 | 1.74 | 2.04 | 0.19 | 22.3 / 28.8 |

These are the bias with both dividers halved (17.5 kΩ seen from VMID and VMIDV), C_LF_V at 1.10 pF and the pump's shaping leg, with the deck's step limit at 40 ps, run on 2026-12-24 (128, 112 and 140 CPU-s). On the old dividers at 1.10 pF the preset's time constant was 60.2 / 74.7 ns at tt and 79.6 / 90.3 ns at ss, and at 0.74 pF, before the shaping leg:

| Corner | asserts (4 cases) | decisions a case | least margin, VLO side (mV) | least margin, VHI side (mV) | largest reference shift (mV) | preset time constant, from 0 V / VDD (ns) |
|---|---|---|---|---|---|---|
| tt | 0 | 39 | 1.27 | 2.13 | 0.57 | 45.2 / 55.8 |
| ss | 0 | 39 | 1.21 | 2.13 | 0.64 | 58.7 / 65.9 |
| ff | 0 | 39 | 1.44 | 2.09 | 0.43 | 32.7 / 45.3 |

No main comparator asserts at any corner. The margins start at 2 mV. The VLO side loses up to
0.8 mV over the 100 ns, mostly the tail of the main comparators' own settling (their filters have
had two time constants), since the first version of the deck, with line V at VMIDV throughout,
showed line V's preset moving VLO's mean by only 0.03 mV. We did not separate the two in this deck.

Run time, `bench_cpu_s` on one thread with other jobs on the machine:

| Bench | tt | ss | ff |
|---|---|---|---|
| vernier (CPU-s) | 101.0 | 91.2 | 128.4 |
| vernier_preset (CPU-s) | 132.8 | 122.9 | 166.5 |
| line, 0 C / 105 C (CPU-s), unchanged by the vernier figures | 99.7 / 95.8 | 117.0 / 101.2 | 92.0 / 78.0 |
| `make vernier-seeds` (CPU-s) | 1144 | 1174 | 1511 |
| fault `vernier_load_cell`, vernier bench (CPU-s) | 142.0 | not run | not run |

In a sign-off the two benches add about 12 CPU-minutes for the rows and, with the fault at three
corners, about 7 more. The vernier bench takes six runs of both lines at tt (two probes, then one
or two trims a frequency), at 12 to 28 s each. The preset bench's four cases take 30 to 42 s each,
because the comparators need a short step around every clock edge for 200 ns. Neither bench saves
time elsewhere yet.

## Mismatch

`make vernier-seeds CORNER=C` runs the bench again for each of the ten fixed seeds, with delvtrand
of 15 mV/√nfin on every transistor of both lines, the input buffer and the bias. It is not part of
the sign-off.

The worst error of each seed, from `make vernier-seeds CORNER=C`:

| Corner | Frequency | mean (ps) | sigma (ps) | worst seed (ps) | limit without mismatch (ps) | CPU-s |
|---|---|---|---|---|---|---|
| tt | 1.0 GHz | 5.65 | 1.82 | 9.02 | 2.08 | 1144 |
| tt | 1.6 GHz | 4.00 | 1.31 | 6.15 | 1.30 | |
| ss | 1.0 GHz | 6.07 | 2.07 | 9.89 | 2.08 | 1174 |
| ss | 1.6 GHz | 4.13 | 1.44 | 7.12 | 1.30 | |
| ff | 1.0 GHz | 5.10 | 1.76 | 8.49 | 2.08 | 1511 |
| ff | 1.6 GHz | 3.33 | 1.13 | 5.59 | 1.30 | |

At tt the ten seeds' figures at 1.0 GHz are 4.15, 3.92, 4.69, 3.99, 5.89, 6.44, 7.50, 9.02, 3.80 and
7.08 ps, and at 1.6 GHz 2.48, 3.18, 3.31, 2.66, 4.23, 5.08, 4.71, 6.15, 2.74 and 5.47 ps. Line V
went one band slower than the main line in every seed at 1.6 GHz and in seven of ten at 1.0 GHz.
With mismatch the error is three to five times the row's limit, because mismatch moves every stage
of both lines by about a step, as the design review expected.

The TDC's own code-density calibration must absorb this error, because the IP provides none.

## Effect on the main benches

The main benches were rerun on this tree with `signoff sim signoff/dll.toml BENCH --corner C`
after VMIDV, the new ports of `dll_core` and the line bench's tap-15 figures went in. Against CI's
run on e923bfb (the README's table):

| Bench, corner | Figures now | In the README | CPU-s now |
|---|---|---|---|
| line, tt, ss, ff at 0 and 105 C | every main figure the same to the last digit | | 78 to 117 a run |
| loop, tt | lock 8.876 ns, static error 0.4616 ps, settling 6.631 %, peak 8.615 % | 8.876, 0.462, 6.63, 8.62 | 862 |
| model, tt | bandwidth 25.24 and 46.05 MHz, lock time 1.246 µs, ramp 0 drops and 0.3745 ps | 25.24, 46.05, 1.246, 0, 0.37 | 461 |
| power, tt | 437.69 µW | 434.23 | 200 |
| ripple, ss | 1.514 ps | 1.514 | 203 |
| spacing, tt | 2.774 ps (nominal run 0.538 ps) | 3.217 | 522 |

Power rises by VMIDV's divider (5 µA at 0.7 V is 3.5 µW). The spacing figure moved because the
mismatch draws are taken in netlist order and the bias, ahead of the line, gained three
transistors, so every device of the line now gets a different draw. Run by hand
(`benches/spacing.py --corner tt`), the bench gave 2.774 ps on this tree and 3.217 ps with the
three new bias transistors deleted from the cell netlist, and the nominal run without mismatch gave
0.538 ps in both. It is a new draw of the same spread, not a better line, and the stretch row's
reading at tt (now met) should be taken that way. The model bench at tt exits 1 under `signoff sim`
only because the random-jitter rows, judged at ss, print nothing at tt. Spacing, loop, model and
power were not rerun at ss or ff, and ripple only at ss.

The whole IP (`dll_ip`, both loops with their pumps on from a VC of 0.33 V in band 0 at 1.6 GHz)
was run for 4 ns at tt as a check of the netlists, outside any bench: both lines ran, line V's
tap 0 to tap 15 took 479.7 ps against the main line's 511.5 ps from tap 0 to tap 16 (15/16 of it is
479.5 ps), and the two tap 0s were 0.01 ps apart. That run took 83 s.

## Fault

`tests/faults/vernier_load_cell.patch` leaves line V's load cell out, so tap 15 drives only its
buffers and wire. Run on a copy of the tree with the patch applied (`signoff sim
signoff/dll.toml vernier --corner tt`), the bench gave 4.855 ps at 1.6 GHz and 5.173 ps at 1.0 GHz,
both rows missed, in 142 CPU-s.

## Line V's whole loop

The `vernier_loop` bench runs line V's loop alone on transistors at 1.6 GHz from a known phase error and measures how it locks, as the loop bench does for the main line. The deck (`benches/vernier_loop.sp`) holds line V's whole channel from `spice/dll_vernier.spice` (line V with its replica and buffers, its sampler, PFD, pump, C_LF_V, its retiming divider and its window comparators), the shared input buffer and the shared bias.

```
 clk_in -> inbuf -+-> line V dummy -> t0 -> cell 1 ... cell 15 -> t15 -> load cell -> t16
                  |                  Q0, Q15 -> PFD -> UP/DN -> pump -> VC_V -+- C_LF_V
                  |                  Q0..Q16 -> sampler -> BLKUP/BLKDN, line V's divider
                  +-> main div4 -> CLK_DIV4 -> line V's window comparators <- VC_V
 bias (shared) -> VBP, VBPC, VBN, VBNC (pump), VBNX, VBPX (floor), VLO, VHI, VMIDV
```

The main channel is reduced to its divider. It makes CLK_DIV4, which clocks line V's window comparators, and loads CK as it does in the IP. Its sampler inputs are held low, because the main sampler is absent. The rest of the main channel is left out, and with it some load on the shared nets:

| Shared net | Main-channel load left out | Why it can go |
|---|---|---|
| CK | the main dummy cell's input, the main PFD's clock inverter | it only slows CK's edges, which come before line V's tap 0, so e_k does not see it |
| VBNX, VBPX | the gates of the main line's 18 cells and replica | gates draw no current, so the bias point is unchanged |
| VBP, VBPC, VBN, VBNC | the main pump's mirror and cascode gates | as above |
| VLO, VHI, VMID | the main comparators' inputs and the main pump's preset switch (open) | no current flows, and the main comparators' kickback onto VLO and VHI goes with them |

Without these gate loads the bias nets filter line V's own kicks a little less than in the IP. Line V's VC_V never joins VMID, since it presets from VMIDV.

The logic is not in the deck either. Its outputs are sources behind 1 kΩ onto 3 fF: line V's band is held, PRESET_V stays low, and PUMP_EN_V rises once at 2 ns. The PFD applies it on a later falling input edge, so the first pair it compares is a tap 0 edge and its own tap 15 edge. The divider reset is released at 1 ns. The latches start resolved by `.ic`, and the step control is the loop deck's (trap, KLU, a 2.5 ps limit, the default charge tolerance), which the loop bench's page explains.

C_LF_V is the parameter `c_lf_v` of `spice/design.spice`, which the corner include reads before the channel. The deck does not set it, so a new value reaches the bench without any change here. The bench prints the value it ran with as `c_lf_v_pf`.

Outside signoff, `make vernier-loop CORNER=C` runs the same bench, in `build/runs/vernier_loop/C`.

### Setup

The start is chosen exactly as for the main loop, with the delay read to tap 15:

1. The phase buffers' load is the model bench's fitted capacitor (`model_flop.sp`), one value for the probes and the loop.
2. The open line deck (`benches/line.sp`) is probed at the slow end of the usable window from band 0 up, and the first band whose delay from tap 0 to tap 15 reaches T (625 ps) is line V's band. Line V's fifteen cells and tap loads are the main line's first fifteen, so tap 15 of that deck is line V's delay, as in the line bench's vernier rows.
3. That band is probed at the window's fast end and middle too. ln D is fitted as a quadratic in VC, and VC_V is preset for D = 9T/8, or 7T/8 where 9T/8 lies beyond the slow end, so the preset stays inside the window.

The preset uses only these probes. The model and its block measurements are not run, because line V has no agreement rows.

| Parameter | Meaning |
|---|---|
| band | line V's band code, driven onto its B0 to B2 |
| vc0 | preset VC_V (`.ic` on the loop filter) |
| period | reference period |
| release | PUMP_EN_V rising edge |
| stop | end of the record, 68 ns after the release |
| cload | fitted phase-buffer load |

### Figures

The phase error is e_k = t15(k) − t0(k+1) of line V, with edges counted from 1 ns, so a harmonic lock reads as a whole period. A lost or gained pulse anywhere between tap 0 and tap 15 stops the bench.

| Figure | Meaning |
|---|---|
| `vernier_lock_ns` | the last time \|e_k\| exceeds 10 ps after the release, with at least 50 ns of record after it |
| `vernier_static_error_ps` | \|e_∞\| from the loop bench's fit of the settled record (`measure.settled_error`) from the lock on |
| `static_tail_ps`, `static_tail_ns` | amplitude and time constant of the slowest tail that fit found |
| `vernier_static_signed_ps` | the static error with its sign (positive: tap 15 late) |
| `bench_cpu_s` | the bench's CPU time, ngspice included |

Where the record can't confirm a lock, or the fit can't tell a tail from a drift, the figure is left out with its reason in a comment line and its row fails. The rows are `vernier_lock` (at most 100 ns) and `vernier_static_error` (at most 5 ps) at every corner.

The record is the main loop bench's shortest, 68 ns after the release, which confirms a lock by 18 ns.

### Results

All figures are schematic, from CI's whole run on a clean clone of bd0d02f (`.ci/run`, 2026-12-24),
with C_LF_V at 0.74 pF. The earlier runs at the first cut's 0.70 pF are in the second table
(`signoff sim signoff/dll.toml vernier_loop --corner C -j 1`, with other jobs on the machine).
The row with the clock gate is from the same command at tt on 4c03c3d (2026-12-24), with EN_V
tied high and the gate's flop started open by `.ic`. It took 743 CPU-s (723 s in the transient,
the same 29,365 time points). An earlier run on 9c2a260, with the flop left to the operating
point, gave 9.516 ns and 0.678 ps from a start error of +72.18 ps (983 CPU-s on a busier machine).

| Corner | Band | Preset VC_V (V) | Start error (ps) | vernier_lock_ns | vernier_static_error_ps | Tail A (ps), τ (ns) | Final VC_V (V) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0.3060 (9T/8) | +75.63 | 9.505 | 0.708 | 1.30, 31.8 | 0.3210 |
| tt, with the clock gate | 1 | 0.3060 (9T/8) | +75.58 | 9.516 | 0.567 | 1.26, 34.0 | 0.3213 |
| ss | 0 | 0.3177 (9T/8) | +76.50 | 12.007 | 0.333 | 1.41, 44.2 | 0.3343 |
| ff | 3 | 0.3164 (9T/8) | +74.49 | 11.379 | 0.802 | 0.98, 39.2 | 0.3325 |

| Corner, C_LF_V 0.70 pF | vernier_lock_ns | vernier_static_error_ps | Tail A (ps), τ (ns) |
|---|---|---|---|
| tt | 8.880 | 0.772 | 1.56, 29.0 |
| ss | 12.007 | 0.196 | 1.54, 50.9 |
| ff | 11.379 | 1.187 | 0.62, 17.3 |

With the pump's shaping leg and C_LF_V at 1.10 pF, `signoff sim signoff/dll.toml vernier_loop --corner ss -j 1` (2026-12-24, before the bias's dividers were halved, 630 CPU-s) gave band 0 from 0.3177 V (+77.64 ps), vernier_lock_ns 13.257, vernier_static_error_ps 0.141 (tail 1.24 ps, 50.7 ns) and a final VC_V of 0.3343 V. Line V then locks 1.25 ns later than at 0.74 pF, as the main loop does at ss (13.25 ns). tt and ff were not run again.

Line V settles much as the main loop does (8.9, 12.0 and 9.5 ns in the loop bench), though 1.9 ns later at ff, where it runs in a slower band, and at 0.74 pF 0.6 ns later at tt. After the fast settling the error creeps down at every corner, from 2.5 to 3.6 ps at 20 ns to 1.1 to 1.4 ps over the last 10 ns, which is the slow tail that the loop bench's page puts down to the window comparators' filters. The plain mean from the lock on would read 2.0 ps at tt and ss and 2.5 ps at ff, so the fit matters here. At ff the preset sits 1.4 ps of delay inside the slow end of band 3 (704.5 ps there), and at tt band 0 reaches only 615.6 ps to tap 15 at the slow end, so line V runs one band slower than the main line at tt and ff. Its cells must run at T/15, not T/16.

### Run time

| Corner | Time points | Transient CPU (s) | bench_cpu_s |
|---|---|---|---|
| tt | 29,365 | 788 | 814 |
| ss | 29,365 | 695 | 711 |
| ff | 29,365 | 786 | 810 |

That is 39 CPU-minutes for the three corners, about what the main loop bench's transient costs (757 to 800 s a corner in CI). The step sits at its 2.5 ps limit almost throughout, so the time points follow the record. The deck holds about 1,200 BSIM-CMG devices against the main loop's 1,100, because it carries two dividers (line V's own and the main one for CLK_DIV4).

Two savings were not taken. A record of 63 ns would still have confirmed every lock above (12.0 ns at ss, with half a nanosecond to spare) and would save about 7 %, but a lock 1 ns slower would then go unconfirmed. A pulse source for CLK_DIV4 in place of the main divider would save about 130 devices, about a tenth of the device evaluations, but it would set the comparators' kickback against the PFD's pulses by assumption instead of by the divider.

## Both loops

`make vernier-both CORNER=C` runs the whole IP (`dll_ip`) on transistors with both loops closed at 1.6 GHz: the main core and line V's channel on the shared input buffer, bias and CLK_DIV4, about 2,200 BSIM-CMG devices. The deck is too slow for the sign-off, so it runs only as this make target, and its results are recorded here.

The deck (`benches/vernier_both.sp`) drives the logic's outputs as the two loop decks do, from sources behind 1 kΩ onto 3 fF. Both bands are held, PRESET and PRESET_V stay low, and PUMP_EN and PUMP_EN_V rise together at 2 ns. Each line starts from its own bench's band and preset, found by the same probes (`whole_loop.setup_step` to tap 16 for the main line, `vernier_loop.setup_step` to tap 15 for line V) on the same fitted phase-buffer load. Both samplers' and both window comparators' latches start resolved by `.ic`, and the step control is the loop deck's (trap, KLU, a 2.5 ps limit, the default charge tolerance). The record runs 68 ns past the release.

To show what sharing the input buffer and bias costs the main loop, `benches/vernier_both.py` also runs the main loop alone (`benches/loop.sp`, through `whole_loop.run_step`) from the same band, preset and record, in `build/vernier_both/C/alone`. With `JOBS=2` the two transients run side by side on one thread each. Every folder of a run is under `build/vernier_both/C`.

| Figure | Meaning |
|---|---|
| `lock_ns`, `static_error_ps` | the main loop in the shared run, e_k = t16(k) − t0(k+1), measured as the loop bench does |
| `vernier_lock_ns`, `vernier_static_error_ps` | line V in the shared run, e_k = t15(k) − t0(k+1), measured as line V's loop bench does |
| `alone_lock_ns`, `alone_static_error_ps` | the main loop alone from the same start |
| `sharing_lock_ns`, `sharing_static_error_ps`, `sharing_start_error_ps` | each main-loop figure in the shared run less the same figure alone |
| `transient_cpu_s`, `alone_transient_cpu_s` | ngspice's CPU time for each transient |
| `bench_cpu_s` | the whole run's CPU time, probes and both transients included |

A lock the record can't confirm, or a static error the fit can't tell from a drift, is left out with its reason in a comment line, and so is any difference that needs it.

### Results

Schematic, from `make vernier-both CORNER=C JOBS=2` on this tree (tt at 25 C, ss at 105 C, C_LF at 0.68 pF and C_LF_V at 0.70 pF). The line V alone columns are the `vernier_loop` bench's runs above.

At tt:

| Figure | Main, shared | Main, alone | Line V, shared | Line V, alone |
|---|---|---|---|---|
| band | 0 | 0 | 1 | 1 |
| preset VC (V) | 0.3223 (7T/8) | 0.3223 | 0.3060 (9T/8) | 0.3060 |
| start error (ps) | −79.51 | −78.78 | +74.72 | +75.44 |
| lock_ns | 8.879 | 8.876 | 8.882 | 8.880 |
| static_error_ps (signed) | 0.571 (+) | 0.462 (+) | 0.878 (+) | 0.772 (+) |
| tail A (ps), τ (ns) | −4.27, 2.5 | −3.98, 2.5 | 1.49, 29.9 | 1.56, 29.0 |
| final VC (V) | 0.3072 | 0.3073 | 0.3211 | 0.3210 |

With line V's clock gate (`make vernier-both CORNER=tt JOBS=2` on 94b3a1a, 2026-12-24, C_LF_V at
0.74 pF, EN_V tied high and the gate's flop started open, 2052 CPU-s with the shared transient at
1415 s), against line V's own bench with the gate on 4c03c3d:

| Figure | Main, shared | Main, alone | Line V, shared | Line V, alone |
|---|---|---|---|---|
| start error (ps) | −79.49 | −78.78 | +74.91 | +75.58 |
| lock_ns | 8.879 | 8.876 | 9.518 | 9.516 |
| static_error_ps (signed) | 0.602 (+) | 0.462 (+) | 0.817 (+) | 0.567 (+) |
| tail A (ps), τ (ns) | −4.27, 2.5 | | 1.30, 31.1 | 1.26, 34.0 |
| final VC (V) | 0.3073 | 0.3073 | 0.3213 | 0.3213 |

Sharing then costs the main loop 0.003 ns of lock time and 0.140 ps of static error, and line V
0.002 ns and 0.250 ps, again far inside the rows' limits. Both start errors fall by about 0.7 ps
in the shared run, as they did before the gate. An earlier run on e51601d, with the gate's flop
left to the operating point, gave the same main loop figures and line V's 9.518 ns and 0.875 ps
from +71.78 ps. The rest of this section is from before the gate.

The main loop alone reproduces the loop bench's tt figures to the printed digits (8.876 ns, 0.462 ps). Sharing costs the main loop 0.003 ns of lock time and 0.109 ps of static error, and line V gains 0.106 ps against its own bench. Both are far inside the loop rows' limits (100 ns and 5 ps), so at tt sharing the input buffer and bias does not move either loop by anything that matters. The start errors of both lines fall by about 0.7 ps in the shared run, though each line's preset VC is the same as alone, so at the release both lines' delays are about 0.1 % shorter than alone. We have not traced this. The nets the two lines share are CK and the floor bias (VBNX, VBPX), which now carry the kicks of 35 cells instead of 18 or 17. Line V's alone run also lacks the main channel's gate loads on the shared nets (see its whole loop above).

At ss:

| Figure | Main, shared | Main, alone | Line V, shared | Line V, alone |
|---|---|---|---|---|
| band | 0 | 0 | 0 | 0 |
| preset VC (V) | 0.3266 (9T/8) | 0.3266 | 0.3177 (9T/8) | 0.3177 |
| start error (ps) | +72.80 | +73.47 | +75.57 | +76.31 |
| lock_ns | 12.633 | 12.005 | 12.010 | 12.007 |
| static_error_ps (signed) | not measured | 0.047 (+) | 0.454 (+) | 0.196 (+) |
| tail A (ps), τ (ns) | 1.82, over 57.5 | 1.68, 56.8 | 1.37, 34.7 | 1.54, 50.9 |
| final VC (V) | 0.3434 | 0.3435 | 0.3343 | 0.3343 |

The main loop alone gives the figures of `make loop-at` at ss on the loop bench's page (12.005 ns, 0.047 ps, the same tail). At ss the main loop's last excursion above 10 ps comes one pair later in the shared run, so its lock reads 0.629 ns later (one period). Its static error is left out: from that later lock the fit finds a tail of 1.8 ps with a time constant past the longest it can tell from a drift in a 68 ns record. This is the comparators' slow tail that the loop bench's page describes at ss, and the record itself hardly differs from the run alone. The plain mean of e_k over 15 to 25 ns is 3.49 ps shared against 3.43 ps alone, and over the last 10 ns 1.10 ps in both. A longer record (about 120 ns) would settle the figure, and it has not been run. Line V's static error reads 0.26 ps above its own bench's, under a tail of about the same size.

The start errors fall by about 0.7 ps in the shared run at ss as well. ff is not run.

### Run time

| Run | Time points | Transient CPU, tt (s) | Transient CPU, ss (s) |
|---|---|---|---|
| both loops | 29,365 | 1672 | 1413 |
| main loop alone | 29,365 | 733 | 739 |

`bench_cpu_s` was 2463 s at tt and 2188 s at ss (41 and 36 CPU-minutes) for probes and both transients, and `bench_wall_s` 1730 s and 1449 s with the two transients side by side. Other jobs shared the machine. At tt the shared deck costs 24.6 CPU-s a simulated nanosecond, about 10 % more than the two loop decks alone together (733 s and line V's 788 s), at the same time points. At ss it cost 3 % less than the two together (739 s and 695 s). A corner of the make target therefore takes 24 to 28 minutes on one thread for the shared run, or 36 to 41 CPU-minutes with the comparison.
