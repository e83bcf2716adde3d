# Logic layout

The control logic (`rtl/dll_ctrl.sv`) is placed and routed by the stock OpenROAD flow scripts on their ASAP7 platform. Our whole setup is `flow/config.mk` and the constraints `flow/dll_ctrl.sdc`. The flow is run as it is installed:

```
make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/runs/flow/bench NUM_CORES=2
```

`$FLOW_HOME` is `/opt/orfs/flow` unless it is set. The flow bench (`benches/flow.py`) runs the same command, with the target `finish`, in its own folder, then checks the routed block and times it at the slow and fast Liberty corners. `make flow` runs the bench by hand, and `make flow-plot` draws the routed block below from that run.

![Routed dll_ctrl](flow_routed.png)

The picture shows the block from the hand run below, with the cells and signal routing (supply nets and fill hidden). The die is 18.0 µm square with a 13.85 µm core. It holds 906 cells and 95.3 µm² of cell area, about half the core. Of those, 89 are flip-flops, 468 are logic gates and inverters, 141 are buffers from timing repair (105 of them for hold), 16 are clock buffers and inverters, 90 are tie cells and 102 are tap cells.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| `ASAP7_USE_VT` | LVT | the cells of the power bench's synthesis (`tools/synth_logic.tcl`) |
| `SYNTH_HDL_FRONTEND` | slang | the RTL is SystemVerilog |
| `CORNER` | WC | synthesis maps at the slow corner |
| `CORNERS`, `SLOW_LIB_FILES`, `FAST_LIB_FILES` | slow fast, the platform's WC and BC NLDM lists | every repair step after synthesis sees both ends |
| `CORE_UTILIZATION`, `CORE_ASPECT_RATIO`, `CORE_MARGIN` | 40 %, 1, 2 µm | a small block with room to route |
| `PLACE_DENSITY` | 0.55 | |
| `HOLD_SLACK_MARGIN` | 20 ps | see below |
| `SETUP_SLACK_MARGIN`, `TNS_END_PERCENT` | 0, 100 | |
| `OR_SEED` | 42 | the detailed router's seed, the only one the flow exposes |
| `NUM_CORES` | 2 | fixed, not taken from the machine |

With ASAP7_USE_VT = LVT the platform's WC list is the `*_LVT_SS_*` Liberty (0.63 V, 100 °C) and the BC list the `*_LVT_FF_*` one (0.77 V, 0 °C). The bench checks that every file it loads is an LVT library.

Hold is repaired to 20 ps rather than zero. The repair before detailed routing works on estimated wires, and the margin keeps the routed block positive at both corners (20.5 ps left at fast).

## Constraints

The SDC is in ps and fF, as the ASAP7 Liberty is. CLK_DIV4 is `clk_div4` at 2500 ps, a quarter of 1.6 GHz, with 20 ps of setup and 10 ps of hold uncertainty and a 20 ps transition at the port. A derate of 0.95 early and 1.05 late is set on cells and on nets. The flow rewrites the SDC after each step, and every rewritten copy keeps it.

Every input except the clock is driven by a `BUFx2_ASAP7_75t_L`. Outputs carry 3 fF, and band and preset carry 10 fF, because they run along all 18 delay cells and to the pump.

| Ports | Delay max / min (ps) | Reason |
|---|---|---|
| det, vc_low, vc_high (in) | 300 / 25 | The divider's retime flops and the window comparators launch on the same CLK_DIV4 edge. The retime flops take 27 to 47 ps (ff to ss). The 300 ps covers a slow comparator decision, and one later still is caught by the logic's own input register. |
| addr, wdata, we (in) | 1000 / 30 | The host logic runs on the CLK_DIV4 we export, and each side gets 40 % of the period. |
| rdata, lock, search_fail, band_move (out) | 1000 / 0 | as above |
| band, preset, pump_en (out) | 1875 / 0 | Nothing samples them on CLK_DIV4. They must settle within one core period at 1.6 GHz (625 ps), well ahead of the PFD's own retiming of pump_en. |
| rst_n (in) | 0, with a 2500 ps maximum delay and no hold check | It is asynchronous and clears only the two synchronizer flops, which absorb its release. |

Port delays count from the clock at the port, because the divider's flops and the host see CLK_DIV4 there, ahead of our clock tree. The tree adds about 40 to 80 ps (fast to slow) at the registers, so the retimed inputs and the register port miss hold until the flow buffers them. Without hold repair (the fault below) all 23 hold misses at slow are on those inputs.

## Testbench

`benches/flow.py` empties its folder, runs the flow's `finish` target there, and then reads what the flow made. Under signoff the folder is `$SIGNOFF_DIR/flow`, and by hand `build/runs/flow/bench`. The bench never writes into the source tree. Any failed step, missing report or line it can't parse ends the run with exit code 2.

`route_violations` adds up four counts. The first is the detailed router's last violation count in its log, or the number of entries in its DRC report if that is larger. The second and third are the nets and pins that break the antenna rule in our own `check_antennas` run on `6_final.odb` (`benches/flow_layout.tcl`). The last is the signal nets with two or more pins and no wire.

Timing runs in one OpenROAD session per corner (`benches/flow_sta.tcl`). Each session loads that corner's Liberty list from the platform, `6_final.odb`, the project's SDC with propagated clocks, and `6_final.spef`, which the flow extracts with the platform's one OpenRCX rule set. `check_setup` must report nothing. `setup_slack_ns` and `hold_slack_ns` are the worst over both corners.

`derate_pct` is measured on four paths at each corner: the worst setup path, the worst hold path, and the worst register-to-register path of each kind, with the launch clock expanded. Each path is reported with the SDC's derate, and then again with the derate set to 1.0. For each path kind, and separately for cell arcs and net arcs, we take one arc and compare its two delays. A late derate reads as derated/plain − 1 and an early one as 1 − derated/plain, so a missing derate reads 0 and a swapped one negative. The figure is the smallest of the eight, printed to 0.1 %.

Note that OpenSTA prints an arc's delay as the difference of two single-precision arrivals, so a 0.05 ps net arc that ends 110 ps into a path carries about 0.014 % of rounding in its ratio. The bench therefore takes, for each kind, the arc with the least rounding for its length and arrival, and refuses one with more than 0.02 %. The register-to-register paths are there because their clock trees hold nets long enough for this, even when the worst hold path runs from a port through abutted hold buffers.

The parsing is tested in `tests/test_flow.py` against reports from a run (`tests/cases/flow/`) and synthetic paths.

## Results

These come from the routed layout with extracted parasitics, from `signoff sim signoff/dll.toml flow --corner tt` (the bench's entry in a copy of the configuration), which took 3 min 3 s on 2 threads, about 2.5 minutes of it in the flow. A run of `.venv/bin/python benches/flow.py` by hand gave the same figures in 3 min 18 s.

| Figure | slow | fast | Row |
|---|---|---|---|
| setup slack (ns) | 0.2033 | 0.3894 | at least 0 |
| hold slack (ns) | 0.0337 | 0.0205 | at least 0 |
| derate applied (%) | 5.0 | 5.0 | at least 5 |
| router violations, antenna nets and pins, unrouted nets | 0, 0, 0, 0 | | at most 0 in all |

The worst setup path at both corners runs from the state register to pump_en, against the 625 ps the analog outputs are given. The worst hold path is addr to rdata at slow and the low-rail counter's own feedback at fast. The detailed router's first pass left 121 violations, and its third none.

## Layout fault

`tests/faults/flow_hold_margin.patch` sets `HOLD_SLACK_MARGIN` to −100 ps. Every hold miss of the block is shallower than that, so repair_timing inserts no hold buffer. With it, `signoff sim ... flow --corner tt` on a patched copy read `hold_slack_ns = -0.0693` (−69.3 ps at slow, −35.2 ps at fast, on det into its input register), so the row flow_hold fails. The other rows still passed. That run took 3 min 13 s.

We first tried a flow given only the slow corner (no `CORNERS` list), which leaves the stock flow repairing that corner alone. Its hold repair at the slow corner carried over, with 27.2 ps left at slow and 13.1 ps at fast, so no row failed.

## What is not checked

- The platform's KLayout deck is not part of the bench. `make flow-drc` runs it on the final GDS of the hand run above (1 min 16 s) and reports 41 markers. 24 of them sit inside the kit's own cells and via definitions (TIEHIx1, DFFASRHQNx1, AO211x2, and the VIA23, VIA45 and via5_6 cells of the grid), and 17 in our top cell, where the router and the power grid draw: 10 M1.S.2, 3 M1.S.6, 2 V1.S.4 and 2 M4.S.5. The router's own rules accept them all. They are not counted in `route_violations`. The platform's own example design (gcd, on its default RVT cells), run through the same flow and deck on this machine, also has a clean router and 41 markers, among them 9 M1.S.2 and 1 V1.S.4 in its top cell and the same five in the grid's via cells.
- LVS is not run.
- Timing uses the two Liberty corners of the platform, which lie outside the project's 0.665 to 0.735 V on voltage and at 100 °C rather than 105 °C, and one extraction, with no separate minimum and maximum RC.
- The port delays are budgets. The comparators' decision time and the host's timing have not been measured.
- The flow's own IR-drop analysis runs but is not judged.
