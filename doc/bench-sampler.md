# Tap sampler and divide-by-4

## Tap sampler

The sampler reads the line's range code from the detector buffers. Five kit flops (`DFFHQNx1_ASAP7_75t_L`) take Q4, Q6, Q8, Q12 and Q17 on the rising edge of Q0, and a sixth takes Q16 on the rising edge of Q1. The flops give QN, so kit `INVx1` cells turn QN4, QN6, QN8, QN12 and QN17 into S4, S6, S8, S12 and EARLY. LATE is the QN of the Q16 flop itself. The blocks are built from the QN levels in three kit gates:

| Output | Gates | Function |
|---|---|---|
| SLOW (internal) | `NAND2xp5` (QN4, QN6) | S4 + S6 |
| MID (internal) | `NAND2xp5` (QN8, QN12) | S8 + S12 |
| BLKUP | `NOR2xp33` (SLOW, MID) | ¬(S4 + S6)·¬S8·¬S12 |
| BLKDN | `AO21x1` (S8, QN12, SLOW) | (S4 + S6) + S8·¬S12 |

The seven internal nets (QN4, QN6, QN8, QN12, QN17, SLOW, MID) carry the usual wire capacitor. Every cell in the sampler is already in the kit-cell list of the Makefile.

### Loads on the detector buffers

Q0 carries five flop clock pins and Q1 one. Q4, Q6, Q8, Q12, Q16 and Q17 each carry one flop data pin. Because the PFD compares Q0 with Q16, the level above must make the loads of those two buffers identical:

| Buffer | Real load | Dummy load to add |
|---|---|---|
| Q0 | PFD REF, five flop clock pins | one `DFFHQNx1` data pin (clock tied to VSS) |
| Q16 | PFD FB, one flop data pin | five `DFFHQNx1` clock pins (data tied to VSS) |
| Q1 | one flop clock pin | twelve `DFFHQNx1` clock pins (data tied to VSS), or a capacitor fitted to them |

This assumes the PFD's REF and FB inputs load their nets equally. The pins on Q1 have nothing to do with the PFD. They delay the LATE flop's clock to offset its setup time, as explained under known problems below.

## Divide-by-4

CLK is inverted first (4 fins), so the divider counts on the falling edge of the input clock. Two 9-transistor TSPC toggle stages divide by two each. A static inverter sits between the stages, because the first stage's output floats while its clock is low. Each stage's output has a pull-down NMOS on RST and a series PMOS on RST that cuts the pull-up, so RST=1 holds both outputs low whether the clock runs or not. The second stage drives CLK_DIV4 through a 2-fin and a 6-fin inverter, which is enough for the logic's registers, the two window comparators and the retime clock.

The retime flops are static transmission-gate master-slave flops (2 fins, with 1-fin clocked keepers) on a local clock pair made from CLK_DIV4. We chose static flops because DET must hold for a whole CLK_DIV4 period (up to 4 ns at 1.0 GHz), which a dynamic TSPC node can't be trusted to do at 105 °C. DET0 to DET5 take S4, S6, S8, S12, EARLY and LATE on the rising edge of CLK_DIV4.

CLK_DIV4 rises 43 to 80 ps after a falling edge of CLK (ff to ss), so the retime edge falls near the middle of the sampler's output window. The samplers update on the rising edge of Q0, which we take as 120 ps after the rising edge of CLK (about 50 ps of tap 0 lag plus the flops' clock to output). The bench reports the setup and hold left against that update.

While RST is high CLK_DIV4 stays low. Note that the release is not synchronised: CLK_DIV4 rises within about 50 ps of RST falling, then every four periods. Its first high phase is at least one CLK period long, so it is never a runt.

## Results

All figures are from transistor-level simulation of the schematics (schematic). The clock enters through two kit `INVx2` cells from a 20 ps pulse.

### Sampler, tt, 1.6 GHz

Command: `make sampler-bench CORNER=tt` (11.7 min wall on two ngspice processes, 22 CPU-minutes). The taps are 20 ps pulses, tap k started k·D/16 after tap 0, each through a real `detector_buffer` (the 2-fin and 4-fin version). Every sampler output is loaded by a kit `INVx1`, and Q0 and Q16 each by one more `INVx1` for the PFD input. The level-above dummies are not in this run.

| Figure | Value | Expected |
|---|---|---|
| early_edge_ps | 589.2 | 588.2 (16T/17) |
| late_edge_ps | 655.9 | 666.7 (16T/15) |
| lock_window_points | 3 | |
| lock_window_blocks | 0 | 0 |
| r6_code (S4 S6 S8 S12) | 8 (1000) | S4 only |
| r6_blkdn | 1 | 1 |
| r6_blkup | 0 | 0 |
| duty_cases | 6 | |
| duty_misses | 0 | 0 |
| centre_misses | 0 | 0 |
| model_misses | 1 | |
| unstable_codes | 0 | 0 |
| div4_ok_tt | 1 | 1 |

The edges are the middles of 2 ps steps. The lock window check counts the swept points more than 6 ps inside both ideal edges. Every code the run read, with the ideal reading of a clean line beside it:

```
#  D_ps   D/T  duty  S4 S6 S8 S12 EARLY LATE BLKUP BLKDN  stable  ideal
#  312.5 0.500 0.50  0  0  0   0     1    1     1     0       1  ok
#  338.5 0.542 0.50  0  0  0   0     1    0     1     0       1  ok
#  364.6 0.583 0.50  0  0  0   0     1    0     1     0       1  ok
#  390.6 0.625 0.50  0  0  0   0     1    0     1     0       1  ok
#  416.7 0.667 0.50  0  0  0   0     1    0     1     0       1  near edge
#  442.7 0.708 0.50  0  0  0   1     1    0     0     0       1  ok
#  468.7 0.750 0.50  0  0  0   1     1    0     0     0       1  ok
#  494.8 0.792 0.50  0  0  0   1     1    0     0     0       1  ok
#  520.8 0.833 0.50  0  0  0   1     1    0     0     0       1  ok
#  546.9 0.875 0.50  0  0  0   1     1    0     0     0       1  ok
#  572.9 0.917 0.50  0  0  0   1     1    0     0     0       1  ok
#  582.2 0.932 0.50  0  0  0   1     1    0     0     0       1  ok
#  584.2 0.935 0.50  0  0  0   1     1    0     0     0       1  ok
#  586.2 0.938 0.50  0  0  0   1     1    0     0     0       1  ok
#  588.2 0.941 0.50  0  0  0   1     1    0     0     0       1  ok
#  590.2 0.944 0.50  0  0  0   1     0    0     0     0       1  ok
#  592.2 0.948 0.50  0  0  0   1     0    0     0     0       1  ok
#  594.2 0.951 0.50  0  0  0   1     0    0     0     0       1  ok
#  599.0 0.958 0.50  0  0  0   1     0    0     0     0       1  ok
#  625.0 1.000 0.50  0  0  0   1     0    0     0     0       1  ok
#  651.0 1.042 0.50  0  0  1   1     0    0     0     0       1  ok
#  660.7 1.057 0.50  0  0  1   1     0    1     0     0       1  near edge
#  662.7 1.060 0.50  0  0  1   1     0    1     0     0       1  near edge
#  664.7 1.063 0.50  0  0  1   1     0    1     0     0       1  near edge
#  666.7 1.067 0.50  0  0  1   1     0    1     0     0       1  ok
#  668.7 1.070 0.50  0  0  1   1     0    1     0     0       1  ok
#  670.7 1.073 0.50  0  0  1   1     0    1     0     0       1  ok
#  672.7 1.076 0.50  0  0  1   1     0    1     0     0       1  ok
#  677.1 1.083 0.50  0  0  1   1     0    1     0     0       1  ok
#  703.1 1.125 0.50  0  0  1   1     0    1     0     0       1  ok
#  729.2 1.167 0.50  0  0  1   1     0    1     0     0       1  ok
#  755.2 1.208 0.50  0  0  1   1     0    1     0     0       1  ok
#  781.2 1.250 0.50  0  0  1   1     0    1     0     0       1  ok
#  807.3 1.292 0.50  0  0  1   1     0    1     0     0       1  ok
#  833.3 1.333 0.50  0  0  1   1     0    1     0     0       1  ok
#  859.4 1.375 0.50  0  0  1   0     0    1     0     1       1  MISS
#  885.4 1.417 0.50  0  1  1   0     0    1     0     1       1  near edge
#  911.5 1.458 0.50  0  1  1   0     1    1     0     1       1  ok
#  937.5 1.500 0.50  0  1  1   0     1    1     0     1       1  ok
# 1750.0 2.800 0.50  1  0  0   0     1    0     0     1       1  ok
# 1250.0 2.000 0.45  0  1  1   0     0    0     0     1       1  ok
# 1312.5 2.100 0.45  0  1  0   1     0    0     0     1       1  ok
# 1375.0 2.200 0.45  0  1  0   1     0    1     0     1       1  near edge
# 1250.0 2.000 0.55  1  1  1   1     0    0     0     1       1  ok
# 1312.5 2.100 0.55  1  1  0   1     0    0     0     1       1  ok
# 1375.0 2.200 0.55  1  1  0   1     0    1     0     1       1  ok
#  625.0 1.000 0.45  0  0  0   1     0    0     0     0       1  ok
#  625.0 1.000 0.55  0  0  1   1     0    0     0     0       1  ok
```

At 45 % duty and D = 2.0T to 2.2T, S4 is low as the second review predicted, and S6 alone makes BLKDN. At D = T, S4 and S6 are low at both duties and neither block is raised. S8 reads 1 at 55 % duty near D = T because it sits on its decision point there, which the logic already allows for.

The one MISS is S6 at D = 1.375T, where the ideal line puts Q6's falling edge 9.8 ps after the sampling edge. Q0's buffer carries five clock pins and samples about 10 ps later than the lightly loaded taps, so Q6 has already fallen. It is a boundary shift, not a logic fault, and the code there (BLKDN from S8·¬S12) is right either way.

### Divide-by-4

Command: `make div4-bench CORNER=<corner>`. Each sampled bit is driven through a kit `INVx1` and changes 120 ps after a rising CLK edge, as the sampler's outputs would. Every DET is loaded by a kit flop's data pin, and CLK_DIV4 by those six clock pins and 3 fF for the comparators. `setup` and `hold` are measured from the assumed sampler update to the CLK_DIV4 rise and from that rise to the next update.

| Corner | f (GHz) | ratio | duty % | rise after CLK fall (ps) | DET delay (ps) | setup (ps) | hold (ps) | DET misses | ok |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.6 | 4.000 | 49.51 | 56.6 | 34.3 | 249.8 | 375.2 | 0 | 1 |
| tt | 1.0 | 4.000 | 49.69 | 56.7 | 34.3 | 437.4 | 562.6 | 0 | 1 |
| ss | 1.6 | 4.000 | 49.24 | 80.1 | 46.5 | 273.3 | 351.6 | 0 | 1 |
| ss | 1.0 | 4.000 | 49.52 | 80.1 | 46.5 | 460.9 | 539.1 | 0 | 1 |
| ff | 1.6 | 4.000 | 49.66 | 43.5 | 27.0 | 236.7 | 388.3 | 0 | 1 |
| ff | 1.0 | 4.000 | 49.78 | 43.5 | 27.0 | 424.3 | 575.7 | 0 | 1 |

Reset held CLK_DIV4 low in every run (`div4_reset_ok = 1`). Each run checks 11 DET transitions. One run at one corner takes about 1.7 to 2.3 min on one thread.

## Known problems

LATE rises at 655.9 ps instead of 666.7 ps, so the late side of the lock window is 31 ps instead of 42 ps at 1.6 GHz. The flop's setup time moves the boundary, and nothing offsets it on this flop, because Q1 (one clock pin) and Q16 (one data pin) are loaded alike. EARLY lands on its ideal value only because Q0's five clock pins delay the sampling edge by about as much as the setup time. The dummy clock pins that the level above adds on Q16 delay that data edge further, which moves LATE down again. Delaying the sampling clock of that flop is the fix. With the Q0 and Q16 dummies in place and twelve more dummy clock pins on Q1, LATE moves back to between 666 and 670 ps and EARLY stays between 588 and 592 ps (table below, 5.4 min for the six points), so the level above should add those pins on Q1 too. Q1's buffer feeds nothing but the LATE flop, so the extra load moves no tap spacing.

| Run | Q1 dummy clocks | EARLY falls between (ps) | LATE rises between (ps) |
|---|---|---|---|
| `make sampler-bench CORNER=tt` (no dummies) | 0 | 588.2 and 590.2 | 651.0 and 660.7 |
| focused run, Q0/Q16 matched | 8 | 588 and 592 | 660 and 664 |
| `benches/sampler.py --corner tt --matched --q1-clocks 12 --points 662,666,670,584,588,592` | 12 | 588 and 592 | 666 and 670 |

The run with eight pins used the bench's own deck builder on nine points (648 to 668 ps and 584 to 592 ps) through a short driver, before the `--points` option existed. All three are schematic, tt, 1.6 GHz.

The lock point itself stays more than 30 ps from both edges, which is far more than the 5 ps static error allowed, so the loop can lock and report LOCK with this cut.

The sampler bench has not been run at ss or ff, and the matched configuration has only been run at the points above, not over the whole case list. The retime placement relies on an assumed 120 ps sampler update, because the sampler bench does not yet measure the update time of its outputs.

The sampler decks start from zero (`uic`), because ngspice's operating-point search stalled for several minutes in gmin stepping with nine samplers in a deck. The flops settle within the first period, and every code is read twice, on the second and third Q0 edges, and must agree (`unstable_codes`).
