# Tap sampler and divide-by-4

## Tap sampler

The sampler reads the line's range code from the detector buffers. Six static master-slave flops take Q4, Q6, Q8, Q12 and Q17 on the rising edge of Q0 and Q16 on the rising edge of Q1. Each flop is a transmission-gate master, transparent while its clock is low, an inverter, a transmission-gate slave and an output inverter, with 1-fin clocked keepers on both latches, so its output changes once per clock edge and never glitches. The flops give Q directly, so S4, S6, S8, S12 and EARLY are flop outputs, and LATE is the Q16 flop's output through one inverter. Every device is our own LVT FinFET, so signoff loads no extracted kit cell inside the leaf.

| Output | Logic | Function |
|---|---|---|
| SLOWB (internal) | NOR2 (S4, S6) | ¬(S4 + S6) |
| MIDB (internal) | NOR2 (S8, S12) | ¬(S8 + S12) |
| BLKUP | NAND2 (SLOWB, MIDB) and an inverter | ¬(S4 + S6)·¬S8·¬S12 |
| LOWMID (internal) | NAND2 (S8, ¬S12) | ¬(S8·¬S12) |
| BLKDN | NAND2 (SLOWB, LOWMID) | (S4 + S6) + S8·¬S12 |

### Clocks and thresholds

Q0 drives one 2-fin inverter. It feeds a 6-fin pair that clocks the four range flops and a separate 2-fin pair that clocks the EARLY flop alone. Q1 drives the same 2-fin chain for the LATE flop, so EARLY and LATE see the same clock-to-sample delay. Q16 and Q17 each reach their flop through two small inverters (1 and 2 fins), which delay the data by about a flop's setup time. EARLY then falls at 16T/17 without any trim, and LATE rises at 16T/15 with a 3 fF trim on Q1 (`cdq1` in the core). The trim delays LATE's clock only. Q1 feeds nothing else, so no tap spacing moves.

### Loads on the detector buffers

The sampler itself loads Q0 and Q16 alike, so the PFD sees equal loads without dummy pins at the level above:

| Buffer | Real load | Dummy inside the sampler |
|---|---|---|
| Q0 | first clock inverter (2 fins), PFD REF | copy of the Q16 data inverter (1 fin) and its load |
| Q16 | data inverter (1 fin), PFD FB | copy of the first clock inverter (2 fins) and its two loads |
| Q1 | first clock inverter (2 fins) | 3 fF trim in the core |
| Q4, Q6, Q8, Q12 | one transmission-gate data input | |
| Q17 | data inverter (2 fins) | |

## Divide-by-4

CLK is inverted first (4 fins), so the divider counts on the falling edge of the input clock. Two 9-transistor TSPC toggle stages divide by two each. A static inverter sits between the stages, because the first stage's output floats while its clock is low. Each stage's output has a pull-down NMOS on RST and a series PMOS on RST that cuts the pull-up, so RST=1 holds both outputs low whether the clock runs or not. The second stage drives CLK_DIV4 through a 2-fin and a 6-fin inverter, which is enough for the logic's registers, the two window comparators and the retime clock.

The retime flops are static transmission-gate master-slave flops (2 fins, with 1-fin clocked keepers) on a local clock pair made from CLK_DIV4. We chose static flops because DET must hold for a whole CLK_DIV4 period (up to 4 ns at 1.0 GHz), which a dynamic TSPC node can't be trusted to do at 105 °C. DET0 to DET5 take S4, S6, S8, S12, EARLY and LATE on the rising edge of CLK_DIV4.

CLK_DIV4 rises 43 to 80 ps after a falling edge of CLK (ff to ss), so the retime edge falls near the middle of the sampler's output window. The samplers update on the rising edge of Q0, which we take as 120 ps after the rising edge of CLK (about 50 ps of tap 0 lag plus the flops' clock to output). The bench reports the setup and hold left against that update.

While RST is high CLK_DIV4 stays low. Note that the release is not synchronised: CLK_DIV4 rises within about 50 ps of RST falling, then every four periods. Its first high phase is at least one CLK period long, so it is never a runt.

## Results

All figures are from transistor-level simulation of the schematics (schematic). The bench is a plain deck (`benches/sampler.sp`) run once per line delay and duty. The taps are 20 ps pulses behind 200 Ω, tap k started k·D/16 after tap 0, each through a real `detector_buffer`. Q0 and Q16 drive a real PFD, Q1 carries the core's trim, and every sampler output carries 0.3 fF for a retime pin and its wire. Each code is read after the second and third tap 0 edges, and both reads must agree (`unstable_codes`). EARLY's and LATE's edges are bisected to 0.5 ps. Every code is compared with the loop model's reading (`ishphaselock/model.py`, `sampler()`) with the thresholds the model bench measures at the same corner: the bench runs the model's own sampler deck (`model_sampler.sp`) first and prints early_ratio, late_ratio and s8_skew. A disagreement within 6 ps of one of the model's edges is listed as near edge, and any other is a MISS (`model_misses`).

The slave latches start from a resolved state (`.ic`), because the operating point leaves a holding latch at its balance point, and its regeneration stalls ngspice's time step. The charge tolerance is the loop deck's (see the loop bench). The deck integrates with gear, because with trap the step collapsed at tap 0's source at the ss_rc_low crossing. At tt the two methods read the same codes, and LATE's edge moved from 663.9 ps (trap) to 664.4 ps (gear).

### Sampler, tt, 1.6 GHz

Command: `make sampler-bench CORNER=tt`.

| Figure | Value | Expected |
|---|---|---|
| early_edge_ps | 584.5 | 588.2 (16T/17) |
| late_edge_ps | 664.4 | 666.7 (16T/15) |
| model_early_edge_ps, model_late_edge_ps | 585.9, 667.2 | the bench's own edges |
| model_s8_skew_ps | 9.5 | 0 for an ideal flop |
| lock_window_points | 4 |  |
| lock_window_blocks | 0 | 0 |
| r6_code (S4 S6 S8 S12) | 8 (1000) | S4 only (1000) |
| r6_blkdn | 1 | 1 |
| r6_blkup | 0 | 0 |
| duty_cases | 6 |  |
| duty_misses | 0 | 0 |
| centre_misses | 0 | 0 |
| model_misses | 0 | 0 |
| unstable_codes | 0 | 0 |

Every code the run read, with the model's reading beside it:

```
#  D_ps   D/T  duty  S4 S6 S8 S12 EARLY LATE BLKUP BLKDN  stable  model
#  312.5 0.500 0.50  0  0  0   0     1    1     1     0       1  ok
#  364.6 0.583 0.50  0  0  0   0     1    0     1     0       1  ok
#  416.7 0.667 0.50  0  0  0   0     1    0     1     0       1  ok
#  468.8 0.750 0.50  0  0  0   1     1    0     0     0       1  ok
#  520.8 0.833 0.50  0  0  0   1     1    0     0     0       1  ok
#  572.9 0.917 0.50  0  0  0   1     1    0     0     0       1  ok
#  594.2 0.951 0.50  0  0  0   1     0    0     0     0       1  ok
#  610.8 0.977 0.50  0  0  0   1     0    0     0     0       1  ok
#  625.0 1.000 0.50  0  0  0   1     0    0     0     0       1  ok
#  627.5 1.004 0.50  0  0  0   1     0    0     0     0       1  ok
#  644.1 1.030 0.50  0  0  0   1     0    0     0     0       1  near edge
#  660.7 1.057 0.50  0  0  1   1     0    0     0     0       1  ok
#  677.1 1.083 0.50  0  0  1   1     0    1     0     0       1  ok
#  729.2 1.167 0.50  0  0  1   1     0    1     0     0       1  ok
#  781.2 1.250 0.50  0  0  1   1     0    1     0     0       1  ok
#  833.3 1.333 0.50  0  0  1   1     0    1     0     0       1  near edge
#  885.4 1.417 0.50  0  1  1   0     1    1     0     1       1  ok
#  937.5 1.500 0.50  0  1  1   0     1    1     0     1       1  ok
# 1750.0 2.800 0.50  1  0  0   0     1    0     0     1       1  ok
# 1250.0 2.000 0.45  0  1  1   0     0    0     0     1       1  ok
# 1312.5 2.100 0.45  0  1  0   1     0    0     0     1       1  ok
# 1375.0 2.200 0.45  0  1  0   1     0    1     0     1       1  ok
# 1250.0 2.000 0.55  1  1  1   1     0    0     0     1       1  ok
# 1312.5 2.100 0.55  1  1  0   1     0    0     0     1       1  ok
# 1375.0 2.200 0.55  1  1  0   1     0    1     0     1       1  ok
#  625.0 1.000 0.45  0  0  0   1     0    0     0     0       1  ok
#  625.0 1.000 0.55  0  0  1   1     0    0     0     0       1  ok
```

At 45 % duty and D = 2.0T to 2.2T, S4 is low as the second review predicted, and S6 alone makes BLKDN. At D = T, S4 and S6 are low at both duties and neither block is raised. S8 reads 1 at 55 % duty near D = T because it sits on its decision point there, which the logic already allows for.

S8's flop samples late, like the other range flops: Q0 reaches their clock through three inverters and the data goes straight to the master's gate. S8 therefore reads 1 only when tap 8 falls at least 9.5 ps after tap 0 at tt (12.5 ps at ss, 7.5 ps at ff), so it reads 0 up to about D = 1.03T. The model takes that skew from its sampler deck (s8_skew), and no case misses. The one code near an edge at 1.03T (644.1 ps) lies 0.05 ps from the model's S8 edge, and the one at 1.333T is S12 on its own edge.

At ss and ff (`benches/sampler.py --corner ss --jobs 1`, 482 s, and `--corner ff`, 558 s) EARLY falls at 581.5 and 586 ps and LATE rises at 664.9 and 663.9 ps, and no case misses. The model's edges lie 1.8 to 4.4 ps from the bench's (584.0 and 669.3 ps at ss, 587.8 and 666.1 ps at ff). The tt run above took 347 s. At every corner and crossing the block, duty, centre and stability counts are zero misses and r6_code is 8, and the bench exits 0.

At the crossings (`benches/sampler.py --corner NAME`, one thread) no case misses either:

| Crossing | EARLY, LATE edge (ps) | model's EARLY, LATE edge (ps) | s8_skew (ps) | model_misses | run (s) |
|---|---|---|---|---|---|
| ss_cold | 582.0, 664.4 | 584.0, 668.3 | 11.5 | 0 | 408 |
| ff_hot_low | 585.5, 663.4 | 586.8, 666.1 | 9.5 | 0 | 328 |
| ss_rc_low | 583.0, 663.4 | 585.9, 667.2 | 12.5 | 0 | 295 |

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

EARLY falls 3.7 ps below 16T/17 and LATE rises 2.8 ps below 16T/15 at tt, so the lock window is about 3 ps narrower on the early side and 3 ps wider on the late side than planned. The lock point stays more than 30 ps from both edges.

The div4 retime placement still relies on an assumed 120 ps sampler update, because the sampler bench does not measure the update time of its outputs.
