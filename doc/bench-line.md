# Delay line bench

The line is a dummy cell, sixteen delay cells and a load cell, all the same `delay_cell`, with one
`vcp_gen` replica for the PMOS starving gates. Each cell is two current-starved inverters. The
starving devices (36 fins, l = 160 nm) take VC on the NMOS side and VCP on the PMOS side, and a
floor device of 20 fins (l = 40 nm) on each side mirrors the bias outputs VBNX and VBPX, so every
stage keeps 50 uA at tt whatever VC does. The floor lowers the delay gain and bounds the slow
end. Three binary-weighted load capacitors (1.5, 3 and 6 fF, times `cscale`) hang on each stage
output through NMOS switches driven by B0 to B2.

| Device | Fins | l | Reason |
|---|---|---|---|
| starving NMOS and PMOS | 36 | 160 nm | spacing mismatch; the long channel sets 39 ps a cell without a fixed load |
| floor NMOS and PMOS | 20 | 40 nm | 50 uA floor, about half the stage current at mid-window |
| switching NMOS and PMOS | 16 | 20 nm | mismatch, and little degeneration so each band keeps a 30 % span |
| load switches | 2, 4, 8 | 20 nm | on-resistance well below the load's reactance |
| replica (`vcp_gen`) | 36 | 160 nm | a full copy of one starving pair, so VCP settles in about 1 ns |

We started with 40 nm starving devices. At 36 fins they were fast enough (15 ps a cell) that band 0
needed a fixed capacitor, which scales with `cscale` and widened the corner spread of the fast end.
The long channel gives the delay from the devices themselves.

## How the bench works

`benches/line.py` (`make line CORNER=tt`, and signoff's bench `line` at 0 and 105 C) first fits
the phase-buffer load: one phase buffer driving eight real `DFFHQNx1_ASAP7_75t_L` clock pins and
2 fF against one driving a capacitor (`benches/buffers.py`). It then runs the line with the real
`bias` (EN = 1) and `inbuf`, driven by a 20 ps pulse through two kit `INVx2_ASAP7_75t_L`, with
one real flop and the fitted capacitor for seven more pins and 2 fF on every phase buffer. One
transient steps band and VC every six periods, ramping VC over two periods so VCP can follow it,
and reads D from tap 0 to tap 16 over the last two periods. Edges are paired by count from the
start, and `check_chain` refuses the run if any tap lost or gained a pulse. A first segment at the
fastest setting lets the line start from rest. Band 7's slow end is run again at 1.0 GHz.

The window ends are VLO + 20 mV and VHI - 20 mV. The 20 mV pull-in covers the comparators'
estimated 3 sigma offset and kickback (11.7 mV at tt, `make vc-window-bench`).

## Results

Schematic, tt, 25 C, `.venv/bin/python benches/line.py --corner tt`, 1458 s on one thread.

| Figure | Value |
|---|---|
| flop_load_ff (7 pins + 2 fF) | 4.42 fF |
| fastest_ps (band 0, VC 0.386 V, 1.6 GHz) | 310.0 ps |
| slowest_ps (band 7, VC 0.314 V, 1.0 GHz) | 2095.2 ps |
| overlap_pct (least, bands 0 and 1) | 26.4 % |
| deck supply power, band 0 at the fast end | 390 uW (line, buffers, 18 flops, bias, inbuf) |

| Band | D at VC 0.386 V (ps) | D at VC 0.314 V (ps) | gain (/V) |
|---|---|---|---|
| 0 | 310.0 | 480.0 | 6.07 |
| 1 | 435.1 | 681.1 | 6.22 |
| 2 | 590.0 | 915.2 | 6.10 |
| 3 | 733.1 | 1121.5 | 5.90 |
| 4 | 912.5 | 1380.6 | 5.75 |
| 5 | 1064.0 | 1600.2 | 5.67 |
| 6 | 1237.6 | 1804.1 | 5.23 |
| 7 | 1397.2 | 2068.6 | 5.45 |

The delay gain is about twice the plan's 3 /V. With binary-weighted loads each band step adds the
same number of picoseconds, so the step from band 0 to band 1 is the largest ratio (about 1.4).
A band must span more than that step for the two to overlap, which over a 72 mV window needs a gain
above about 4.2 /V. We kept the higher gain, and the loop's bandwidth follows it.

ss and ff, at 0 and 105 C, are run by signoff's `line` bench in CI; their figures are in the
README's results table once recorded.
