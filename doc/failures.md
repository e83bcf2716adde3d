# Design failures

Each failure met while building the loop, with its cause and fix. Figures are from schematic
simulation at the corner named. The first sections cover the first cut, which locked at tt only,
and the last covers the work that took it to every corner.

## Schematics and netlisting

**Wire capacitors with no value.** xschem drops the closing brace of an attribute written as
`value={0.15f*cscale*wire_scale}`, so the netlist carried capacitors with no value. The brace is
escaped in the schematics (`\{...\}`), and `tools/netlist.sh` now fails on any R or C line
without a value.

## Delay cell and line

**Cells far too fast.** With l=40n starving devices a cell took 15 ps at tt. Closing the gap
with a fixed load capacitor widened the corner spread through `cscale`. The starving devices
are now 36 fins at l=160n.

**Band 0 and 1 stopped overlapping.** With 8-fin switching devices the stage was so degenerated
that the gain and the band span fell. The switching devices are 16 fins.

**Delay gain near 6 /V instead of 3 /V.** With binary-weighted loads each band step adds the same
number of picoseconds, so the step from band 0 to band 1 is the largest ratio (about 1.35). The
two only overlap over a 72 mV window if the gain exceeds about 4.2 /V. The first cut keeps the
higher gain, and the pump current must follow it. The second cut keeps the gain (about 7 /V) and
sets C_LF for it (see the bandwidth entry below).

**VCP lagged VC by several nanoseconds.** A quarter-size replica drove the 1,300 PMOS starving
fins of the line, so VCP settled with a time constant near 3 ns, a pole close to the loop
bandwidth. The replica is now a full copy of one starving pair and settles in about 1 ns (tt).

**Operating point failed with the real flops on the phase buffers.** Gmin and source stepping
both failed with 18 kit flops on the line. The decks now run with `gmin=1e-10` and
`rshunt=1e9`. The 1 GOhm shunts leak about 0.35 nA from VC, which is 0.01 ps of static error.

**The line swallowed pulses.** Stepping VC by 40 mV in 10 ps made the NMOS side fast at once while
VCP, and so the PMOS side, followed a nanosecond later. High pulses shrank and vanished inside the
line, and the count pairing then read a whole period too much. A line started from rest at a slow
setting also lost its first pulse. The probes now ramp VC over two periods and start with a
segment at the fastest setting, and `check_chain` fails any run in which a tap loses or gains a
pulse against the one before it.

**Time step collapsed at ff and at 0 C.** ngspice stopped with "timestep too small" on the bench
clock's driver, a kit inverter, and then on the line's input once the driver was gone. The kit
cells carry milliohm parasitic resistors, and the detector buffers whose outputs fed nothing
switched a bare wire capacitor. Bench clocks and logic levels now come through a source resistor
onto a 3 fF wire, every detector buffer drives about one sampler pin (1 fF for those that feed
nothing, in `dll_core.spice` and in the line bench), and the line and loop decks integrate with
gear and allow 100 Newton iterations a time point. With trap and the default ten, the whole loop
at ff still stopped a nanosecond after the start.

**Line bench took about an hour a corner.** Sixteen transients, each started from zero with
`uic`, spent most of their time on bias start-up and flop settling. The bench now runs one
transient that steps band and VC every five periods and reads the delay after three.

## Charge pump and bias

**Pump current 40 uA at tt.** The first bias resistor of 5 kOhm was too small. It is now
6.3 kOhm times `rscale`, for 29.3 uA.

**Clamp error 11.1 mV at ss.** The clamping follower's 4 uA tail was too weak. Doubling it gives
7.4 mV.

**PMOS replica wired backwards.** Source and drain of the bias's PMOS replica were swapped. The
first operating point showed it.

**Bias start-up transient does not converge.** ngspice stops with "timestep too small" at the EN
edge at tt, ff and both crossings. It still fails with an ideal EN ramp, gear integration and a
1 ps first step, and the node it names is the bias's own ENB. The cause was ngspice's charge
tolerance (see the step-collapse entry below), and start-up now converges everywhere.

**Icp/C_LF spreads 2.51:1 against 1.8:1.** The beta multiplier's core runs near weak inversion,
where its current is nearly proportional to absolute temperature. The second cut replaced it
with a V/R reference (see below).

## Detector

**PFD reset too slow at ss.** The first cut reached 36.4 ps of least UP/DN width at ss, because the
reset NAND read UP and DN, which are slow to rise under the pump's switch gates. The NAND now reads
small inverters on the flops' internal nodes, and the reset path is upsized: 25.8 ps at ss.

**LATE asserted 11 ps early.** The flop that samples Q16 on Q1 adds its setup time, so LATE rose
at 655.9 ps instead of 16T/15 = 666.7 ps (tt). Twelve clock pins' worth of load on Q1 delay its
clock, and LATE then rises between 666 and 670 ps.

## Comparators and buffers

**Comparators never flipped.** With only 40 kOhm on VC and no gate capacitor, the tail pulled the
input gates down by over 100 mV. Matched R-C filters on every input fixed it.

**Latch moved the thresholds by up to 4 mV.** The set-reset latch loaded the comparison nodes
differently in each state. Inverters between them bring the error under 0.1 mV.

**Flop decks stalled at a 1 ps step limit.** ngspice made no progress for minutes with eight kit
flops at a 1 ps limit. At 1.5 to 2 ps they run in seconds, and delays move by under 0.1 ps.

## Whole loop

**No preset for 9T/8 at ss.** At ss band 1 reads 632 ps at VMID, so the search keeps band 0, whose
floor current bounds it at 690 ps even at VC = 0.15 V. The loop bench now starts such a band from
its slowest point and says so, which at ss is an error of 65 ps instead of 78 ps.

**Static phase error of 7.5 ps at tt.** The first loop locks in 13 ns, but settles with tap 16
7.3 ps late. In lock the PFD's UP pulse is 27.7 ps wide and DN 19.1 ps, so the pump needs 8.6 ps
more UP than DN to hold VC, which is about 0.25 fC a cycle of net DN charge. With the pump
disabled VC moves by only 25 nA. Two runs at tt, started in lock for 40 ns, narrowed it down:
a PFD reset 10 ps longer gave 8.0 ps (no gain), and the loop with the window comparators cut off VC
gave 7.5 ps (no change). The offset is therefore in the pump's switching itself. Found in the
second cut (complement skew, see below).

**Line bench lost a pulse at ss and 0 C.** The bench sweeps every band at 1.6 GHz, and at ss and
0 C the slowest bands swallow a pulse of the 1.6 GHz clock, so the run is refused and gives no
range figures there. Fixed in the second cut (see below).

## Second cut: every corner

**Bands 0 and 1 left a gap when hot.** The overlap was −55.3 % at ss and 105 C. The first load step
was about 0.4 of the cell's own load, while a band spanned only 1.28 hot, because the floor from a
beta multiplier grew with temperature and took the delay gain from 6.8 /V down to 3.7 /V. The band
loads are now MOS capacitors of 13, 26 and 52 fins over a fixed 12-fin load, and the floor devices
have their gates at the rails, so they run in strong inversion and lose mobility hot as the VC path
does. The least overlap is now 55.8 % (ff, 105 C).

**Line bench lost pulses at ss and 0 C, twice.** Bands 4 to 6 at their slow end run longer than
three periods of 1.6 GHz at ss and 0 C, and narrow pulses die in the starved stages. With the
window's 20 mV pull-in only band 7 (at 1.0 GHz) was affected, but once the pull-in came down to
7.5 mV band 6 reached about 2 ns and lost its pulses too, and the CI run failed the range rows at
ss and 0 C. Bands 4 to 7 now run at 1.0 GHz, where the bands reaching it are used.

**Line bench took 20 minutes a corner.** Each point ran from a stepped segment of ramps and settling
time. Every point is now one operating point and T + D of simulated time, read on tap 16's second
edge and traced back tap by tap, so a lost first pulse can't shift the pairing.

**Step collapse at the first clock edge.** The whole loop stopped with "timestep too small" (a step
near 1e-23 s) whatever the method, Newton limit, gmin or step limit. ngspice's default charge
tolerance (10 fC) is far above the 0.1 to 0.5 fC that our lightest nodes swing, so the step control
let a step cross a whole edge. Newton then failed, and because the BSIM-CMG devices come through
OSDI with no voltage limiting, every shorter retry started from the failed iterate. The decks now
set `chgtol=1e-17`, and the loop deck starts its static latches resolved with `.ic`, since the
operating point leaves them at balance. The same tolerance fixed the bias start-up transient.

**Loop run time over budget.** With the charge tolerance tight enough to see every edge, the loop
costs about 25 CPU-seconds a simulated nanosecond (22 to 31 minutes a corner against 12). Still
open, in `signoff/pending`.

**Pump left 0.25 fC a cycle.** Each switch's complement arrives about 2 ps late, and with nothing on
the switched drain nodes the kicks of the two edges flowed into VC with the same sign. 50 fF on
PD and ND lets the kicks of a transition cancel there, and a two-stage clamp with an inverter output
holds the idle node at VC within 0.3 mV. The locked-cycle charge fell from −0.204 fC to about
−0.01 fC at tt (pump bench).

**Clamp follower offset and starvation.** The first clamp was a follower that moved its node up to
4 mV from VC across the window, which with the new 50 fF gave 0.05 fC a cycle at the window's ends.
Its class-A output sourced only 3.3 µA, so long UP pulses during acquisition sagged it. The two-stage
clamp with an inverter output fixed both.

**Bias stuck in a second state.** Three faults kept the V/R bias from its operating point: a current
that ran backwards through the off-state path, a second zero-current solution, and a floating
divider with EN low. The off state now pulls every output to its rail and opens both ends of the
divider, and a sensor and kick device leave the zero-current state when EN rises.

**Bandwidth too high with 0.5 pF.** The cells' delay gain is about 7 /V, twice the plan's, so the
sampled loop reached 155 MHz at ff and 1.0 GHz (the limit is 60). The spread of Icp·s/(2π·C_LF)
over the corners is 3.27:1, just inside the 3.4:1 that the limits allow, so one capacitor can hold
both rows. C_LF is 0.975 pF times `cscale`, which gives 15.7 MHz at ss and 58.7 MHz at ff (model).
The margin is 4 % at the low end and 2 % at the high end. A current referenced to a capacitor, or
pump legs switched by band, would widen it.

**Comparator pull-in estimated, not measured.** The first comparators (32-fin pairs) were sized from
fin counts for 11.7 mV. The pairs are now 256 fins with a 100 fF filter, and a run over 10 seeds
gives 7.42 mV at ss, the worst corner, which the line bench takes as its pull-in.

**Model's first edge slow.** The line section in the model bench read its first edge a third slow,
because the band switches' floating nodes hold a DC state. The bench reads the second edge.

**Model bench crashed on a pump fault.** With the pump's UP switch phases swapped the loop never
locks, and the bias start-up run then found no settling time and the bench exited non-zero, which
signoff counts as a crash. A loop that never locks now prints the lock-time limit, and the fault
was replaced by faults that keep the bench running (pump mirror fins, bias resistor).

**Model settled faster than the transistors.** With C_LF at 0.5 pF the model settled in 6.25 ns
against 10.62 ns on transistors at tt (41.2 %, limit 20 %) and 38.5 % off at ff. Attempt 1 was the
larger C_LF of the bandwidth entry, which slows both loops and leaves less weight on the first
cycles: tt 9.5 %, ss 0.02 %, ff 22.2 % (still open at ff). The ff record shows the cause. In the
first ten cycles VC moves only 0.57 to 0.67 of the model's step, so VC carries capacitance beside
C_LF (most likely the gates of the 36 starving NMOS devices), and the delay follows VC with a lag,
as it would if VCP trailed VC through the replica. Late in the step the two cancel, so the
small-signal decay agrees. The next attempt measures both at each corner (the capacitance on VC
from a VC ramp on the open line, the lagging share of the delay gain and its time constant from a
VC step) and gives them to the model.

## Third cut: spacing, ripple, power, noise and doubled wires

**Spacing trim restarted from the operating point.** Each trim step first ran from a new operating
point, and D read on tap 0's second edge came out 1.3 ps short at ss. The line needs about eight
periods to settle after the operating point because VCP drifts under switching. The spacing bench
now runs one transient per seed, which pauses, steps VC and resumes.

**Secant trim diverged at ss.** Within three periods of a VC step only about 70 % of the delay
change arrives, because VCP lags VC through the replica. The secant's slope was wrong and the trim
ran to 665 ps. The trim now steps with the line's static gain (−7 /V), waits five periods after the
first step, stops within 1 ps of T and scales the spacings by T/D.

**Time step too small after a VC step.** One ss run with VC stepped straight onto the gates stopped
at a pause. VC now reaches the line through 100 Ω onto C_LF, and no run has stopped since. The trim
changed at the same time, so the two fixes were not separated.

**Tap 16 lost by counting edges.** At tt the line dropped its first pulse from rest, so the second
rising edge of tap 16 never came. The spacing bench takes the last tap 16 edge before each pause and
pairs it with the tap 0 edge one period earlier.

**Ripple record started too early.** Read from 2.5 ns, the ripple bench gave 2.03 ps in its first
segment and 0.69 ps with no ripple at all, because VCP and the band switches' floating nodes were
still settling. The record now starts at 6.25 ns, and the quiet figure is 0.04 ps at ss.

**Pump enabled at t = 0 in the locked power run.** The first edges through a line at rest made a DN
pulse that pulled VC 12 mV low and put 47 ps of phase error in the record. The pump is enabled at
2 ns, as in the loop bench, and the worst error in the power record is 1.3 ps.

**Logic operating point never converged.** The gate netlist (about 6,000 devices) stayed in gmin
stepping for over ten minutes, with or without KLU and rshunt. The power bench sets every net and
each flop's internal nodes from the gate-level state in Icarus and starts with `uic`. The logic
transient also needs the loop deck's `chgtol=1e-17`, without which it stopped 12.6 ps in.

**Flops unmapped in synthesis.** Without the Liberty cells read first, Yosys left every output
undriven, because the flops' pin directions were unknown. The script reads all five libraries with
`read_liberty -lib` before mapping.

**Noise reference drifted.** The first ISF reference was a short noiseless run extrapolated by
whole periods, but the line still drifts 0.03 to 0.14 ps a cycle after four cycles, which put
−4 ps/fC on every ISF. The ISF deck now runs a clean cycle after every pair of kicked cycles and
interpolates between them, starting at cycle 8 (floor 0.013 ps).

**ISF window opened late, kicks too small.** Opening each kick window at the node's own 90 %
crossing missed the inner node's sensitivity before the node moves. The window now opens 10 ps
before the block's input crosses 10 %. On the phase buffer's 5 fF output a 0.02 fC kick left the
figure 45 % dependent on the time step, so heavy outputs take 0.08 fC.

**False operating point in the noise deck.** At one held ff point ngspice settled with an internal
node at −14 kV and no message, and the model printed 53.96 ps. The noise deck has `rshunt=1e9`, and
a point whose supply or input current is out of range fails the bench.

**Inner-node noise counted twice.** With both nodes of a block held on chokes, the inner node's
noise reached the output through the second stage's gain, and ss read 1.96 ps instead of 1.12. Each
node is now read on its own copy of the block, with the other node held by a source.

**Sampler sweep too narrow with doubled wires.** At ss with `wire_scale = 2` LATE already flips at a
skew of about −19 ps, below the sweep's −20 ps start, so the model bench stopped on a failed
measure. The sweep now runs from −32 to +15 ps in 1 ps steps, which gives the same thresholds at
1× as before.

**Spacing operating point failed for one draw.** With doubled wires at tt, seed 4's operating point
failed after gmin and source stepping ("trouble with node clk_in"), while a plain `op` of the same
netlist and draws converged. The only difference was the `alter` of VC to its own value before the
first transient, which changes Newton's start. The bench now retries a seed once without that
first `alter` when its operating point fails, and prints how many seeds needed it
(`op_retried_seeds`, 1 in that run).

**Duplicate time points in written waveforms.** The model bench at ss with doubled wires stopped
because two time points of the ISF record printed the same at wrdata's default nine digits. Every
deck that writes a transient now sets `numdgt=15`.

**Model settled faster than the transistors, attempt 2.** Two things on VC were missing from the
model. The core puts 318 to 502 fF on VC beside C_LF (the line's starving gates, the replica, the
pump and the comparators), and the line takes only 0.48 to 0.58 of a VC step at once and the rest
with a lag of 1.4 to 1.8 ns, because VCP trails VC through the replica. Both were measured with a
deck of the running line at 1.6 GHz in the loop's band and lock VC, with 4 mV steps on VC from a
source, at tt, ss and ff (155 to 282 s a run). With the pump's charge on C_LF + C_vc and the delay
read at f·VC plus (1 − f) of VC through the lag, the model's settling error against the stored loop
records of the 0.975 pF design went from 9.5, 0.02 and 22.2 % to 4.7, 17.9 and 11.1 % at tt, ss and
ff, and the peak stayed within 3.3 %. The model's first correction also comes one pair after the
transistors' (the records move on the third pair after PUMP_EN). With that aligned the errors read
0.02, 14.3 and 5.5 %. The lower loop gain takes bandwidth_min_mhz at ss to 12.93 MHz, below its
15 MHz limit, so the change was held back until C_LF was re-centred (about 0.68 pF would give
17.4 MHz at ss and 50.5 MHz at ff in the model) and the whole loop rerun at every corner.

**Model settled faster than the transistors, attempt 3.** Attempt 2's model went in with two more
changes. The PFD retimes PUMP_EN through two flops on falling input edges, so its first pair leaves
1.5 to 2.5 periods after PUMP_EN, and the model now waits two pairs instead of three
(`ENABLE_DELAY`). C_LF went from 0.975 to 0.68 pF, which puts bandwidth_min_mhz at 17.42 MHz at ss
and bandwidth_max_mhz at 50.13 MHz at ff, 16 % inside each limit (`signoff sim signoff/dll.toml
model --corner C`, 12.4 to 13 min a corner). The whole loop then ran at every corner (`signoff sim
signoff/dll.toml loop --corner C`, 27 to 37 min a corner), and the settling error reads 0.03 % at
tt, 9.1 % at ss and 6.6 % at ff, with the peak within 1.6 %. The loop locks in 10.1, 12.6 and
8.9 ns with a static error of 0.69, 2.16 and 0.86 ps. The smaller C_LF also shortens the bias
start-up with VMID on C_LF to 124, 166 and 89 ns, and the ripple bench at ss reads 1.49 ps p-p.
With every wire load doubled (`-D wire_scale=2`) the settling error reads 14.3 % at ss and
0.03 % at ff, and bandwidth_min_mhz 16.87 MHz at ss and bandwidth_max_mhz 48.38 MHz at ff. tt was
not run with doubled wires.

**Attempt 3 with the pump's trim amplifier.** The trim amplifier (below) changes the pump's gain
near lock and acts below about 10 to 30 MHz, inside the loop's bandwidth, so the whole loop was run
again at every corner with both changes (`signoff sim signoff/dll.toml loop --corner C`, 1269 to
1844 s). The settling error reads 13.3, 14.3 and 0.03 % at tt, ss and ff, the peak 1.6, 1.4 and
0.08 %, lock 8.88, 12.0 and 8.88 ns and the static error 0.43, 2.06 and 0.64 ps. With every wire
load doubled the settling error is 14.3, 18.5 and 0.03 %, so ss keeps the least margin.

**Static error under mismatch.** Over ten seeds of mismatch on the PFD, pump and bias, the locked
cycle leaves a static error with a sigma of 8 to 13 ps, and the worst seed reaches 16 to 22 ps
against the 5 ps that the row allows at the corners (`make static-error-mismatch`). Between pulses
the pump's switched drain nodes rest at VX, so any offset of VX from VC moves about 0.03 fC into VC
every cycle, 1.1 to 1.35 ps a millivolt. The clamp amplifier's 16-fin pair, 4-fin load and 1-fin
output give an offset sigma near 10 mV. Mirror mismatch, which the plan budgeted, adds only 0.6 ps
sigma. The clamp's offset in lock must stay under about 2 mV, which needs an offset-cancelled
clamp or much larger devices, because the offset falls only as the square root of the fins.

**Larger clamp devices.** The clamp's pair and loads each gave 3.75 mV of offset sigma (load gm
half the pair's). A 256- to 512-fin pair of short devices left saturation at the top of the window
at ss (49 mV of offset at VC = 0.38 V). Long loads in strong inversion cut the load-to-pair gm ratio
only to 0.39 within the headroom at 0.665 V. A 512-fin pair at 1280 nm with degenerated loads rang
at 270 MHz in the lock deck, and Miller capacitors of 2 to 10 fF made the peaking worse. The fix
keeps the fast clamp as it was and adds a slow trim amplifier (a 2048-fin pair at 640 nm with
degenerated loads) that pulls on the clamp's internal nodes through a small null pair, dividing the
fast path's offset by about 40 at tt and ff and about 10 at ss. The worst of the ten seeds is now
3.35, 4.36 and 2.69 ps at tt, ss and ff (`make static-error-mismatch`, schematic, 204 to 213 s a
corner). A PMOS-input trim amplifier gave a loop gain of only about 7 at ss, a 2-fin trim tail lost
its gain to the large pair's leakage at 105 °C (1.8 mV of systematic offset), and halving the fast
clamp's tail to pay for the trim let VX sit 37 mV below VC at ff under DN-only pulses. The trim
load's resistors hang from an always-on PMOS header, because the power bench counts supply current
through transistors only.

**Same seed, different draws.** ngspice draws in instance order, so one seed gives a DC deck and a
lock deck different pumps. The first mismatch script paired currents from one with charge from the
other. It now takes the nominal pump current and reads the clamp offset from the lock deck itself.

## Fourth cut: the logic's flow

**No path for the derate.** The flow bench measures the derate from the worst paths' arcs with and
without the SDC's derate. Its pin walk stopped at the first pin without a "/", which for an
output-port endpoint is the endpoint itself, so it found no path. It now steps past the endpoint
before looking for the start.

**Derate unreadable on short nets.** OpenSTA prints an arc's delay as a difference of
single-precision arrivals. Behind abutted hold buffers every net on the worst hold path was 0.014 to
0.055 ps, too short to read a 5 % derate from. Each arc now carries an error bound, the most exact
arc is used, and the worst register-to-register paths, whose clock-tree nets are longer, are read as
well.

**rst_n flagged as unconstrained.** With only a false path it had no input delay. It now has an
input delay of 0, a maximum delay of one CLK_DIV4 period and no hold check, because it clears only
the synchronizer flops.

**A first layout fault that caught nothing.** A flow given only the slow corner still left 13.1 ps
of hold slack at the fast corner, so no row failed. The layout fault is a hold margin of −100 ps,
which leaves every hold miss in place (−69.3 ps at slow).

**Stale bench pages.** The buffer and PFD pages had not been rerun after the taps' drive changed
from kit inverters to 200 Ω, the solver to gear, and C_LF and the pump changed. Rerun from the plain
decks, the delays are about 2 ps longer and the PFD's offset is +0.10 to +0.15 ps instead of −0.15 to
−0.60 ps.

**A fault that became a crash.** With the pump's trim amplifier in place, the bias fault (R1 at
half its value, so twice the pump current) left the model bench's PFD deck without an operating
point at tt: every node read NaN and ngspice stopped at the first time point. signoff counts that as
a crash, not a catch, so CI on 8e8ecbd failed its faults check. The same deck converges under the
fault with a shunt of 1e10 Ω in place of 1e9 Ω, tried by hand on that run's deck. The deck was not
changed, because the model figures at every corner would then need rerunning, and the fault is
listed as a miss in `signoff/pending`.

## Fifth cut: sign-off

**A slow tail after the loop's fast settling.** At ss the whole loop's error came down to 3.2 ps by
20 ns after the release and then crept, 2.1 ps at 30 ns, 1.5 ps at 50 ns and 1.1 ps at 70 ns, a
mode of about 3 ps and 50 ns that the model lacked. The static error (the mean from lock on) read
2.06 ps against 1.05 ps over the last 10 ns, and tt showed no tail. We suspected the pump's trim
loop first, because it moves VX under one-sided pulses. Under a train like the loop's acquisition
the pump leaves only 0.6 to 0.7 ps of net UP charge over the pump current, of the other sign, and
it is gone within 19 to 31 ns (`make cp-tail`). A diagnostic deck, not kept, then stepped VC by
17 mV at ss and held it for 45 ns with the line, the replica, the pump and the window comparators
each on their own copy of the VC source. The delay settled within 11 ns, and the only slow current
was the comparators', 67 nA at the step and decaying with about 54 ns. Each comparator reads VC
through 400 kΩ onto 100 fF, so the two filters load VC as about 245 fF behind 56 ns at ss
(`make vc-window-load`: 216, 245 and 189 fF with 43, 56 and 32 ns at tt, ss and ff). After
acquisition moves VC, the pump must supply the filters' current, so the loop holds a small error
until they catch up. The loop deck adds a second charge of the same kind, because its comparators
start from their operating point and must first take up the mean of their kick (3.8 to 4.8 fC).
At ss acquisition raises VC and both charges come from VC. At tt and ff it lowers VC, the two
nearly cancel, and no tail shows. In a diagnostic run of the loop deck at ss whose comparators read
an ideal copy of VC (1440 s), the error stayed within 0.05 ps of zero from 30 ns after the release
to the end. With C_w, τ_w and the start charge, the model (tests/cases/params_ss.json, run from the
same preset by a short script that was not kept) gives 2.1 and 1.5 ps at 50 and 70 ns against the record's 1.5 and 1.1 ps, about a third high, which is the
pump's gain near lock (1.34 Icp on transistors at ss, Icp in the model). The loop bench at ss on the
current tree (`signoff sim signoff/dll.toml loop --corner ss`, 1181 s of CPU) gave the same
record, 3.15, 2.06, 1.47 and 1.06 ps at 20, 30, 50 and 70 ns and a static error of 2.06 ps. With
C_w and τ_w added to the ss parameter set, the model's agreement with that record stays at 14.31 %
on settling and 1.43 % on the peak (`benches/model.py --corner ss --compare-record`), because the
tail lies inside the settling row's 10 % band.

The tail can't be removed inside the comparators. Their filter must be slow against the 400 MHz
kick, or the kick lands on VC. A passive network always charges its capacitor from VC, and a larger
resistor only stretches the tail past the logic's 100 ns mask after a band move. A follower ahead of
each comparator has no headroom at the bottom of the window, and its mismatch would add to the
window's pull-in, which has 0.6 mV left at ss. The model therefore carries the filters as a second
state on VC, with C_w and τ_w that the model bench measures from a 40 ns record of the comparator
load deck (see the loop model page). The loop deck still starts its comparators from their
operating point.

**Step collapse at 1.0 GHz at ss.** The loop deck, run from its own preset at 1.0 GHz at ss, stopped
15.90 ns into the record with "timestep too small" (1.6e-23 s) at clk_in, although the charge
tolerance of 0.01 fC had held at the 1.6 GHz points. The last accepted steps were 2 to 3 ps, set by
the truncation error, while the Q16 flop's master latch switched (F16MB rising at 58 mV/ps). With the
default tolerance and a plain step limit the deck stopped sooner, at 0.65 ns with 5 ps (tt), 1.53 ns
with 3 ps (tt), 1.22 ns with 2.5 ps (ff) and 13.7 ns with 2.5 ps (tt), and every time at a sampler
flop's master latch as the master opened and its node shared charge with the data input. The cause
is the keepers' series stacks. Their 24 inner nodes (F4KA to F17KD) are the only nodes in the design
with no wire load, so they carry the devices' own capacitance alone, about 0.02 fC of swing, and the
charge sharing kicks them past the rails within a couple of picoseconds. A step that crosses that
makes Newton fail, and since ngspice retries a failed step from the failed iterate and the BSIM-CMG
devices have no voltage limiting, every shorter retry fails too. The sampler bench's deck shows it in
2 s: trap with a 3 or 5 ps limit collapses at tt, and with 0.1 or 0.15 fF on those 24 nodes (a copy of
the netlist, as the divider's flops of the same kind carry) it runs at 3, 5 and 6 ps. The loop deck now
first kept the charge tolerance and added a 2.5 ps step limit (the 10-90 % time of the fastest edge,
at ff). That ran from its preset at 1.0 and 1.6 GHz at every corner, but at 1143 to 1403 s of
transient at 1.6 GHz. The fix at the cause is in the cell: the specification puts 0.15 fF of wire
on every local net, and the sampler now carries it on the 24 stack nodes. The loop deck then runs
at ngspice's default charge tolerance with the 2.5 ps limit, at all six points (tt, ss and ff, 1.0
and 1.6 GHz, `make loop-at`), in 562 to 688 s of transient. A 3 ps limit still stopped at ff, after
2.37 ns at 1.6 GHz and 11.8 ns at 1.0 GHz. The runs are in the loop bench's page.

**Both circuit faults crashed the model bench.** Under the bias fault (R1 at half its value) the
PFD deck found no operating point at tt, as described under the fourth cut. The deck carried 1 GΩ
shunts and a gmin of 1e-10 so that the PFD's flops, whose state sits on dynamic nodes with no DC
solution of their own, would converge, and with twice the pump current that was no longer enough.
The PFD deck and the pump's locked-cycle deck now have neither, and start those nodes as the
disabled PFD holds them (EN low, UP and DN low, by `.ic`), a state the circuit really has before EN.
The other fault (the UP switch on the wrong phases) left the bias start-up run without a settling
time, because the bias then settles with VBP at 0.294 V against 0.327 V at its operating point, and
the bench stopped with an error. Now a block whose circuit fails (no operating point after
ngspice's own gmin and source stepping, a bias that settles elsewhere, a pump whose cycle charge
never settles) is printed as a comment and leaves its figures out, and the rows that need it print
no figure, which fails them. The bench still exits non-zero when ngspice or the script fails. Under
the bias fault the bench reads bandwidth_max_mhz 90.96 MHz at tt (limit 60), and under the UP switch
fault bandwidth_min_mhz 5.04 MHz at tt (limit 15), with no lock in 20 µs. At ss and ff they read
72.06 and 106.0 MHz, and 3.08 and 5.61 MHz (`signoff sim signoff/dll.toml model --corner C` on a
patched copy, schematic, model rows).

**Ideal load capacitors and doubled wires.** The delay cell's eight MOS load capacitors are a
quarter of its devices, so we tried them as ideal capacitors times `cscale` (0.68 fF fixed, 0.66, 1.32
and 2.64 fF in the bands). At 1x every line row is still met, but range_fast at ss and 105 C with
doubled wires went from 601 to 709 ps against 625 (`signoff sim signoff/dll.toml line --corner ss -D
wire_scale=2`). The cause is the capacitor spread. A MOS load does not scale with `cscale` and is worth
more at ff, which narrowed the corner spread of one band, while an ideal capacitor is 15 % heavier at ss and 15
% lighter at ff. Not fixed. The fixed load can't simply shrink, because band 7 at ff and 0 C has
only 2 % above 1000 ps at 1x and the ladder's first step is already about a fifth of the stage's own
load. A larger cell doesn't help either. We ran single line points (the line bench's deck and its
point function, on a copy of the cell netlist, not kept) with every delay-cell device at twice its
fins and every load at twice its value. That cut band 0 at ss, 105 C and 2x to 568 ps, but band 7 at
ff and 0 C fell to 971 ps and the first step at ss grew to 1.27. With the fixed load raised to 2.76
fF to bring the step back to 1.20, the two read 745 and 1075 ps. Their ratio is 1.44 in both cells,
against the 1.6 that the two range rows need together, so with the step held at a fifth no size
change of this kind meets range_fast with doubled wires. The swap saved only about 3 % of the line
bench's time, so the cell keeps its MOS loads.

**The ripple bench stopped under the UP-switch fault.** With the UP switch gated on the wrong
phases, the idle pump ties VC to its clamped node, and in the ripple bench VC ran 113 mV off the
trim. The bench then stopped on the pairing of tap 0 and tap 16 edges for `d_minus_t_ps`, a
diagnostic, and printed no figure, which is a crash and not a catch. The pairing now leaves that
figure out with its reason, and the row's `jitter_pp_ps` (94.6 ps at ss against 10) fails. The
fault was aimed at the model bench's bandwidth_low before (5.04, 3.08 and 5.61 MHz at tt, ss and
ff), which costs three model benches, and now at the ripple row, one run of about five minutes.

**The pump-noise deck stopped the model bench under the pump faults.** The deck for the pump's
noise at the lock point (the second random-jitter figure, at ss) stopped with an error when the
pump's two currents differed by more than 2 µA there, so under the mirror fault (3.1 µA) and the
UP-switch fault (22 µA) the model bench exited 1 at ss in CI and neither fault was caught. The
deck now prints the mismatch and the clamp's offset, and the bench treats a pump off balance (or
VCP within 0.1 V of a rail in the bias deck) as a design failure: the second figure is left out
with its reason, and the rows stand.

## Sixth cut: run time and the release

**The sign-off over its CPU budget.** CI on a clean clone of 59ab10b took 197.9 CPU-minutes
against 150 (rows 146.3, faults 51.6). The earlier attempts are in the fifth cut and the README:
KLU in every deck without `.noise`, an ideal-capacitor delay cell (not kept), the sampler's wires
with the loop deck at the default charge tolerance, and the UP-switch fault moved to the ripple
row. Six more changes followed, each checked against the figures of the deck it replaced.

- The loop bench measures only what its comparison needs. The model's step from a preset reads one
  band's delay, the pump, q_cycle, C_LF, C_vc and the delay's share and lag, so `--loop` now runs
  the loop's own band probes first, tabulates the line from band 0 up to the loop's band (a single
  band, guessed from the probes, read up to 0.086 % off the eight-band table at ff, which moves the
  peak agreement by about 0.2 points), and leaves out the sampler and PFD decks. At ff the blocks
  took 214 CPU-s against 308 by hand side by side, and `signoff sim ... loop --corner ff` gave the
  same band, VC, lock, static error and agreement as CI to the printed digits.
- The VC step deck (`model_vc.sp`) takes one step centred on the lock VC instead of a step up and
  back. Stepped after eight periods, it read the delay's fast share 4.9 % low and its lag 5.4 % long
  at tt, because the line was still settling from its start. Stepped after twelve periods it takes
  0.72 of the two-step deck's time points, and the share and lag lie within 1.8 % and 3.0 % of the
  two-step figures. C_vc at ff reads 5.1 % lower, which is not the circuit: the charge window's
  start against the line's edges moves C_vc by that much on either deck (the loop model page).
- The power bench's loop deck runs at the default charge tolerance with a 2 ps limit (2.5 ps read
  the PFD and sampler 0.66 % high), and the logic deck keeps its 0.01 fC with an 80 ps limit. The
  bench took 194 CPU-s against 378 in CI, every block within 0.3 %.
- The ripple bench records one beat for each phase offset instead of two. The second beat repeated
  the first within 0.025 ps an edge, so jitter_pp_ps stays 1.514 ps at ss, with 0.74 of the time
  points. A coarser step limit moved the figure by 0.23 ps and was not kept.
- The bias-resistor fault runs only at a release. It doubles the pump current as the mirror-fins
  fault does, and the same row catches it, at three model runs (21 CPU-minutes in CI).
- The flow gained two settings against the KLayout deck's markers (the flow page), which cost the
  flow bench about 1.4 times its CPU. That goes the other way, and was kept for the cleaner layout.

**The static error at ss with doubled wires.** The loop bench at ss with `wire_scale = 2` exited 1
after its transient, because the fit of the settled record found a tail of 1.37 ps with a time
constant at the longest the record can resolve (48.8 ns), which it can't tell from a drift
(`signoff sim signoff/dll.toml loop model ripple power -D wire_scale=2`). This is the window
comparators' filters again, slower against a heavier VC. The bench now leaves the static error
unmeasured with that reason and prints the lock and agreement figures, so the row fails as not
measured instead of taking the whole bench with it. Not fixed: the tail needs a record long
enough to resolve it or the model's prediction of it, and neither was tried.

**The release run under load.** `signoff run signoff/dll.toml --release` on a clean clone of
e923bfb (2026-12-24) ran while other jobs kept the machine at a load of 9 to 15 on 8 cores. Every
row it measured gave CI's figure, and the five faults were caught except the flow-hold fault, but
the spacing bench at ff and the flow bench ran past their time-outs (the benches' own 20 and 10
minutes), so spacing, the four flow rows and, through flow_hold, the flow fault
failed as not measured. The spacing bench at ff takes about 550 CPU-s and the flow bench 420, so
the time-outs leave about 2× for contention. Not changed: a release runs on a quiet machine, and
the time-outs stay where CI's own run needs them. The release on a quiet machine, on a clean clone
of a456eff with line V, passed (spec 36/36, faults 6/6, 36.9 and 6.2 minutes wall).
## Seventh cut: room for line V

**The sign-off needs about 45 CPU-minutes for line V's benches.** CI on a clean clone of e923bfb
took 148.3 CPU-minutes against 150. Each attempt below changed one thing and was timed against the
deck or bench it replaced, on one thread, on a machine shared with other jobs. Where two runs were
paired, the ratio is the median of three pairs of whole ngspice processes, A and B in turn.

- The line table's points (`model_line.sp`) ran each transient to the period's end plus 50 ps,
  though the measure needs only t3's first rise. Each point now stops there (`autostop` on a
  `.meas` of that edge), and the session quits after the last point, because batch mode would run
  the last point again and its measure would fail. The deck at tt, 25 °C and eight bands took
  0.81 of the old deck's CPU (52.0 against 71.7 s, pairs from 0.62 to 0.81), and the 48 delays
  were equal to the last printed digit. Kept.
- The sampler deck (`model_sampler.sp`) ran its 48-cycle sweep to the end. It now stops once the
  three thresholds are found, 20.8 ns into the 30.5 ns record at tt. The deck took 0.71 of
  the old deck's CPU (28.1 against 39.2 s, pairs from 0.66 to 0.82), with the same three
  thresholds. Kept.
- With both, one pair of `signoff sim signoff/dll.toml model --corner tt` runs in turn took 377.7
  against 412.7 CPU-s (0.915) with every figure equal. Within that pair the line table took 142
  against 183 s and the sampler deck 27 against 45 s (wall), while the unchanged rest of the bench
  differed by up to 24 s, which is the machine. The loop bench at ss gave every figure as before,
  with its blocks in 123.5 against 131.9 s.
- The pump faults reran the whole model bench at every corner (1208 CPU-s in CI), because a fault
  reruns its row at the row's corners. They are now aimed at a project row, `bandwidth_high_tt`,
  which holds bandwidth_high's limit at tt on a short bench (`benches/model.py --bandwidth`). It
  measures only what the bandwidth rows read (the phase-buffer load, the eight bands' line table
  at the corner's temperature, the pump and the VC step) and computes them with the same model.
  It read 46.15 MHz at tt in 149.2 CPU-s against 46.05 MHz on the model bench, whose line table
  also holds 0 and 105 °C and guesses band 0's periods from them. Under the mirror-fins fault (a
  patched copy, `signoff sim signoff/dll.toml bandwidth`) it read 84.26 MHz (limit 60), with the
  pump at 47.2 µA against 26.8, in 155.3 CPU-s, and under the bias-resistor fault (release runs
  only) 90.85 MHz with 53.1 µA, in 145.1 CPU-s. bandwidth_high keeps its limit at every corner on
  the model bench.
- A 5 ps step limit in the comparator load deck (`vc_window_load.sp`, 2 ps) took 8.5 against
  27.6 s at tt and moved C_w and τ_w by 0.14 % and 0.12 %, but at ff it stopped after 45 ps with
  "timestep too small" at the clock input (10 ps stopped at tt). Not kept.
- A 10 ps step limit in the spacing deck (5 ps) saved 23 % of a seed's first 6.5 periods, but moved
  D on the first trim cycle by 12.3 ps (607.7 against 620.0 ps, seed 1 at tt). Not kept. The same
  runs show that the trim reads the spacings on a line that still moves. After seed 2's first step
  at tt (D from 650.3 ps) the delay read 625.30 ps five periods later, where the bench took it, and
  went on to 621.2 ps by twelve periods, about 1 ps a period at the measured cycle. The static
  gain of 7 /V overshoots while VCP's lag undershoots, and the two happen to meet near T after
  five periods, so a shorter wait after a step would need another step.
- The loop bench's record. Shortening the record of the loop bench's run at ss on e923bfb (72.25 ns
  after the release, every figure as in CI's run) and measuring it again gave the same lock, settling and peak down to 63 ns, but the
  static error read 0.075, 0.047 and 0.102 ps at 70, 68 and 66 ns against 0.051 ps, and at 64 and
  62 ns the fit could not tell the comparators' 55 ns tail from a drift, so the row would fail as
  not measured. Not changed. At tt and ff the record is held at 68 ns by its floor, and was not
  tried shorter.
- A 3 ps step limit in the loop deck at ss (the bench's preset, band 0, 72.25 ns after the release) ran
  to the end with 26,155 time points against 31,143 and 605 s of transient CPU (the 2.5 ps deck took
  662 and 753 s in two runs on this machine). Its e_k were within 0.35 ps of the 2.5 ps record during
  acquisition and within 0.10 ps from 20 ns on, about what the 1.25 ps check gave at tt. But lock_ns
  moved by one pair, 12.63 against 12.00 ns, because the pair at 12.0 ns reads 10.00 ps on the
  2.5 ps deck and 10.15 ps on the 3 ps one, and the static error read 0.112 against 0.051 ps. A
  3 ps limit had stopped the deck at ff, and a limit by corner would rest on this one run, so it
  was not kept.

What was kept should free about 18 CPU-minutes of the 45 that line V needs. That is an estimate
from the runs above, not a whole sign-off: the mirror-fins fault from 1208 to about 155 CPU-s, the
new row's bench about 150 s at tt, the model bench about 60 s at tt and somewhat less at ss and ff,
whose line tables hold two temperatures instead of three, and a few seconds in each loop bench. The loop and spacing benches,
which take 72 of the 148 CPU-minutes, are unchanged apart from the loop's line table.

**An unconfirmed lock read as a lock.** The loop bench took a lock that its record could not
confirm (less than 50 ns of record after the last excursion, or a last pair still outside 10 ps)
as the whole record, 68 to 72 ns, which the lock row's 100 ns passes. No run hit it, but a loop
that never locked would have been signed off on that row. The bench now leaves lock_ns unmeasured
with the reason, and the static error with it, so both rows fail, and `make loop-at` stops with
the reason instead of printing a lock.

## Vernier mode

**Integral error read through the step limit.** The vernier bench first ran its lines at the line
bench's 5 ps limit, and at tt it gave 0.681 ps at 1.0 GHz and 0.587 ps at 1.6 GHz, with the error
jumping by up to 0.3 ps from one tap to the next. The same points at 2 ps and 1 ps agreed within
0.03 ps on every tap and gave 0.28 and 0.55 ps. At 5 ps the step control places single tap edges up
to 0.4 ps off, which the line bench's delays average away but a difference of two taps does not.
The bench now trims and measures at 2 ps and picks bands at 5 ps.

**Preset bench asserting without line V.** The first preset deck set the main VC from VLO + 2 mV
through a switch and then held it on C_LF and the core's capacitance. It counted 35 assertions in
60 decisions at tt, and the same run with line V already at VMIDV counted the same. The main
comparators' own kickback moved VLO's mean up 3.8 mV over 150 ns (their input filters settle in
about 50 ns), and it drew the held VC down 2.8 mV, so a VC 2 mV inside VLO crossed it with no
preset at all. The set point had also caught VLO in the middle of a kick. The deck now lets the
comparators settle for 100 ns with line V's VC held at its rail, sets the main VC from VLO and VHI
averaged over 10 ns, and holds it with a source from then on, as the locked loop's pump holds it.
With that the main comparators never assert at tt, and the same deck with line V's pump presetting
from VMID (the slip that VMIDV prevents) asserts in 36 of 39 decisions, with VHI dragged 247 mV low.

**Preset bench stopping on EN.** With EN behind 1 kΩ and 3 fF, as in the line bench, the preset
deck stopped on a collapsed step (2.5e-23 s, trouble at node EN) near the first clock edge: at ff
with a 50 ps limit, and at ss with 20 ps, where the other corner then ran. EN is static in this
bench, so it is now tied to its source and the deck runs at 50 ps at every corner. The cause of the
collapse was not found.

## Seventh cut: line V's loop model and power

**Line V's bandwidth at the fast crossing.** Line V's C_LF_V was first set to 0.70 pF by matching
the total capacitance on its VC to the main loop's. Measured with its own VC load
(`model_vc_v.sp`), that value centred the corners (17.2 MHz at ss, 52.1 MHz at ff), but at ss with
passives at 0.85 line V's greatest bandwidth read 59.97 MHz against 60, in band 0 at 1.30 GHz
(`benches/model.py --corner ss_rc_low --vernier-only`). Its fast passives give the most pump
current on the least capacitor, as for the main loop. C_LF_V went to 0.74 pF, which puts the corners
at 16.45 MHz (ss) to 50.14 MHz (ff) and the crossing at 57.6 MHz (the loop model's page, Line V).

**The power bench's line V logic never locked.** The gate-level bench enabled line V with a
register write on the first clock edge after reset, which the reset synchronizer still held, so
the write was lost and PRESET_V stayed high for 2,000 cycles. The write now waits four cycles.

## Eighth cut: margin

### Line V's clock gate

**Line V switched while off.** Line V's channel hung on the main CK net, so with vernier_en clear
its dummy cell, 15 cells, phase and detector buffers, sampler, PFD and divider kept switching with
VC_V held at VMIDV. The power row came from the main core's own deck, which holds no line V, so it
never counted them. Line V's clock now passes a clock gate (`clock_gate`) enabled by EN_V, the
controller's new `en_v` output, and the power row comes from the IP deck with line V off. At tt the
row reads 542.29 µW, of which line V's channel draws 59.9 µW, all but 0.3 µW of it static.

**Line V's divider out of step after a restart.** Its clock stopped and its reset held while line V
is off, line V's divider restarts in whichever of its four phases the enable lands on (two core
periods off the main divider in the gate bench's run at tt). Its DET_V then changes up to three core
periods after CLK_DIV4, while the flow's constraints gave det_v at most 300 ps. Every phase retimes
the same sampler outputs and the controller registers DET_V at its input, so we left the phase free
and raised det_v's maximum input delay to 2175 ps. The routed controller still meets setup with
146.5 ps at slow and 249.7 ps at fast, the latter now on det_v[0] (`signoff sim signoff/dll.toml
flow` on a432b68).

**Vernier bench on an undecided gate.** The vernier bench starts both open lines from the operating
point and reads the second edge through each. Nothing set the gate's enable flop, so gmin
stepping left it in whatever state the netlist led to. On the design the bench passed (0.513 and
0.433 ps at tt, on trims up to 0.7 mV off those before the gate), but with the load cell fault
applied the flop settled shut, line V lost its first pulse, and the bench stopped with the two
wavefronts 1012 ps apart, a crash where the fault must give a failing figure. We did not look at
the flop's state in the passing run. The deck now starts the flop open by `.ic`. At tt the trims then land
on the VCs of the run before the gate, the rows read 0.633 and 0.357 ps, and the fault reads 4.845
and 5.205 ps against 1.30 and 2.08, caught.

### Static error under mismatch

**Devices left out of the mismatch run.** The static error under mismatch was first taken on the
pump's locked-cycle deck, with ideal sources for taps 0 and 16 and draws on the PFD, pump and bias
only, and each seed's charge was divided by the pump current. The datasheet then added the whole
loop's own error by hand. The bench now has a deck of its own, whose taps are driven by delay cells
and which draws on every device from the taps to VC, and it reads the loop's error from the loop
bench's values file. The detector buffers came out as the largest class at ss (1.18 of 1.63 ps
sigma), nearly all of it from their 2-fin first inverters (1.16 ps alone). The charge per
picosecond of lag is 1.08 to 1.22 times the pump current, so the division by the current had read
the error up to a fifth high. Added to the loop's own error as a worst case, the worst seed gives
3.95, 3.86 and 3.67 ps at tt, ss and ff, inside the 5 ps row and over the 3 ps aim. First inverters
of 6 / 6 fins give 2.98, 2.88 and 3.25 ps on a copy of the netlists, at about 0.47 fF more on every
tap at tt. That change is proposed and not made, and the pump's page has its figures.

**A deck title read as an error.** The new deck's title first read "static error: taps 0 and 16
...", and the run check, which looks for ngspice's error lines in the log, took the echoed title for
one and voided the run. The title was reworded.

**An operating point lost on one seed.** With 6-fin first inverters in the detector buffers, seed
10 at tt stopped at the operating point with "timestep too small" at clk_in, the node where the
whole loop's deck once collapsed. The bench failed on it as it must, and the other nine seeds are
given. The cause was not looked for, and none of the 30 seeds with the present cell hit it.

### Loop bandwidth spread

**The bandwidth rows held by 4 % at the bottom and 0.15 % at the top.** On bd0d02f the sampled
loop spanned 15.68 MHz (ss, doubled wires) to 59.91 MHz (ss with passives at 0.85), 3.8:1, where
16.5 to 54 MHz (10 % inside each limit) leaves 3.27:1. Two causes multiply. The line's delay gain
falls from about 8.4 /V at the slow end of the window to 5.0 /V at the fast end, and the bandwidth
follows the gain at a flat pump current, so every corner spread about 1.85:1 with its least point
at the fast end. And the pump current VLO/R1 over C_LF follows 1/(rscale·cscale), 1.77:1 between
ss and ss_rc_low, which are the two ends.

We weighed the levers in the model first, with the stored parameter sets of tt, ss and ff and each
lever's pump current put in their place, the crossings approximated by rescaling C_LF and the
current. The spread of the least and greatest bandwidth over tt, ss, ff and three crossings was
3.89:1 as built, and with each lever:

| Lever | Spread | Why |
|---|---|---|
| switched-capacitor reference, Icp = f·C·V | 3.26 | the passives cancel, but the bandwidth then follows f times the gain, and the gain is high at 1.5 to 1.6 GHz in band 0 |
| pump current from the VC replica (self-biased) | 16.5 | the floor devices carry most of the cells' current at the slow end, so the replica's current rises sixfold over the window, and at ss it is 0.6 of tt's |
| pump legs by band | no gain | inside one band the bandwidth spreads as much as over all of them (band 4 at tt, 25.1 to 44.3 MHz), because the gain follows VC, not the band |
| a current free of rscale (no circuit found) | 2.77 | the passives' share falls to cscale alone |
| pump current rising with VC, VMID-referenced pair (built) | 2.39 | the gain's fall across the window is cancelled, the V/R reference is kept |
| pump current exactly 1/gain | 2.31 | the bound for any shaping |

The shaping leg went into the pump, C_LF to 1.05 pF and C_LF_V to 1.10 pF (the charge pump page,
Gain shaping, and the loop model's page). Over the corners, both wire loads and the crossings the
main line then spans 19.37 to 49.26 MHz and line V 18.45 to 47.45 MHz (model rows on schematic
blocks).

**The pump bench's locked cycle had no operating point at VLO.** `benches/cp.py tt` stopped at its
VLO run, where gmin stepping, source stepping and the transient operating point all failed. The
same deck with the pump as it was before the shaping leg failed in the same way. `cp_lock.sp` now
gives the operating point 500 iterations (`itl1`) instead of 100, which finds it directly, and a
1 TΩ shunt on every node did as well.

**One-sided pulses read 125 % of their charge.** Under the bench's train of UP pulses alone, VC
walks about 45 mV above VMID in 4 ns, because the 10 kΩ hold can't carry the pulses' mean
current. With the current now rising with VC, the charge was rated against the current at VMID
and read 125.5 % at tt. The bench now rates it against the current at the mean VC during the
counted pulses, and prints that VC.

**VC's preset slowed with the larger loop capacitor.** The pump's preset joins C_LF and the core's
own load on VC to VMID, whose divider showed 35 kΩ × `rscale`. With C_LF at 1.05 pF that time
constant grew from about 44 to 61 ns at ss (the main line, by hand from the divider and the
measured loads), and line V's preset bench read 60.2 and 74.7 ns at tt (from 0 V and from VDD)
against 45.2 and 55.8 ns before. The logic's first search decision at 1.6 GHz samples from 120 to
160 ns after PRESET rises, when a VC that started at 0 V would still sit 24 to 46 mV under VMID
at ss, about a third more delay than at VMID. No bench covers this on transistors, because the
model presets VC at once and the loop benches start from `.ic`. Both dividers now have half their
resistance (17.5 kΩ seen from VMID and VMIDV), for 10 µA more from the supply, which puts the
time constant under its value at 0.68 pF.

**Line V's preset bench stopped at ff with the halved dividers.** With a 50 ps step limit the
`side0_start1` case collapsed 0.41 ns into the record (a step of 6e-23 s, trouble at the bias's
ENB), where the same deck on the old dividers had run. 40 ps and 20 ps both run, so the deck now
takes 40 ps at every corner. As before, the collapse's cause was not found.

**The settling agreement lost margin.** With the shaped pump and C_LF at 1.05 pF the whole loop
settles two to three pairs before the model at tt and four at ss, so `settling_error_pct` went
from 6.6 to 11.1 % at tt (16.6 % before the dividers were halved) and from 14.3 to 18.2 % at ss
against 20, and from 6.3 to 0.03 % at ff. The row holds, but
ss is now 1.8 points from its limit. The transistors' ratio e_(k+1)/e_k runs 0.02 to 0.1 below the
model's after the first ten cycles (the loop bench's page). We have not found the cause. The
model takes the pump's DC current, while the pump bench gives 1.34 to 1.35 Icp of charge per ps
of lag near lock and up to 110 % of the charge under pulses on one side, so a model that carried
the pump's charge per pulse from the locked-cycle deck is the next thing to try.

### Line and phase buffers, first attempt (not kept)

This attempt at range_fast's margin with doubled wires and at the spacing stretch row ran on a
branch of its own and was not merged. Its sizes are given here so that it can be taken up again.

The trial figures in these notes are schematic, from the line bench's point function and the
bandwidth bench's code (`benches/model.py --bandwidth`) run by hand on edited copies of the cell
netlists on 2026-12-24. The script that made the copies was not kept.

**Wider phase-buffer input slowed the fast end.** The phase buffer's first inverter went from 4/4
to 12/12 fins to cut its offset, and with nothing else changed band 0 at ss, 105 C and doubled
wires went from 601 to 704 ps against the limit of 625. Each input fin on a tap costs about 6 ps
there. Removing the cell's fixed load on the tap (12 fins) gave back 45 ps, and the rest came from
a stronger PMOS side (below).

**Narrower switching devices flattened the delay gain.** Taking the switching devices from 12 to
8 fins to pay for the buffers' load dropped the delay gain over the window at ss from 6.74 to
5.75 /V, because their resistance in series with the starving devices does not follow VC. This
had been seen once before with 8-fin switching devices. They stay at 12 fins on the NMOS side.

**VCP lagged with the stronger PMOS side.** With the cells' PMOS starving devices at 60 fins and
the replica still at 36, VCP carries two thirds more gate capacitance behind the same diode, and
the bandwidth bench's lag at ss went from 1.57 to 2.74 ns. A replica scaled with the cells (60 fins
on each side) brought it back to 1.61 ns, but it draws 5/3 of a cell's NMOS current all the time.
With it the power bench at tt gave 918.26 µW for the IP with line V on, over the 900 µW we allow
it. The replica's width sets no current in the cells, since VCP takes the same voltage for any
replica with equal NMOS and PMOS fins, so the replica went back to 36/36 and the lag stays near
2.7 ns, which the loop model carries. Setting the current ratio in the replica alone (36-fin cell
PMOS, 60-fin replica NMOS) was slower, 594 ps against 548 ps for band 0 at ss with doubled wires,
because the PMOS then needs more gate drive for the same current and runs out of headroom at the
fast end.

**The stronger PMOS side bent the delay curve.** At ss and 105 C, band 0's local gain went from
5.02 to 4.61 /V at the fast end of the window and from 8.00 to 8.93 /V at the slow end, and the
bandwidth bench's least and greatest bandwidth at ss moved from 17.63 and 33.86 MHz to 16.08 and
37.13 MHz. The PMOS switching devices' resistance now weighed more against the stronger starving
device, and the PMOS floor less. The PMOS floor went from 8 to 13 fins and the PMOS switching
devices from 12 to 18, which put the local gain back at 5.02 and 7.87 /V.

**Line V's band 7 fell short at ff.** The wider PMOS floor speeds up the slow end of every band,
and with band loads of 15, 30 and 60 fins line V's band 7 read 1081 ps at ff and 0 C (the line
bench, on the trial cell with the 60/60 replica), inside the 1000 ps limit but short of the 1100 ps we aim for. The band loads
went to 16, 32 and 64 fins.

**The IP's power rose with the faster line.** With the 60/60 replica the power bench at tt gave 546.51 µW
for the main core's deck and 918.26 µW with it on, against 481.36 and 809.61 µW before. Band 0 now reaches
only about 600 ps at the slow end of the window at tt, so both loops lock in band 1 and carry its
load, and the cells went from 107.25 to 141.63 µW. The wider phase-buffer input added 16 µW in
each line (its crowbar current on the slow tap edge) and the 60/60 replica 15 µW. The replica
went back to 36/36 (see above).

**Static error left unmeasured at ss.** With the 16/32/64 band loads the loop bench at ss (`signoff sim
signoff/dll.toml loop --corner ss`, 614 s of CPU) locked in 12 ns with the agreement rows met
(15.03 % settling, 8.25 % peak), but the fit of its settled record found a tail of 2.33 ps with a
time constant of 95 ns or more, which it can't tell from a drift, so the static error was not
measured. The same happened before only with doubled wires. The cause has not been looked into,
and nothing is fixed yet.

**Not kept.** On that last cell the line bench gave range_fast 543.04 ps and vernier_range_fast
509.15 ps at ss with doubled wires (601.26 and 563.69 before), and the spacing bench's worst seed
2.454 / 2.073 / 1.885 ps at tt / ss / ff (2.594 / 2.298 / 2.588 with doubled wires), so the range
and spacing targets were met. Merged for a trial with line V's clock gate and the shaped pump, the
IP drew 624.76 µW with line V off and 928.64 µW with it on at tt, over the 600 and 900 µW we allow
(`signoff sim signoff/dll.toml power --corner tt`, 2026-12-24), and the loop bench at ss again left
the static error unmeasured, on a tail of 1.85 ps with a time constant of 94 ns or more. The line
stays as it was. A second attempt must find the ten to thirty microwatts elsewhere (line V's
replica and pump draw 54 µW while line V is off) and must find the tail's cause first.

### Line and phase buffers, second attempt (not kept)

The second attempt took the first attempt's cell and phase buffer unchanged and added sleep
switches on line V's pump bias (`cells/pump_sleep.sch`), so that line V's pump, clamp, trim and
shaping tails draw nothing while line V is off. The power bench at tt then gave 584.45 µW with line
V off and 928.64 µW with it on (`signoff sim signoff/dll.toml power --corner tt`, schematic,
2026-12-24), so the switches pay for the faster line with line V off. Line V's replica still draws
24.19 µW while off.

**Static error at ss still unmeasured.** The loop bench at ss (`signoff sim signoff/dll.toml loop
--corner ss`, 582 CPU-s) locked in 13.25 ns with 18.21 % settling and 10.1 % peak agreement, and
again left the static error unmeasured on a tail of 1.85 ps with a time constant of 94 ns or more.
Reading tap 16's lag from the two records in 2.5 ns means shows where the fit fails. On the present
cell (CI's run on 5f9bcc3) the lag falls smoothly from 1.74 ps at 30 ns to 0.72 ps at 74 ns, which
is the window comparators' filter tail (the window comparator page). On the trial cell it falls
faster to 1.36 ps at 30 ns, stays there until 40 ns and then decays as on the present cell, down to
0.81 ps at 74 ns. A fast undershoot on top of the filter tail is no single exponential, so the fit
takes its longest time constant. The trial cell's VCP lag (2.71 ns at ss against 1.57 ns, from the
wider PMOS starving devices behind the 36/36 replica) adds phase lag inside the loop's bandwidth,
which is the likely source of the undershoot. This was not confirmed by a run with the 60/60
replica, which the first attempt measured at a 1.61 ns lag for 15 µW more in each line.

**Not kept.** The sleep switches were kept and the cell was not. A third attempt should take the
60/60 replica with a footer on line V's replica, which the line V subcircuit has no pin for yet.
