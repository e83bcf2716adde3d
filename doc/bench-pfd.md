# Phase-frequency detector

The PFD is a tri-state detector built from two dynamic flops, one clocked by REF (Q0) and one by FB (Q16), with a shared reset. Each flop has two stages. Stage 1 precharges node A high while its clock is low, provided the flop's data is high and RST is low, and it can only fall while the clock is high. Stage 2 pulls node B low on the clock's rising edge when A is high, and A falling pulls B back up. B is the complement of the output, so UP rises about 16 ps after REF at tt (21 ps at ss), and it stays high until the reset clears A. A flop whose clock is still high when RST ends cannot fire again until its clock has been low, so the detector's range is one period less the reset time.

The reset is the AND of the two outputs, made as a NAND and an inverter. The NAND takes its inputs from a small inverter on each B node rather than from UP and DN, because the outputs are slowed by the pump's 40 fins of switch gates and the reset would otherwise wait for their slow rise (5 ps more at ss even with kit-inverter loads). The pulses still reach the full supply at every corner (table below), so no dead zone appears.

UPB is B through two inverters and UP is B through a pass gate (always on) and one inverter, so each complementary pair switches within about 2 to 3 ps. The pump's switches are driven directly.

EN is retimed by two TSPC flops in series on the falling edge of CKB (the core clock from the input buffer), and the second flop's output gates the data of both detector flops. With EN low (or BLKUP high) the UP flop's data is low, which holds A low and keeps UP from starting. BLKDN does the same for DN. Because CKB falls about half a period after a tap 0 edge, the first edges paired after a release are a tap 0 edge and the tap 16 edge of the previous tap 0 edge. The retiming flops are dynamic, so they hold their state only while CKB runs.

Every internal net carries its 0.15 fF × cscale × wire_scale wire capacitor (39 nets).

| Port | Direction | Function |
|---|---|---|
| REF | in | Q0, clocks the UP flop |
| FB | in | Q16, clocks the DN flop |
| CKB | in | core clock, EN is retimed on its falling edge |
| EN | in | 1 lets pulses start |
| BLKUP, BLKDN | in | 1 keeps an UP (DN) pulse from starting |
| UP, UPB, DN, DNB | out | pump switch gates |

## Sizes

All devices are LVT with l = 20n.

| Devices | Fins | Reason |
|---|---|---|
| stage 1 precharge stack (data, RST, clock) | 2 each | precharge has half a period, and a small clock load on REF and FB |
| stage 1 reset pull-down (RST) | 4 | reset path |
| stage 2 pull-up (A) | 6 pmos | reset path, sets most of the ss pulse width |
| stage 2 evaluation stack (clock, A) | 4 each | clock to output |
| reset tap inverters on B | 2/2 | keep the reset off the loaded outputs |
| reset NAND | 2 pmos, 3 nmos stacked | fast fall |
| RST inverter | 6 pmos, 3 nmos | its rise drives both flops |
| complement inverter, pass gate | 2/2 | pass gate matched to the inverter |
| output inverters | 4/4 | pump switch gates (40 fins each) |
| EN flops, data gates | 1 to 2 | static or slow signals |

## Testbench

REF and FB come from sources with 20 ps edges, each through an `INVx2_ASAP7_75t_L` and a real `detector_buffer`. CKB comes through an `INVx2_ASAP7_75t_L`, and EN, BLKUP and BLKDN through `INVx1_ASAP7_75t_L`. The outputs drive the real `cp` fed by the real `bias`, with VC on C_LF × cscale (0.975 pF) and held at VMID by the pump's preset, which changes no switch load and keeps VC in place over long runs. Every port net carries 0.15 fF. The clock period is 625 ps (1.6 GHz), and times are read at VDD/2 on the PFD's pins.

Each bench is a plain deck, `benches/pfd_reset.sp` and `benches/pfd_release.sp`. `benches/pfd.py` writes the corner include and the stimulus times (`params.inc`) into the run's own folder under `build/runs/pfd/CORNER/`, runs the deck and measures the waveforms that it writes. In the reset deck FB is a PWL source whose rising edges are the parameters `fb0` to `fb37`, each a REF edge moved by that period's lag. In the release deck REF, FB and CKB are pulse sources, and the EN releases are placed by a `.func` of their index.

The reset bench (`pfd-bench`) runs 38 periods in one transient. It takes the least pulse width and the reset time from a period with coincident edges, and fits the UP minus DN width against the FB lag over eight periods (lags from −12 to +12 ps). The offset is the lag t(FB) − t(REF) at which the widths are equal. It then holds BLKUP high for five periods with FB 20 ps late, BLKDN high for five periods with FB 20 ps early, and finally drops EN, and it counts the pulses that start in each of these windows.

The release bench (`en-release-bench`) runs D = 7T/8 and D = 9T/8, with FB edge k at REF edge k plus D and CKB leading REF by 55 ps at the pins (a parameter, `--ckb-lead-ps`). For each D one transient steps the EN release over one period in 16 steps of T/16, with EN dropped for three periods between releases. After each release the first pulse wider than the reset pulse plus 20 ps must be DN for D < T and UP for D > T.

## Results (schematic)

Reset bench, `make pfd-bench CORNER=tt` (and `CORNER=ss`, `CORNER=ff`), which runs `.venv/bin/python benches/pfd.py reset --corner CORNER`:

| Figure | tt (0.70 V, 25 °C) | ss (0.665 V, 105 °C) | ff (0.735 V, 0 °C) |
|---|---|---|---|
| min_pulse_ps (limit 30 at ss) | 19.15 | 26.08 | 15.15 |
| reset_ps (later input edge to both outputs low) | 35.37 | 47.72 | 28.19 |
| pulse_peak_pct (lower of UP and DN) | 100.5 | 100.1 | 100.4 |
| skew_ps (worst of the four edges) | 2.04 | 2.88 | 1.65 |
| offset_ps | 0.11 | 0.15 | 0.10 |
| offset_slope | 1.044 | 1.055 | 1.043 |
| blocked_up_pulses | 0 | 0 | 0 |
| blocked_dn_pulses | 0 | 0 | 0 |
| disabled_pulses | 0 | 0 | 0 |
| run time (s, one thread) | 56 | 53 | 59 |

The width difference follows the lag with a slope of 1.04 to 1.06, so the pulses are linear down to a lag of 1 ps and no dead zone shows. The offset comes from the reset NAND, whose two inputs are not equally fast, and it stays inside the 1 ps share of the static-error budget.

Release bench, `make en-release-bench CORNER=tt PFD_JOBS=1` (and `ss`, `ff`), which runs `.venv/bin/python benches/pfd.py release --corner CORNER --jobs 1`. Without `PFD_JOBS` the two decks run at once on two threads.

| Figure | tt | ss | ff |
|---|---|---|---|
| wrong_first_pulses | 0 | 0 | 0 |
| release_cases | 32 | 32 | 32 |
| disabled_pulses | 0 | 0 | 0 |
| CKB lead at the pins (ps) | 54.9 | 56.9 | 53.9 |
| first wide pulse after EN (ns) | 0.96 to 1.62 | 0.97 to 1.63 | 0.95 to 1.62 |
| run time (s, two decks one after the other) | 352 | 383 | 357 |

The first wide pulse comes one to two and a half periods after EN, depending on which CKB falling edge catches it.

These figures were taken with the plain decks, with C_LF at 0.975 pF. An earlier table of this page was taken with C_LF at 0.5 pF and an earlier pump and bias, and gave a least pulse 0.3 ps shorter at ss and an offset of −0.15 to −0.60 ps. The decks print the same figures as the previous Python-built bench on the same netlists (the reset bench at tt, ss and ff, the release bench at tt). At tt the reset run's offset moved by 2 × 10⁻⁶ ps, because the pulse sources add a few time points.

## Iterations

The first cut took the reset NAND from UP and DN and gave 36.4 ps at ss with kit inverters as the load. Adding a direct pull-up of B from the NAND output (with a matching cut in the evaluation stack) gained only 1 ps, because the heavier NAND load ate the saving, and it was removed. Moving the NAND inputs to the reset tap inverters gave 31.4 ps, and a 6-fin pull-up on B with a 4-fin pull-down on A and a stronger RST inverter gave 27.7 ps. With the real pump as load the outputs rise more slowly while the reset timing stays the same, so the width at the outputs fell to 25.8 ps at ss, still at full swing.

An early version of the release bench wrote both decks' waveforms to one file name in the same folder, which could mix the two runs. Each deck now runs in its own folder.

## Open points

The skew of 2.9 ps at ss comes from the pass gate being a little faster than the complement inverter, and a weaker pass gate would trade it against pulse width. The offset could be removed with two NANDs of swapped inputs. The bench's allowance for the detector buffer delay (6.5 ps) is a constant, and the bench prints the CKB lead it gets.
