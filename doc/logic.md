# Control logic

`rtl/dll_ctrl.sv` starts the loop, picks the band, reports lock and follows slow drift. It runs on CLK_DIV4 (the core clock divided by four, 250 to 400 MHz) and sees the loop only through six retimed sampler bits (DET), the two window comparators (VC_LOW, VC_HIGH) and its own outputs. Its reset is asynchronous and released through a two-flop synchronizer. Every DET and comparator bit passes one more flop before any decision reads it, because S8 sits at its decision point near lock. A decision therefore acts on the sample the divider delivered two CLK_DIV4 edges earlier.

## Normal operation

After reset the logic goes through four states: BIAS, PRESET, SEARCH and RUN.

In BIAS it waits `BIAS_WAIT` cycles for the bias to start from zero current, with PRESET and PUMP_EN low. It then raises PRESET, which ties VC to VMID, and waits `PRESET_WAIT` cycles.

SEARCH sets the band bit by bit, starting from band 4. Each decision ignores `SETTLE` cycles after the band changes, then takes 16 samples. A sample reads "too slow" when S4, S6 or S8 is high, and when more than 8 of the 16 do, the bit under test is cleared. Three decisions leave the slowest band whose delay at VMID is within T. PRESET stays high through the search, so every probe is made at VMID. As an example, take a line whose band 4 reads 2.1T at VMID. S8 is low there, but S4 is high at 50 % duty and S6 at any duty from 45 to 55 %, so band 4 is rejected and the next probe is band 2. Note that S8 rises at D = 2(1 − duty)T, so at 45 % duty a band up to 1.1T at VMID passes as fast enough and the pump pulls it in after the release. At tt and 1.6 GHz the search ends in band 2 at 45 % duty and in band 1 at 50 %.

RUN drops PRESET and raises PUMP_EN in the same cycle. The PFD retimes PUMP_EN itself through two flops on falling input edges, so the first pair of edges it compares is a tap 0 edge and its own tap 16 edge, 1.5 to 2.5 periods later.

| Parameter | Default (cycles) | At 400 MHz | At 250 MHz |
|---|---|---|---|
| `BIAS_WAIT` | 320 | 0.80 µs | 1.28 µs |
| `PRESET_WAIT` | 40 | 100 ns | 160 ns |
| `SETTLE` | 8 | 20 ns | 32 ns |
| `MOVE_MASK` | 40 | 100 ns | 160 ns |

The shortest bias wait is at the fastest core clock, 0.8 µs at 1.6 GHz, which leaves 25 % over the 0.64 µs budget. When the bias bench gives the slowest measured start-up, `BIAS_WAIT` is the number to change. The model bench reads it through `ishphaselock/logic_runner.py` (`bias_wait(frequency)`). With the defaults a cold start at 1.6 GHz reaches RUN 434 cycles (1.09 µs) after the release of reset, two of them in the synchronizer, and LOCK 66 cycles later at the soonest. The model at tt locks in 1.25 µs, which is that soonest time.

### Lock detection

A sample is in the window when S12 is high, S4, S6, EARLY and LATE are low, and neither comparator has tripped. That is the range code (S8, S12) at 01 or 11 below 2T, the error between −T/17 and +T/15, and VC inside VLO to VHI. A loop parked at a rail is not in lock even with a small error, which matters just below the range at ff (see below).

LOCK sets after 64 consecutive samples in the window and clears after 16 consecutive samples outside it. A move's mask (below) stops the loss count. At 1.6 GHz 64 samples are 160 ns.

### Drift tracking

As the die warms or the supply moves, VC drifts towards one end of the window. When VC_LOW has been set for 8 consecutive samples the logic moves one band slower, and when VC_HIGH has, one band faster. VC is left where it is, and the loop pulls it back into the new band. A move after LOCK pulses BAND_MOVE for one cycle, so the monitors can discard the conversions around it. Every move masks the rail, range-code and loss-of-lock counts for `MOVE_MASK` cycles (100 ns at 1.6 GHz) while the error settles. MOVES counts every move and stops at 255.

Moves after LOCK follow `drift_en`. Until the first LOCK after a search, 8 samples at a rail move the band whatever `drift_en` is, because a search can end one band off when adjacent bands overlap poorly. These early moves are counted in MOVES but don't pulse BAND_MOVE, since LOCK has not yet been reported.

## Special cases

### Range code out of range

In RUN, a range code other than 01 or 11 (or S4 or S6 high) for 8 consecutive samples restarts the search from PRESET. Two cases set SEARCH_FAIL instead, because another search would end the same way:

- code 00 (everything below 2T/3) in band 7, which is how a reference far below the range, such as 250 MHz, shows itself,
- a too-slow code in band 0, the same for a reference above the range.

### SEARCH_FAIL

A move past band 7 or band 0 sets SEARCH_FAIL and clears LOCK. The logic then stops in FAIL with PUMP_EN and PRESET low, so VC holds. Only a restart, hold and track, or a reset leave FAIL, and each clears SEARCH_FAIL as the new search begins.

Just below the range at ff, the search ends in band 7 with the code at 01 and the error inside the window, while VC sits at VLO. LOCK is refused because VC_LOW is set, and 8 samples later the move past band 7 sets SEARCH_FAIL, with `drift_en` set or clear.

### Hold and track

Setting `hold` drops PUMP_EN (VC holds on the capacitor), freezes the band and drops LOCK. The core clock may then change anywhere in its range. Clearing `hold` is track: the logic presets VC, searches again and releases the pump, which takes about 0.28 µs at 1.6 GHz. We always search again, because after an in-range change the range code can still read 01 in a band that no longer reaches T, and walking there by drift moves would flag a BAND_MOVE at every step.

### Band override

With `band_override_en` set, the band comes from the BAND register. The search is skipped (PRESET goes straight to RUN), and moves, range-code restarts and SEARCH_FAIL are off. LOCK works as usual. The loop bench uses this to start from a known band.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | CLK_DIV4 |
| rst_n | in | 1 | asynchronous reset, active low |
| det | in | 6 | DET0 to DET5 from the divider: S4, S6, S8, S12, EARLY, LATE (bit 0 first) |
| vc_low, vc_high | in | 1 | window comparators |
| addr | in | 2 | register address |
| wdata | in | 8 | write data |
| we | in | 1 | write enable, sampled on the rising edge |
| rdata | out | 8 | read data, registered: valid one cycle after addr |
| band | out | 3 | load band of every delay cell, 0 fastest |
| preset | out | 1 | ties VC to VMID |
| pump_en | out | 1 | pump and PFD enable, retimed in the PFD |
| lock | out | 1 | LOCK |
| search_fail | out | 1 | SEARCH_FAIL |
| band_move | out | 1 | BAND_MOVE, one cycle per move after LOCK |

## Registers

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 hold, 1 restart (reads 0, acts once), 2 drift_en, 3 band_override_en | 0x04 |
| 1 | BAND | 2:0 override band | 0x00 |
| 2 | STATUS (read) | 0 lock, 1 search_fail, 2 hold, 3 searching, 6:4 band | |
| 3 | MOVES (read) | 7:0 band moves, saturating | 0x00 |

`searching` is high from reset until the pump is released (BIAS, PRESET and SEARCH). `hold` in STATUS is the state, not the CTRL bit. Writes to STATUS and MOVES are ignored.

## Synthesis

`make logic-synth` reads the RTL with Yosys's `read_slang` and runs the generic `synth`. It gives 469 cells, 89 of them flip-flops (87 with asynchronous reset, 2 with asynchronous set), and no latches.

## Testbench

The cocotb bench in `tb/` runs the RTL in Icarus with the sampled loop model (`ishphaselock.model.Loop`) as its plant. On every falling edge of CLK_DIV4 the harness reads the RTL's outputs, sets the model's band, PRESET and PUMP_EN, advances it four reference periods and drives the sample it returns, so the RTL registers it on the next rising edge. The model's parameters are each corner's block measurements in `tests/cases/params_<corner>.json`. Cases without the model drive scripted samples for exact counts. Every case checks itself, and whenever LOCK rises the harness checks that the 64 samples behind it were in the window, by flags and by error.

| Case | Setup | Checks |
|---|---|---|
| cold_start | tt, ss, ff, each at 1.6 and 1.0 GHz, corner temperature | LOCK within 10 µs, no SEARCH_FAIL, no BAND_MOVE, LOCK and the error held 200 cycles |
| duty_cycle | tt, 1.6 GHz, 45 % and 55 % duty | as cold_start |
| band4_probe | tt, 1.6 GHz, bands 4 to 7 slowed so band 4 reads 2.1T at VMID, 50 % and 45 % duty | band 4 probed at 2.1T, the search ends below band 4, LOCK |
| start_early | tt, 1.6 GHz, VC set for D = 0.9T at the release | the first sample is EARLY, LOCK only after 64 samples inside the window |
| reference_250mhz | tt, 250 MHz, drift_en set and clear | SEARCH_FAIL in band 7, LOCK never set, pump off, STATUS agrees |
| just_below_range_ff | ff, T 3 % above band 7's delay at VLO, drift_en set and clear | as reference_250mhz |
| hold_and_track | tt, locked at 1.6 GHz, hold, clock to 1.2 GHz, track | band frozen and LOCK, PUMP_EN low in hold, a new search, LOCK, no BAND_MOVE |
| drift_move | tt, locked at 1.6 GHz, period creeping up 0.05 ps a cycle | one move up with one BAND_MOVE, LOCK held, error in the window 100 ns after the move, MOVES = 1 |
| registers | scripted samples | reset values, field widths, restart reads 0, override band on the output, hold and track in STATUS |
| reset_mid_search | tt, 1.6 GHz, reset 30 cycles into the search | outputs at their reset values, a full bias wait, LOCK |
| lock_count | scripted, band override | no LOCK after 63 samples, LOCK after exactly 64, held after 15 outside, dropped after exactly 16, never at a rail |
| rail_before_lock | scripted, drift_en set and clear | VC_LOW walks the band from 0 to 7 and then sets SEARCH_FAIL, with no BAND_MOVE and MOVES = 7 |
| code_restart | scripted | code 10 for 8 samples restarts the search, code 00 in band 7 sets SEARCH_FAIL |
| move_mask | scripted | a move after LOCK pulses BAND_MOVE, and LOCK drops exactly 40 + 16 samples after it |
| reset test | Icarus testbench, inputs unknown in reset, random DET bits, a reset between edges, register writes | no output bit x or z at any falling edge (2,971 checks) |

`make logic` runs everything and prints `failures`, `cases` and `unknown_outputs`, with one comment line for each case that failed. A case that fails stays in the bench and is counted. The bench exits non-zero only when something can't run: a missing tool or parameter file, a case that raised something other than a failed check, or a result it can't read. It builds in `build/logic/`.

### Lock time and the temperature ramp

The model bench calls two functions in `ishphaselock/logic_runner.py`, each building its own copy of the RTL in the folder it is given:

- `lock_time(params_path, workdir)` runs a cold start at 1.6 GHz, 50 % duty and the corner's temperature, and returns the seconds from the release of reset to LOCK.
- `ramp(params_path, workdir)` locks at 0 °C and 1.6 GHz, then ramps the model's temperature to 105 °C over 1 ms (400,000 cycles). It returns the LOCK drops, the band moves and the worst |error| (ps) of any sample more than 100 ns after the last BAND_MOVE. The error is read once a cycle, from the sample's last period. The ramp takes 45 to 75 s on one thread, about half of it in the model.

Both raise `SimulationError` when the simulation can't run or the loop does not lock first. `make logic-lock CORNER=tt` and `make logic-ramp CORNER=tt` run them from the command line.

## Results

All figures are from the RTL in Icarus 13 around the sampled model, with the parameters in `tests/cases/params_<corner>.json` as the model bench wrote them.

`make logic` (14 s wall on one thread) gives failures = 0, cases = 25 and unknown_outputs = 0, with the parameter sets for C_LF = 0.68 pF and the model's two-pair enable wait. The cold starts lock in these bands:

| Corner | 1.6 GHz | 1.0 GHz |
|---|---|---|
| tt (25 °C) | band 1, 1.253 µs | band 5, 1.992 µs |
| ss (105 °C) | band 0, 1.253 µs | band 2, 1.992 µs |
| ff (0 °C) | band 4, 1.248 µs | band 7, 2.000 µs |

Just below the range at ff (T 3 % above band 7's delay at VLO), VC at VLO walks the band up to 7 before the first LOCK and then sets SEARCH_FAIL, with drift_en set and clear. In drift_move the first move, from band 1 to 2, came at T = 817.8 ps.

| Corner | lock_time (µs) | Ramp drops | Ramp moves | Ramp error (ps) |
|---|---|---|---|---|
| tt | 1.251 | 0 | 0 | 0.38 |
| ss | 1.251 | 0 | 0 | 0.16 |
| ff | 1.246 | 0 | 0 | 0.70 |

The lock-time and ramp rows come from the model bench (`signoff sim signoff/dll.toml model --corner <corner>`), which calls the same two functions. Note that with these parameters no corner moves a band between 0 and 105 °C at 1.6 GHz, so the ramp never pulses BAND_MOVE, and drift_move is the case that covers a move.
