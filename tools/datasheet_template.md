# ishphaselock datasheet

ishphaselock is a 16-phase delay-locked loop for the time-interpolating TDCs of a many-core
accelerator's droop and skew monitors. It locks a line of 16 current-starved delay cells to one
period T of the core clock, so its phase outputs P0 to P15 are T/16 apart, 39.06 ps at 1.6 GHz and
62.5 ps at 1.0 GHz. The loop is first order, and its charge pump is built for a low static phase
error without trimming. The IP is an analog core of transistor-level schematics on ASAP7 (LVT
FinFETs) and a small synthesisable controller that runs on the core clock divided by four.

The design is pre-layout. Every figure below comes from simulation of the schematics, from the
sampled loop model with parameters measured on those schematics at the same corner, or, for the
controller's timing, from its routed layout. Each is marked.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 0.665 | 0.70 | 0.735 | V |
| Junction temperature | 0 | | 105 | °C |
| Core clock frequency | 1.0 | | 1.6 | GHz |
| Core clock duty cycle | 45 | 50 | 55 | % |
| Load on each phase output | | 8 flop clock pins (`DFFHQNx1_ASAP7_75t_L`) and 2 fF | | |
| Phase spacing, locked | | T/16 | | |
| CLK_DIV4 frequency | 250 | | 400 | MHz |

The corners are tt (0.70 V, 25 °C), ss (0.665 V, 105 °C, passives +15 %) and ff (0.735 V, 0 °C,
passives −15 %), with the kit's TT, SS and FF transistor models. Every local net carries an
estimated 0.15 fF of wire.

## How it works

```
 CLK_IN -> inbuf -+-> dummy -> tap0 -> cell1 -> ... -> cell16 -> tap16 -> load cell -> tap17
                  |            every tap -> phase buffer P0..P17 -> TDC flops (P16, P17 dummies)
                  |            every tap -> detector buffer Q0..Q17 -> PFD (Q0, Q16), tap sampler
                  +-> div4 (TSPC /4) -> CLK_DIV4        PFD -> UP/DN -> charge pump -> VC -+- C_LF
                  |     retime flops <- sampler, VC window comparators <- VC --------------+
                  |     -> logic -> band[2:0], PRESET, PUMP_EN -> cells, pump, PFD
                  |
                  +-> clock gate (EN_V) -> line V: dummy -> tapV0 -> cell1 -> ... -> cell15 -> tapV15
                        -> load cell -> tapV16
                        PV0..PV16, QV0..QV16, PFD (QV0, QV15), sampler, pump -> VC_V -+- C_LF_V
                        retime flops, window comparators, VMIDV -> logic (vernier channel)
                        -> band_v[2:0], PRESET_V, PUMP_EN_V, EN_V
```

The core clock is squared by a CMOS input buffer and passes a dummy cell before tap 0, so that
tap 0 sees the same edges as every later tap. Each delay cell is a pair of current-starved
inverters. The control voltage VC sets the starving current, and a floor current from the bias
keeps the gain up at the slow end. Three band bits switch load capacitors on every cell and give
eight overlapping bands, band 0 the fastest. A phase-frequency detector compares tap 0 with
tap 16, and the charge pump moves VC on the single loop capacitor C_LF, so the loop settles with
e(k+1) = (1 − a)·e(k) once per period. VC rises with UP and the delay falls as VC rises.

The pump is drain-switched, with wide-swing cascode mirrors, complementary switches and half-size
dummy switches. Between pulses its idle current flows into a node that a clamping amplifier
holds at VC, so the switched drains sit at VC when the next pulse starts and share no charge with
it (M. Feng et al., "The Design of Low-Jitter Delay-Locked Loop for Ultra High-Resolution Time
Measurement", Section II). A slow trim amplifier beside the clamp nulls the clamp's own offset, because
every millivolt between that node and VC moves about 0.03 to 0.04 fC into VC each cycle, 1.1 to
1.5 ps of static error. The line's delay gain falls by about a factor of 1.7 from the slow to the fast end of the
window, so a shaping leg, a weak-inversion pair that compares VC with VMID, adds current to both
sides of the pump as VC rises, and the loop's bandwidth stays nearly flat across the window.

A tap sampler reads taps 4, 6, 8, 12 and 17 on tap 0's edge, and tap 16 on tap 1's. It gives the
range code, EARLY (D < 16T/17) and LATE (D > 16T/15), and blocks UP or DN whenever the line is far
from one period, so the loop can't lock to 2T or run to its fastest delay. Two clocked comparators
watch VC against VLO and VHI, the ends of the window in which both pump currents match. The
controller reads all of this once per CLK_DIV4 cycle.

## Ports

The IP is the analog core (`dll_ip` in `spice/dll_ip.spice`: the main core `dll_core` and line
V's channel, whose ports the vernier mode's section gives) and the controller (`dll_ctrl` in
`rtl/dll_ctrl.sv`), joined as in the table after this one.

| Port | Direction | Block | Function |
|---|---|---|---|
| VDD, VSS | supply | core | 0.7 V ±5 % |
| CLK_IN | in | core | core clock, 1.0 to 1.6 GHz, 45 to 55 % duty |
| EN_BIAS | in | core | bias enable, high to run; low draws no bias current |
| RST | in | core | holds CLK_DIV4 low while high |
| P0 to P15 | out | core | phases, P(k) k·T/16 after P0 |
| P16, P17 | out | core | dummy phases; each needs the same load as P0 to P15 |
| VC | analog | core | control voltage on C_LF, for observation only |
| CLK_DIV4 | out | core | core clock divided by four; the controller and its register port run on it |
| rst_n | in | controller | asynchronous reset, active low, released synchronously |
| addr, wdata, we | in | controller | register port (3, 8 and 1 bits), synchronous to CLK_DIV4 |
| rdata | out | controller | read data (8 bits), valid one cycle after addr |
| lock | out | controller | LOCK |
| search_fail | out | controller | SEARCH_FAIL: no band holds the core clock |
| band_move | out | controller | one cycle per band move after LOCK |
| det_v, vc_low_v, vc_high_v | in | controller | line V's sampler and window comparators (vernier mode) |
| band_v, preset_v, pump_en_v | out | controller | line V's band, preset and pump enable |
| lock_v, search_fail_v, band_move_v | out | controller | line V's LOCK_V, SEARCH_FAIL_V and BAND_MOVE_V |
| en_v | out | controller | CTRL.vernier_en, to line V's clock gate (EN_V) |

| Core | Controller | Function |
|---|---|---|
| B0, B1, B2 | band[2:0] | load band of every cell |
| PRESET, PRESETB | preset | ties VC to VMID |
| PUMP_EN | pump_en | enables the PFD, retimed on a falling input edge |
| DET0 to DET5 | det[5:0] | S4, S6, S8, S12, EARLY, LATE, retimed on CLK_DIV4 |
| VC_LOW, VC_HIGH | vc_low, vc_high | VC below VLO or above VHI |
| CLK_DIV4 | clk | controller clock |

## Registers

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 hold, 1 restart (reads 0, acts once), 2 drift_en, 3 band_override_en, 4 vernier_en, 5 band_override_v_en | 0x04 |
| 1 | BAND | 2:0 override band | 0x00 |
| 2 | STATUS (read) | 0 lock, 1 search_fail, 2 hold, 3 searching, 6:4 band | |
| 3 | MOVES (read) | 7:0 band moves, saturating | 0x00 |
| 4 | STATUS_V (read) | 0 lock_v, 1 search_fail_v, 2 hold, 3 searching_v, 6:4 band_v | 0x00 |
| 5 | MOVES_V (read) | 7:0 line V's band moves, saturating | 0x00 |
| 6 | BAND_V | 2:0 line V's override band | 0x00 |

Writes to STATUS, MOVES, STATUS_V, MOVES_V and address 7 are ignored. `hold` in STATUS and
STATUS_V is each channel's state, not the CTRL bit. Line V stays off (PRESET_V high, PUMP_EN_V
low) until vernier_en is set, and hold, track and restart act on both lines. The controller's
page (`doc/logic.md`, Vernier mode) gives line V's sequence.

## Modes

**Start-up and search.** Raise EN_BIAS with the core clock running, release RST, then release
rst_n. The controller waits 320 CLK_DIV4 cycles for the bias to start from zero current, presets
VC to VMID for 40 cycles, and searches the band from band 4 down, one bit at a time. Each decision
waits 8 cycles and takes the majority of 16 samples, and keeps the slowest band whose delay at VMID
is within T. It then releases PRESET and enables the pump. At 1.6 GHz the pump is released about
1.09 µs after rst_n, and LOCK follows 64 cycles later at the soonest.

**Lock.** LOCK is set after 64 consecutive samples with the range code at 01 or 11, EARLY and
LATE low and VC inside its window, which puts the error between −T/17 and +T/15. It is cleared
after 16 consecutive samples outside. A TDC should use the phases only while LOCK is high.

**Drift tracking.** When VC has sat below VLO or above VHI for 8 samples, the controller moves one
band slower or faster and leaves VC where it is. A move after LOCK pulses BAND_MOVE for one cycle
and masks the loss-of-lock count for 40 cycles (100 ns at 1.6 GHz), so the monitors can discard
conversions inside that window. With drift_en clear the band stays put after LOCK. Before the
first LOCK a rail always moves the band, whatever drift_en is.

**Hold.** Setting CTRL.hold disables the pump, so VC holds on C_LF, freezes the band and drops
LOCK. The core clock may then change anywhere in its range.

**Track.** Clearing CTRL.hold presets VC, searches again and re-enables the pump, which takes about
0.28 µs at 1.6 GHz before LOCK can start counting. The search always reruns, because after a clock
change the range code can still read 01 in a band that no longer holds T.

**Band override.** With CTRL.band_override_en set, the band comes from BAND and the search, moves
and SEARCH_FAIL are off. LOCK works as usual.

**Failure.** A move past band 0 or band 7, or a range code of 00 after a search that ended in
band 7, sets SEARCH_FAIL, clears LOCK, disables the pump and stops the controller. A core clock
below or above the range shows itself this way. CTRL.restart, hold and track, or a reset start a
new search.

| Step at 1.6 GHz | CLK_DIV4 cycles | Time |
|---|---|---|
| Reset synchronizer | 2 | 5 ns |
| Bias wait | 320 | 0.80 µs |
| Preset | 40 | 100 ns |
| Search, three decisions | 72 | 180 ns |
| Lock count | 64 | 160 ns |

## Vernier mode

Line V is a second line of the same delay cells for a vernier TDC: 15 cells between its tap 0 and
tap 15, with its own dummy cell ahead and load cell behind, locked to the same period T. Its
stages run T/15, T/240 slower than the main line's (2.60 ps at 1.6 GHz, 4.17 ps at 1.0 GHz). Both
tap 0s come from the one input buffer through a dummy cell each, so past a fixed offset between
the two tap 0s, line V's tap k trails the main line's tap k by k·T/240. A TDC that samples one
event on both lines reads the main line for the coarse code and the 16 pairs of taps for the fine
one, T/240 apart.

Line V has its own replica, phase and detector buffers, sampler (taps 4, 6, 8, 11 and 16 on tap
0, tap 15 on tap 1), PFD (tap 0 against tap 15), pump, C_LF_V, window comparators and retime
flops. It shares the bias, the input buffer and CLK_DIV4. It presets from its own VMIDV, a divider
of VMID's ratio, so its VC can't pull the main loop's VLO and VHI while it presets. The top level
with both lines is `dll_ip` in `spice/dll_ip.spice`.

Line V's clock passes a clock gate between the input buffer and its dummy cell. The gate takes
EN_V on a falling core clock edge and opens on the next rising one, so it never cuts a pulse.
While EN_V is low it holds line V's clock low and its divider in reset, and line V's cells,
buffers, sampler, PFD and divider stand still. Its divider restarts with the clock in any phase
against the main one, which changes nothing the controller reads, because every phase retimes the
same samples. The gate puts line V's tap 0 8.6 ps later than it was at tt and 1.6 GHz, which is
part of the fixed offset between the two tap 0s (11.2 ps at tt and 1.6 GHz), and the gate's own
clock pins and a dummy load keep the load on the input buffer as it was.

| Port of `dll_ip` | Direction | Function |
|---|---|---|
| PV0 to PV15 | out | line V's phases, PV(k) k·T/15 after PV0 |
| PV16 | out | dummy phase; needs the same load as PV0 to PV15 |
| VC_V | analog | line V's control voltage on C_LF_V, for observation only |
| EN_V | in | from the controller's en_v: line V's clock gate, taken on a falling core clock edge |
| BV0 to BV2, PRESET_V, PRESETB_V, PUMP_EN_V | in | from the controller's band_v, preset_v, pump_en_v |
| DETV0 to DETV5, VC_LOW_V, VC_HIGH_V | out | to the controller's det_v, vc_low_v, vc_high_v |

**Enable sequence.** Line V is off after reset: EN_V is low, so its clock gate holds line V's
clock low and its divider in reset, PRESET_V holds its VC at VMIDV and its pump is off. Set
CTRL.vernier_en (bit 4) at any time. EN_V follows it, and line V's clock and divider start within a
core period, well inside the 40 cycles of preset. If the main line is still waiting for the bias, line
V waits too and both lines search side by side; otherwise line V presets for 40 cycles at once,
searches its band with the main line's majority rule, releases its pump and sets LOCK_V after 64
samples in its window. Enabled while the main line is locked at tt and 1.6 GHz, line V set LOCK_V
0.45 µs after the write, and the main line kept LOCK, its band and its error throughout (logic
bench, RTL around the model). Line V's drift moves pulse BAND_MOVE_V with their own mask, and a
move past band 0 or 7 sets SEARCH_FAIL_V and turns line V off without touching the main line.
Line V's pump takes its bias through sleep switches that close with EN_V, and their charge moves
the main line's tap 16 by up to 1.6 ps for about three core periods (schematic, tt, a single run
recorded in the vernier bench's page). Hold, track and restart act on both lines. Clearing vernier_en turns line V off at the next
CLK_DIV4 edge, and its clock stops at the next falling core clock edge.

Line V's slowest delay is 15/16 of the main line's, so a core clock just below the range can hold
the main line in lock while line V reports SEARCH_FAIL_V (logic bench case `vernier_below_range`).

The integral error row holds the two lines without mismatch, so it catches what differs between
them by design (loads, dummies). With mismatch each spacing moves by about a step, and the
integral error over the 10 fixed seeds is several times the row's limit. The IP has no calibration
of its own, so the TDC's code-density calibration must absorb this error:

| Figure | tt | ss | ff | Kind | Run |
|---|---|---|---|---|---|
| Integral error over 10 mismatch seeds at 1.0 GHz, mean / sigma / worst (ps) | 5.65 / 1.82 / 9.02 | 6.07 / 2.07 / 9.89 | 5.10 / 1.76 / 8.49 | schematic, 10 seeds | `make vernier-seeds` |
| Integral error over 10 mismatch seeds at 1.6 GHz, mean / sigma / worst (ps) | 4.00 / 1.31 / 6.15 | 4.13 / 1.44 / 7.12 | 3.33 / 1.13 / 5.59 | schematic, 10 seeds | `make vernier-seeds` |

## Performance

Each row of the specification is held at every corner it names, and the table gives the worst
figure over the row's conditions at each corner (both temperatures for the range rows). Margin is
the distance to the limit as a share of the limit, at the corner where it is least, and positive
when the row is met. The second margin is the same row with every local wire load doubled, which
stands in for the layout. Kind says where a figure comes from: schematic (transistor-level
simulation of the schematics), model (the sampled loop with parameters from schematic block benches
at the same corner), estimate, RTL (the controller in Icarus) or routed logic (the controller after
the stock OpenROAD flow, timed with its extracted parasitics). Bench names the `signoff` bench that
prints the figure (`signoff sim signoff/dll.toml BENCH --corner C`).

The 1× figures come from CI's whole run on a clean clone of d47f3b0 (`signoff run
signoff/dll.toml` from `.ci/run`, 2026-12-24). The 2× figures come from `signoff sim` runs with
`-D wire_scale=2` on the same design, made on 2026-12-24 (`doc/margin.md`). The bandwidth_high_tt
row was not run at 2× (bandwidth_high at tt stands for it). vernier_static_error has no 2× figure,
because its run at tt left it unmeasured on a tail of 1.96 ps at a time constant of 86 ns or more
(0.009 ps at ss and 0.972 ps at ff with doubled wires). agreement_settling misses its limit at ss
with doubled wires (20.02 % against 20 %). The table is
generated by `make datasheet` (`tools/margin.py`) from the values files of those runs, and the rest
of this page is kept in `tools/datasheet_template.md`.

At ss with doubled wires the loop's static error is not measured, because the fit of the settled
record finds a tail at the longest time constant the record can resolve, which it can't tell from
a drift (the margin report). Its margin there is left empty.

<!-- rows -->

The vernier mode's rows are the project's own, beside the specification's, and so is
bandwidth_high_tt, which holds bandwidth_high's limit at tt on a short bench for the pump faults.
None of them was run with doubled wires.

<!-- own rows -->

Power at tt and 1.6 GHz in lock, by block, from the power bench (schematic; the logic as its
synthesized gate netlist at 400 MHz) in CI's run on d47f3b0. The first column is the power row:
the IP and the logic with line V off, as after reset. The second column is the IP with both lines
locked (vernier_power).

| Block | Line V off (µW) | Line V on (µW) |
|---|---|---|
| Input buffer and dummy cells | 10.31 | 10.51 |
| Delay cells | 107.28 | 107.28 |
| Phase buffers | 104.58 | 104.59 |
| Detector buffers | 31.22 | 31.22 |
| Pump, clamp, trim amplifier, shaping leg, bias and replica | 117.53 | 117.52 |
| PFD and sampler | 23.89 | 23.90 |
| div4 and retime flops | 3.70 | 3.70 |
| Comparators | 5.14 | 5.14 |
| Line V's clock gate | 0.21 | 3.12 |
| Line V's cells, phase buffers, detector buffers | 0.04, 0.03, 0.01 | 119.80, 99.02, 29.18 |
| Line V's pump, sleep switches and replica, PFD and sampler, retime flops, comparators | 24.18, 0.02, 0.01, 5.31 | 52.06, 24.01, 3.05, 5.18 |
| Logic, both channels | 92.54 | 94.26 |
| Total | 525.95 | 833.52 |

With line V off its channel still draws 29.8 µW. Sleep switches on its pump's bias cut the pump,
clamp, trim amplifier and shaping leg, and what is left is its replica, which runs with VC_V at
VMIDV, and its window comparators, which keep deciding on CLK_DIV4.

## Plots

Delay of each band against VC at tt and both temperatures, from the line bench (schematic):

![tuning curves](tuning_tt.png)

Lock transient at tt from an eighth-period phase error, from the loop bench (schematic):

![lock transient](lock_tt.png)

Phase noise at tap 16 by source at ss and 1.6 GHz, from the model bench (estimate):

![phase noise by source](phase_noise_ss.png)

The controller after the stock OpenROAD flow on ASAP7, from the flow bench (routed logic):

![routed controller](flow_routed.png)

## What is estimated and what was not run

Random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in
a transient, so the model bench takes each block's device noise from `.noise` at operating points
held through the transition, weights it by the impulse sensitivity from small charge kicks in one
transient, and shapes it by the loop's transfer from each source to tap 16. It covers the delay
cells, the input buffer and dummy cell, the phase buffer and the detector buffers. Pump, bias and
filter noise are not in the row's figure. The bench prints them as a second figure,
`rj_with_pump_bias_ps`, 1.244 ps at ss in CI's run on 5f9bcc3 against the row's 1.154 ps.

Nothing analog is drawn, so no figure comes from an extracted layout. Wire loads are estimates,
and the margin column with doubled wires stands in for the layout. The logic and flow rows carry
no estimated wire load and were not rerun at 2×.

The whole loop runs at tt, ss and ff only. At the crossings of process, supply, temperature and
passives (ss at 0 °C, ff at 105 °C and 0.665 V, passives against the transistors) each block's own
bench was run once, and the whole loop was not. With the shaped pump the model's bandwidth rows
there lie at least 10 % inside their limits for both lines, the least 18.45 MHz (line V at
`ss_cold`) and the greatest 49.26 MHz (the main line at `ss_rc_low`) (`doc/crossings.md`).

The static error row is judged at the corners without mismatch. Mismatch in the devices between
tap 0, tap 16 and VC (the detector buffers, the loads on both taps and on the PFD's inputs, the
PFD, the pump and the bias) moves the locked cycle's error further. The table below gives it, and a
TDC calibration must absorb it.

| Figure | tt | ss | ff | Kind | Run |
|---|---|---|---|---|---|
| Static error over 10 mismatch seeds, every device from taps 0 and 16 to VC, sigma / worst (ps) | 1.49 / 3.00 | 1.46 / 3.83 | 1.29 / 2.30 | schematic | `make static-error-mismatch` on eda21d7 |
| Worst shift of a seed from the same deck without mismatch (ps) | 3.57 | 3.77 | 3.13 | schematic | `make static-error-mismatch` on eda21d7 |
| Static error of the whole loop without mismatch (ps) | 0.40 | 0.05 | 0.50 | schematic | bench `loop`, CI on 5f9bcc3 |
| Worst case of the two together (ps) | 3.97 | 3.88 | 3.63 | schematic | `make static-error-mismatch` on eda21d7 |

The mismatch run holds no mismatch in the line's own cells, and the whole loop holds none at all,
so the two figures can add. The loop bench gives the magnitude of its error only. The sum
therefore takes the larger of the worst seed and the worst shift from the run without mismatch,
and adds the loop's error to it in the same direction. It comes to at most 3.97 ps (at tt), inside
the 5 ps of the static_error row but over the 3 ps aim at every corner. That sum is arithmetic over
two simulations, and the loop with mismatch was not run. The largest share comes from the
detector buffers' first inverters (1.16 of 1.63 ps sigma at ss, on the pump before its shaping leg), and the pump's page gives every
class. The loop's own error at ss is read from a fit of the settled record, under a tail of
1.65 ps with a 55.6 ns time constant from the window comparators' filters, which the mean from the
lock on would include.

Lock time, the temperature ramp and the bandwidth rows come from the model, which the agreement rows
compare with the whole transistor loop after an eighth-period phase step at each corner. Cold
start, band search and drift tracking were never run on transistors.

The controller's layout went through the stock flow's own checks (detailed-route DRC and antenna
check), which are clean. The platform's KLayout deck (`make flow-drc`) marks 30 shapes that the
router accepts (on e30f595, whose controller is the one signed off): in the top cell 2 V1.S.4, a
rule the router's technology file lacks, and 4 M4.S.5 from the router's wire-end patches, and 24
inside the kit's own cells and the power grid's vias (the flow bench's page). The flow for ASAP7 has no LVS
as installed.

Power excludes the TDC flops, which sit on their own supply.

In the vernier mode, each loop's rows come from a deck with that loop alone, and both loops
together ran at tt and ss as `make vernier-both` (the vernier page), on the pump before its shaping
leg and with C_LF at 0.68 pF, and were not run again since. At tt sharing the input
buffer and bias moved the main loop's lock by 0.003 ns and its static error by 0.11 ps, and line
V's static error by 0.11 ps. With line V's clock gate, at tt, the moves were 0.003 ns and 0.14 ps
for the main loop and 0.25 ps for line V. At ss the main loop locked one period later (12.63 ns) and its static
error was not measured, because the 68 ns record can't resolve its tail. ff was not run with both
loops. Line V's bandwidth at the four
crossings, with the pump's shaped current and C_LF_V at 1.10 pF, spans 18.45 MHz (`ss_cold`) to
47.45 MHz (`ss_rc_low`), 12 % inside 16.5 and 54 MHz (the crossings page). The vernier rows with
doubled wires are in the table above.
