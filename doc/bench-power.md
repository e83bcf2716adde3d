# Power bench

The power row is the mean supply power of the IP at 1.6 GHz in lock at tt, with line V off as it is after reset, logic included and the TDC flops excluded. The row vernier_power is the same with line V on. We get each from two transistor runs on their own supplies and add them. The first is the whole IP (`dll_ip`: the main core and line V's channel on one input buffer and bias) started in lock. The second is the control logic, synthesized onto ASAP7 LVT cells and simulated as kit transistors at 400 MHz from the state it holds in lock. `benches/power.py` runs the pair with line V off and prints `loop_uw`, `logic_uw` and `total_uw`, and then the pair with line V on for `vernier_total_uw`.

## IP run

The deck is `benches/power_ip.sp`, the loop bench's deck with `dll_ip` in place of `dll_core`, its settings and loads (the fitted phase-buffer capacitor on P0 to P17 and PV0 to PV16, whose flops sit on their own supply). It also has the loop deck's step control, but with a 2 ps limit instead of 2.5 ps (see Step control below). The band and the preset come from the loop bench's functions: `whole_loop.choose_band` probes the open line for the fastest band that reaches T, and VC is preset where the fitted ln D gives D = T rather than an eighth of a period off. Line V's band and VC for D = T come from the open line's tap 15 (`choose_band(..., end=15)`), which carries the same cells and tap loads as line V up to its last tap, so line V presets within about 3 ps of lock. The bands, the pump enables, EN_V and the divider reset are sources behind 1 kΩ, so whatever the logic spends on them is counted in the second run. The main pump is enabled at 2 ns, once the line carries edges, and the supply current is averaged over one divided cycle (four core periods) from 5 ns to 7.5 ns.

The deck's `vernier` parameter sets line V's mode. With 0, line V is as after reset: EN_V low, so its clock gate holds GCK low and its divider in reset, PRESET_V high, PUMP_EN_V low and band 0, and VC_V starts at VMIDV from the operating point. With 1, EN_V is high, PRESET_V low, line V's VC starts at its own D = T, and its pump is enabled with the main one. The bench writes `line_v.inc` for the mode, with line V's VC and the state of the gate's enable flop (shut or open) by `.ic`, because the operating point alone can leave that flop in either state.

The bench refuses a run that is not in lock: every e_k = t16(k) − t0(k+1) from one period before the window to the end must stay within 10 ps on each running line (tap 15 on line V), and no comparator of a running line may fire. With line V off it also counts the rising edges on line V's 16 taps over the same stretch (`vernier_off_edges`) and refuses any.

The split by block needs no change to the netlists. The bench walks `dll_ip` and its levels down to every BSIM-CMG device whose source or drain is on VDD, saves that terminal's static current (`@n.PATH[iseff]` or `[ideff]`, which the OSDI model gives as operating-point values), and sums the averages by instance path. Capacitor currents average to zero over whole periods in steady state, so the sum must match the supply current, and the bench prints the difference as `split_residual_pct`. A resistor or any other element on VDD would have no such probe, and the bench refuses it. ngspice's `.probe` can't do this job, because it only reaches instances at the deck's top level. The line V off run prints the blocks as below, and the line V on run the same names with `ip_` ahead.

| Figure | Instances |
|---|---|
| `inbuf_uw` | input buffer and the main line's dummy cell |
| `cells_uw` | 16 delay cells and the load cell |
| `phase_buffers_uw` | P0 to P17 |
| `detector_buffers_uw` | Q0 to Q17 |
| `pump_bias_uw` | charge pump, bias, and the line's replica (`vcp_gen`) |
| `pfd_sampler_uw` | PFD and tap sampler |
| `div4_uw` | divider with the retime flops, which share one cell |
| `comparators_uw` | VC window comparators |
| `vernier_gate_uw` | line V's clock gate |
| `vernier_cells_uw` | line V's dummy cell, 15 cells and load cell |
| `vernier_phase_buffers_uw` | PV0 to PV16 |
| `vernier_detector_buffers_uw` | line V's Q0 to Q16 |
| `vernier_pump_uw` | line V's pump, clamp and replica (the bias is the main one) |
| `vernier_pfd_sampler_uw` | line V's PFD and tap sampler |
| `vernier_div4_uw` | line V's retime flops, which sit in a second divider cell |
| `vernier_comparators_uw` | line V's window comparators |

Each block's figure is what its own VDD terminals draw. That includes charging whatever it drives, not its own input pins, so the input buffer pays for the clock pins on CK (the main dummy cell, PFD and divider, and line V's clock gate with its dummy load), and the gate for line V's dummy cell, PFD and divider on GCK.

## Logic run

`tools/synth_logic.tcl` synthesizes `rtl/dll_ctrl.sv` with Yosys (`read_slang`) onto the LVT TT Liberty files of the stock flow's platform (AO, INVBUF, OA, SIMPLE and SEQ), with the flow's don't-use list and its tie cells, so the cell set is the one the flow uses with `ASAP7_USE_VT=LVT`. The bench then writes the mapped netlist twice from Yosys's JSON, every bit a net of its own:

- `gl.spice`, a subcircuit of kit cell instances in the pin order of the kit's `.sp` netlist (the `.cdl` order differs, for example `A VDD VSS Y` against `VSS VDD A Y` for INVx1), with 0.15 fF·cscale·wire_scale on every net. The cells are capacitance-only copies made by `tools/kitcells.py` for exactly the cells used.
- `gl.v`, the same netlist in Verilog, which Icarus runs with functional models that Yosys writes from the same Liberty files.

Reaching lock from reset takes about 500 divided cycles (bias wait, preset, band search and the 64-sample lock count), far too many for a transistor run. `tb/power_lock_tb.sv` therefore runs `gl.v` from reset with the inputs of lock: range code 01 and 11 in turn (S8 toggles every divided cycle, as it does at its decision point), S12 high, S4, S6, EARLY, LATE and both comparators low, and the register port idle. Once LOCK is set and 16 more cycles have passed, it dumps every net at a falling clock edge and for the cycles that follow. The SPICE deck `benches/power_logic.sp` starts from that dump: every net gets its gate-level value by `.ic`, and every flop gets its master, slave and internal clock nodes set to match. The transient skips the operating point (`uic`), because the operating point of the roughly 6,000 devices did not finish in ten minutes. Nodes inside the gates start at 0 V and settle within 0.3 ns, so the run averages from 0.4 ns. The clock is a 400 MHz source behind 200 Ω onto 3 fF with 20 ps edges, and the other inputs come through 1 kΩ onto 3 fF. The band, PRESET, PUMP_EN and EN_V outputs carry 3 fF, and the rest 1 fF.

In the power row's run line V's channel is off, as it is after reset: its DET_V and comparator inputs are low, PRESET_V stays high and EN_V low. Before each rising clock edge, the bench reads every flop's QN and the outputs LOCK, PUMP_EN, PRESET, BAND, SEARCH_FAIL, LOCK_V, PUMP_EN_V, PRESET_V, SEARCH_FAIL_V and EN_V in the SPICE run and compares them with the gate-level run at the same time. Any difference, or a cycle without LOCK and PUMP_EN, fails the bench. The power is the mean over two divided cycles from 0.4 ns (S8 repeats every two), and the run stops at 5.4 ns, so the states are checked before two rising edges.

## Line V on

The second pair is the same IP deck with `vernier` = 1 and the logic deck from the state with both lines locked. `tb/power_lock_tb.sv`, run with `VERNIER=1`, writes CTRL = 0x14 (drift_en and vernier_en) four cycles after reset, once the reset synchronizer has let go, and gives line V's DET_V the main line's inputs of lock. It dumps the state once LOCK and LOCK_V are both set, and `benches/power_logic.sp` drives line V's inputs the same way when its `vernier` parameter is 1. The bench then also requires LOCK_V and PUMP_EN_V in every cycle it checks.

`vernier_total_uw` is `ip_loop_uw` plus `logic_v_uw`.

## Results

Schematic, from `signoff sim signoff/dll.toml power --corner tt` on 4c03c3d (2026-12-24), one thread on a shared machine. With line V off the IP draws 542.29 µW (`total_uw`, the power row, limit 1000 µW): its transistors 449.75 µW and the logic 92.54 µW. With line V on it draws 812.33 µW (`vernier_total_uw`): the transistors 718.07 µW and the logic 94.26 µW. The main line was in lock in both runs, in band 0 from 0.3069 V and ending at 0.3072 V, with every e_k within 1.03 ps (off) and 1.11 ps (on). Line V, when on, was in band 1 from 0.3199 V and ended at 0.3211 V with every e_k within 2.96 ps (mean 2.86 ps). With line V off, its taps had no edge in the window, and no comparator fired in either run. The blocks add up to the supply within 0.014 %. All 362 levels checked in each logic run agree with the gate-level run, EN_V, LOCK_V and PUMP_EN_V included.

| Block (µW) | Line V off | Line V on |
|---|---|---|
| input buffer and dummy | 10.31 | 10.51 |
| cells | 107.25 | 107.26 |
| phase buffers | 104.55 | 104.55 |
| detector buffers | 31.21 | 31.21 |
| pump, clamp and bias (with the replica) | 103.84 | 103.84 |
| PFD and sampler | 23.89 | 23.90 |
| div4 (with retime) | 3.70 | 3.70 |
| comparators | 5.14 | 5.14 |
| line V's clock gate | 0.21 | 3.12 |
| line V's dummy, cells and load cell | 0.04 | 119.77 |
| line V's phase buffers | 0.03 | 99.00 |
| line V's detector buffers | 0.01 | 29.17 |
| line V's pump, clamp and replica | 54.29 | 44.77 |
| line V's PFD and sampler | 0.02 | 23.95 |
| line V's retime flops and divider | 0.01 | 3.05 |
| line V's comparators | 5.31 | 5.18 |
| IP (`loop_uw`, `ip_loop_uw`) | 449.75 | 718.07 |
| logic (`logic_uw`, `logic_v_uw`) | 92.54 | 94.26 |
| **total** (`total_uw`, `vernier_total_uw`; limit 1000) | **542.29** | **812.33** |

With line V off, its channel draws 59.9 µW, nearly all of it static. Its replica takes 24.4 µW of that, because VC_V sits at VMIDV (0.349 V) where the replica's current is larger than at the 0.321 V of lock (15.1 µW), and its pump, clamp and trim amplifier take 29.9 µW either way. Line V's comparators run on the main CLK_DIV4 and keep deciding. The gate itself draws 0.21 µW while shut, and its clock inverter and enable flop still follow CK. The main core is as it was with line V on, except the input buffer, which loses 0.2 µW of line V's dummy cell, PFD and divider when they stop behind the gate.

Against the power row's earlier figure of 481.36 µW, from the main core's deck without line V (on f1662d1), the IP with line V off adds 60.9 µW. Line V's channel brings 59.9 µW, the input buffer 1.21 µW for the gate's clock pins and the dummy load that stands in for line V's old clock pins on CK (below), and the main divider 0.35 µW for line V's comparators. The main pump and bias read 0.43 µW lower, as they did in the earlier IP run, and the logic 0.07 µW lower. Against the earlier vernier_power of 809.61 µW, the IP with line V on rises by 2.72 µW, mostly the gate's 3.12 µW less the input buffer's 0.26 µW and the logic's 0.19 µW, whose netlist changed with the new `en_v` output (919 cells against 927). Line V on adds 270.0 µW to the IP with it off.

Note that the gate keeps the CK load close to what it was: line V's dummy cell, PFD and divider had 36 fins of gate on CK, and the gate's own clock pins and a dummy load of 8 + 8 fins make up the same (the vernier page, Clock gate). So the main line's tap 0 moves by less than 0.1 ps between the IP before and after the gate.

### Earlier figures

These come from the bench before line V's clock gate, when the power row came from the main core's own deck (`benches/power.sp`, since removed), which held no line V. With line V on, `signoff sim signoff/dll.toml power --corner tt` on f1662d1 gave `vernier_total_uw` = 809.61 µW at tt (schematic), against the 1000 µW limit: the IP's transistors 715.17 µW and the logic 94.45 µW. In the same run the power row (line V off) reads 481.36 µW, the loop 388.75 µW and the logic 92.61 µW. That is 3.49 µW above the 477.87 µW below, 3.46 µW of it in the pump and bias line (104.27 against 100.81 µW). The bias gained its own VMIDV divider with line V's netlists after that run, which is the likely cause, though we have not checked it alone. Both lines were in lock, the main line in band 0 from 0.3069 V, ending at 0.3072 V with every e_k within 1.09 ps, and line V in band 1 from 0.3199 V, ending at 0.3209 V with every e_k between 2.8 and 2.99 ps. Neither line's comparators fired, and the blocks add up to the supply within 0.006 %. All 360 levels checked in the line V logic run agree with the gate-level run, LOCK_V included.

| Block (µW) | Main core, line V off | IP, line V on |
|---|---|---|
| input buffer and dummy | 9.10 | 10.77 |
| cells | 107.25 | 107.26 |
| phase buffers | 104.56 | 104.55 |
| detector buffers | 31.21 | 31.21 |
| pump, clamp and bias (with the replica) | 104.27 | 103.84 |
| PFD and sampler | 23.89 | 23.90 |
| div4 (with retime) | 3.35 | 3.70 |
| comparators | 5.14 | 5.14 |
| line V's dummy, cells and load cell | | 119.76 |
| line V's phase buffers | | 98.99 |
| line V's detector buffers | | 29.16 |
| line V's pump, clamp and replica | | 44.77 |
| line V's PFD and sampler | | 23.93 |
| line V's retime flops | | 3.05 |
| line V's comparators | | 5.18 |
| loop (`loop_uw`, `ip_loop_uw`) | 388.75 | 715.17 |
| logic (`logic_uw`, `logic_v_uw`) | 92.61 | 94.45 |
| **total** (`total_uw`, `vernier_total_uw`; limit 1000) | **481.36** | **809.61** |

Line V adds 328.3 µW, close to the main core's own clocked blocks, because it is a copy of them. Its cells draw 12 % more than the main line's, since it locks in band 1 where the main line locks in band 0, and its pump line lacks the bias. The main core's input buffer rises by 1.67 µW, the charge of line V's dummy cell and second divider, and its divider by 0.35 µW, because CLK_DIV4 also clocks line V's comparators. The logic rises by only 1.9 µW with line V enabled, because its flops' clock power is paid whether line V runs or not. Line V's channel was then clocked whenever the core clock ran, so with line V off its cells, buffers, sampler and divider still switched with VC held at VMIDV, and the power row (the main core alone) did not count them. The clock gate ended that (Results above).

With line V's clock gate, the pump's shaping leg and the halved dividers together, CI's run on a clean clone of 5f9bcc3 (2026-12-24, 580 CPU-s) gives `total_uw` = 566.26 µW with line V off and `vernier_total_uw` = 833.52 µW with it on, at tt (schematic). Line V's channel draws 70.1 µW while off, 64.49 µW of it in its pump and replica. The README and the datasheet give the split.

Line V's pump then got sleep switches on its bias (the vernier bench's page, Pump sleep). `signoff sim signoff/dll.toml power --corner tt` on 46771ed (2026-12-24, one thread, schematic) gives `total_uw` = 525.95 µW with line V off and `vernier_total_uw` = 833.52 µW with it on. Line V's pump, sleep switches and replica draw 24.18 µW while off, which is the replica's current with VC_V at VMIDV, against 64.49 µW before, and 52.06 µW while on, as before. Every other block reads as in CI's run on 5f9bcc3 to within 0.01 µW.

On the tree before line V's clock gate, with the pump's shaping leg and the bias's halved dividers, the same command (2026-12-24, 497 CPU-s) gives `total_uw` = 494.89 µW and `vernier_total_uw` = 830.79 µW at tt (schematic). The main pump, clamp and bias line went from 104.27 to 117.73 µW, and line V's pump, clamp and replica from 44.77 to 52.06 µW, which is the leg's 14.7 µA a pump and the dividers' extra 10 µA. Every other block moved by under 0.1 µW, the main line locked in band 0 from 0.3069 V to 0.3073 V with every e_k within 1.12 ps, and the logic still reads 92.61 µW. The pump and bias line is now 18 % over its 100 µW budget line, which the total's 505 µW of room absorbs.

The figures below are from earlier runs. With line V's channel in the logic (two channels, line V off), `signoff sim signoff/dll.toml power --corner tt` gave 477.87 µW in all at tt: the loop 385.28 µW and the logic 92.59 µW, which is 19.4 % of the total and within its 120 µW budget line. The loop was in lock in band 0, preset to 0.3069 V and ending at 0.3072 V, with every e_k within 1 ps and neither comparator firing. Its blocks read 9.10 (input buffer and dummy), 107.25 (cells), 104.56 (phase buffers), 31.21 (detector buffers), 100.81 (pump, clamp and bias), 23.89 (PFD and sampler), 3.35 (div4) and 5.14 µW (comparators), with a split residual of 0.008 %. The logic maps onto 927 cells with 169 flops, reaches LOCK 499 cycles after reset in Icarus as before, and all 540 levels checked (169 flops and 11 outputs in each of three cycles) agree with the gate-level run. The logic's power went from 48.95 to 92.59 µW because line V's channel doubles the flops on the clock, and its flops burn clock power even while line V is off. Its transient took 190 s against 94 s, and the bench 336 CPU-s against 184 s on e923bfb's CI run.

The figures below are from the logic with the main channel alone. They are schematic figures at tt (0.70 V, 25 C), from `signoff sim signoff/dll.toml power --corner tt` on the trial delay cell with ideal load capacitors (not kept, see the line bench's page), and, for the earlier cell with MOS loads, the same run and the same with `-D wire_scale=2` added. The doubled-wire run has not been repeated on the new cell.

The columns are the wire loads as drawn (`wire_scale` 1) and doubled for the margin report (`-D wire_scale=2`). The budget column is the power budget of the architecture (ishphaselock architecture, Budgets).

| Figure (µW) | Budget | tt | tt, MOS loads | tt, MOS loads, wires doubled |
|---|---|---|---|---|
| input buffer and dummy | 40 | 9.43 | 9.10 | 9.95 |
| cells (16 and the load cell) | 330 | 112.36 | 107.28 | 117.06 |
| phase buffers | 150 | 104.63 | 104.58 | 108.15 |
| detector buffers | 40 | 31.20 | 31.22 | 35.76 |
| pump, clamp and bias (with the replica) | 100 | 103.52 | 97.11 | 101.71 |
| PFD and sampler | 50 (with retime) | 23.41 | 23.28 | 28.29 |
| div4 (with retime) | 30 | 3.35 | 3.35 | 4.19 |
| comparators | 10 | 5.17 | 5.15 | 5.45 |
| loop, `loop_uw` | 750 | 393.11 | 381.04 | 410.52 |
| logic, `logic_uw` | 120 | 48.95 | 48.94 | 49.02 |
| **`total_uw`** (limit 1000) | 870 | **442.06** | **429.99** | **459.54** |

On the new cell the loop ran in band 0 with VC preset to 0.3157 V and ended at 0.3175 V, in lock by the bench's test but with every e_k within 6.01 ps (mean 5.38 ps), against 1.33 ps on the earlier cell. The preset comes from the fitted ln D between the line probes, and the loop moved VC up by 1.8 mV over the 7.5 ns, so the preset sat below D = T (the spacing bench trims to 0.3183 V at tt). We have not looked into why the fit is further off on the new cell. The pump and bias figure (103.5 µW) is over its 100 µW budget line, which the total leaves room for.

Both runs were in lock. The loop ran in band 0 with VC preset to 0.3069 V (0.3232 V with doubled wires) and ended at 0.3072 V (0.3237 V), with every e_k in the window within 1.33 ps (0.85 ps) and neither comparator firing. The block figures add up to the supply's within 0.009 % (`split_residual_pct`). The logic maps onto 487 cells with 89 flops (DFFASRHQNx1, every register has an asynchronous reset) and reaches LOCK 499 cycles after reset in Icarus. In SPICE all 288 levels checked (89 flops and 7 outputs in each of three cycles) agree with the gate-level run.

Each block's figure is what its own VDD terminals draw. That includes charging whatever it drives, not its own input pins, so the input buffer pays for the clock pins of the dummy cell, the PFD and the divider, and each phase buffer for its fitted flop load. This is why div4 reads only 3.4 µW. The pump and bias figure is nearly all static, because its current never falls below 95.3 µW in the window. Of the 97.1 µW at tt the bias takes 59.6, the pump with its clamp 25.9 and the replica 11.6. It is the one line that uses almost its whole budget, and with doubled wires it is 1.7 µW over. The logic's 49 µW is mostly its clock: in lock the only data that moves is S8 through the input register, and the two cycles differ by 0.3 µW with S8 high and low.

## Run time

The bench prints the time of each run and of itself. The line probes before the transients print `probe_wall_s`, and the logic runs' figures include the synthesis and Icarus. ngspice's own CPU time for each transient is `loop_cpu_s` (the IP with line V off, the main core's deck before the clock gate), `logic_cpu_s`, `ip_cpu_s` and `logic_v_cpu_s`. The IP decks' transients cover 7.5 ns and the logic decks' 5.4 ns.

| Run | Loop run (`loop_wall_s`) | Logic run (`logic_wall_s`) | Whole bench (`bench_cpu_s`) |
|---|---|---|---|
| CI on a clean clone of 59ab10b, eight runs side by side, earlier step control | 191 s | 153 s | 378 s |
| `signoff sim signoff/dll.toml power --corner tt`, present step control, shared machine | 107 s | 88 s | 194 s |

In the second run the transients took 85 s (loop) and 84 s (logic). Its block figures print the same as CI's except two. The PFD and sampler read 23.89 µW against 23.82 µW, and the comparators 5.14 µW against 5.15 µW, a change of 0.01 % across the rounding. The loop reads 385.28 µW against 385.21 µW, the logic 48.94 µW against 48.95 µW with all 288 states matching, and `total_uw` 434.23 µW against 434.16 µW.

Line V on doubles the bench. Run by `signoff sim signoff/dll.toml power --corner tt` on this tree (one thread, a shared machine with two to six other runs), the bench took 690 CPU-s with the logic decks at three cycles and 684 CPU-s after the change below, against 336 CPU-s before line V's rows. Its 300 s budget is exceeded by more than before.

| Run (CPU s) | Main core, or IP with line V off | Logic, line V off | IP, line V on | Logic, line V on | Whole bench |
|---|---|---|---|---|---|
| logic decks over three cycles (7.5 ns) | 98 | 163 | 190 | 188 | 690 |
| logic decks from 0.4 ns over two cycles (5.4 ns) | 86 | 137 | 218 | 177 | 684 |
| the IP with line V off in place of the main core (1414345) | 218 | 157 | 233 | 157 | 828 |
| the same, line V's gate started by `.ic` (4c03c3d) | 154 | 131 | 181 | 124 | 632 |

The IP deck and the second logic deck add about 400 CPU-s. The logic decks used to average the two cycles after a whole start-up cycle, which they now replace by 0.4 ns. On the three-cycle records of both logic runs, the mean from 0.4 to 5.4 ns read 0.04 % and 0.12 % under the mean from 2.5 to 7.5 ns. The window's start moves the mean by up to 0.5 % anywhere from 0.3 to 1.0 ns, which is the resolution of a run with an 80 ps limit, and the new runs agree with the old ones within 0.03 % (92.61 against 92.59 µW, 94.45 against 94.48 µW). The logic decks now take 385 and 394 time points instead of 491 and 501, 22 % fewer. Their CPU fell from 163 to 137 s and from 188 to 177 s, though the two runs were not side by side, and the whole bench did not get cheaper in this pair because the IP deck ran slower on the busier machine.

With the clock gate the power row comes from the IP deck with line V off, which takes the main core deck's place rather than adding a third deck. It is the larger deck, so the bench took 828 CPU-s on 1414345 (`signoff sim signoff/dll.toml power --corner tt`, one thread, a shared machine with three other runs), 144 s more than before, and 632 CPU-s on 4c03c3d on a quieter machine, where the IP deck with line V off took 154 s against the main core deck's 86 s. Keeping the main core's deck for the power row would have kept those seconds, but the row would then leave out the 59.9 µW that line V's channel draws whenever the IP is powered.

Averaging one divided cycle instead of two saved about 40 s. In a longer run by hand at tt, two successive divided cycles of the loop agreed within 0.02 %, and four cycles of the logic within 0.6 %.

### Step control

The figures below are from hand runs of both decks at tt on one thread, two at a time on a shared machine, so CPU seconds only compare within a pair. Time points and Newton iterations are ngspice's own counts.

The loop deck now runs at ngspice's default charge tolerance with a 2.5 ps limit (see the loop bench's page). Run side by side with this deck's earlier 0.01 fC and 12.5 ps, those settings took 56 % of the CPU (78 s against 139 s), and the loop's supply power moved by 0.09 %, but the PFD and sampler read 0.66 % high. Two finer runs agree with the earlier figure within 0.03 %, so the 2.5 ps step is what moves it. The difference is spread over most of the PFD's and sampler's switching devices, most of them 0.5 to 2 % high, and these blocks have the fastest edges in the loop. With a 2 ps limit every block is within 0.31 % of the earlier run, and the pair took 104 s against 158 s (0.66). That is the deck's setting now.

| Loop deck settings | Time points accepted (rejected) | Newton iterations | PFD and sampler (µW) | Loop supply (µW) | Worst e_k (ps) |
|---|---|---|---|---|---|
| 0.01 fC, 12.5 ps (before) | 4,571 (1,667) | 21,165 | 23.82 | 385.21 | 0.98 |
| default, 2 ps (kept) | 3,909 (0) | 13,450 | 23.89 | 385.29 | 1.00 |
| default, 2.5 ps (the loop deck's) | 3,165 (0) | 11,709 | 23.98 | 385.56 | 1.11 |
| 0.1 fC, 2.5 ps | 3,272 (204) | 12,688 | 23.93 | 385.51 | 1.14 |
| gear, default, 2.5 ps | 3,165 (0) | 12,143 | 24.26 | 386.95 | 1.70 |
| 0.01 fC, 2.5 ps (finer) | 4,738 (1,416) | 20,661 | 23.82 | 385.18 | 0.96 |
| default, 1.25 ps (finer) | 6,164 (0) | 19,620 | 23.82 | 384.96 | 0.98 |

The other blocks of the kept run are within 0.006 µW of the earlier run's, and the split residual is 0.008 % against 0.011 %.

The logic run is slow because of its size, not its step. Its 6,242 BSIM-CMG devices take about 47 ms a Newton iteration, 89 % of it in loading the devices, and the earlier deck needed only 837 time points with about three iterations each. The kit copies' 55,658 coupling capacitors cost nothing we could measure: merged where they are in parallel (12,158 left), the run took the same iterations and time. The deck already saves only the 98 vectors the bench reads (the `.save` lines that come with the state), so `wrdata all` writes just those.

The default charge tolerance fails on this deck. The step collapses 12 ps in, while the gates' inner nodes settle from 0 V, at limits of 5, 10 and 20 ps, and also with `rshunt=1e9`, which in any case adds 3.3 µW of its own current. From a settled start (every node taken from an earlier run at 0.4 ns) it collapses at the first clock edge. At 2.5 ps it runs, but with about four times the points and 2.8 times the iterations. With the charge tolerance the truncation error sets the step at every edge, and the limit only acts where nothing switches. We raised it from 20 to 80 ps, which saves a fifth of the iterations and leaves the states and the power as they were. Side by side the two took 94 s against 117 s (0.80). Longer limits saved little more.

| Logic deck settings | Time points accepted (rejected) | Newton iterations | `logic_uw` | States checked (mismatches) |
|---|---|---|---|---|
| 0.01 fC, 20 ps (before) | 730 (107) | 2,546 | 48.95 | 288 (0) |
| 0.01 fC, 40 ps | 565 (105) | 2,201 | 48.93 | 288 (0) |
| 0.01 fC, 80 ps (kept) | 488 (106) | 2,029 | 48.94 | 288 (0) |
| 0.01 fC, 160 ps | 457 (105) | 2,046 | 48.97 | 288 (0) |
| 0.01 fC, 320 ps | 436 (107) | 1,885 | 48.98 | 288 (0) |
| 0.01 fC, 20 ps, `rshunt=1e9` | 729 (109) | 2,540 | 52.22 | 288 (0) |
| 0.01 fC, 20 ps, parallel capacitors merged | 727 (115) | 2,560 | 48.94 | 288 (0) |
| default, 2.5 ps | 3,068 (2) | 7,029 | 48.75 | 288 (0) |
| default, 5, 10 or 20 ps, and 20 ps with `rshunt=1e9` | stopped at 11.7 to 12.6 ps | | | |
| settled start, 0.01 fC, 80 ps | 408 (80) | 1,706 | 48.94 | 288 (0) |
| settled start, default, 20 ps | stopped at 1.30 ns | | | |

The start from `uic` is the largest cost left in the logic run. In its first 0.3 ns the glitches from the inner nodes run through the logic while the flops' masters are transparent, and the settled start shows what that costs: about 320 of the 2,029 iterations. Setting the kit cells' inner nodes from their logic levels would save most of it, but we have not done that.
