#!/usr/bin/env python3
"""Testbench for the divide-by-4 and its retime flops."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ishphaselock import corners, measure, spice  # noqa: E402

EDGE = 20e-12
START = 100e-12
FLOP = "DFFHQNx1_ASAP7_75t_L"
SAMPLED = ["S4", "S6", "S8", "S12", "EARLY", "LATE"]
WIRE = "{0.15f*cscale*wire_scale}"

# a sampler output settles this long after a rising CLK edge (tap 0 lag plus clock to output)
SAMPLER_UPDATE = 120e-12


def deck_head(corner, title, cells):
    lines = [f"* {title}", corner.header_lines().rstrip(),
             f".include {spice.KIT_NETLIST}"]
    if corner.netlist:
        lines.append(f".include {corner.netlist}")
    else:
        for cell in cells:
            path = spice.ROOT / "build" / "netlist" / f"{cell}.spice"
            if not path.exists():
                raise spice.SpiceError(f"missing netlist {path}: run make netlists")
            lines.append(f".include {path}")
    lines += [".options method=trap klu", "VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    return lines


def run_waves(corner, lines, block, name, stop, nodes, start_cold=False):
    """Run a transient and return time and node voltages read back from wrdata."""
    workdir = (corner.workdir / block) if corner.netlist else \
        spice.ROOT / "build" / "runs" / block / corner.name
    table = f"{name}.txt"
    lines = lines + [".control", "set wr_singlescale", "set wr_vecnames",
                     f"tran 1p {stop:.5g} 0 1p" + (" uic" if start_cold else ""),
                     "wrdata " + table + " " + " ".join(f"v({node})" for node in nodes),
                     ".endc", ".end", ""]
    spice.run("\n".join(lines), workdir, name)
    path = Path(workdir) / table
    if not path.exists():
        raise spice.SpiceError(f"{name}: no waveform table")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(nodes) + 1 or data[-1, 0] < 0.99 * stop:
        raise spice.SpiceError(f"{name}: transient stopped short")
    return data[:, 0], {node: data[:, index + 1] for index, node in enumerate(nodes)}


def crossings(time, wave, level, rising=True):
    return measure.crossings(time, wave, level, "rise" if rising else "fall")


def level_at(time, wave, when, vdd):
    return int(np.interp(when, time, wave) > vdd / 2)


def clock_source(period, duty=0.5, name="CLK"):
    width = duty * period - EDGE
    return [f"VCLK {name}_SRC 0 PULSE(0 {{vdd}} {START:.4g} {EDGE:.3g} {EDGE:.3g} "
            f"{width:.5g} {period:.5g})",
            f"XCLKA VSS VDD {name}_SRC {name}_B INVx2_ASAP7_75t_L",
            f"XCLKB VSS VDD {name}_B {name} INVx2_ASAP7_75t_L"]


def div4_run(corner, frequency, tag=None):
    period = 1.0 / frequency
    release = START + 3.25 * period
    stop = START + 27 * period
    tag = tag or f"div4_{frequency / 1e9:g}".replace(".", "p")

    lines = deck_head(corner, f"div4 at {frequency / 1e9:g} GHz", ["div4"])
    lines += clock_source(period)
    lines += [f"VRST RST_SRC 0 PULSE(0 {{vdd}} {release:.5g} {EDGE:.3g} {EDGE:.3g} 1 2)",
              "XRST VSS VDD RST_SRC RST INVx1_ASAP7_75t_L"]

    # each sampled bit rises and falls on its own cycle, as the sampler would update it
    changes = {}
    for index, name in enumerate(SAMPLED):
        rise = START + (8 + 2 * index) * period + SAMPLER_UPDATE
        fall = START + (18 + index) * period + SAMPLER_UPDATE
        changes[name] = (rise, fall)
        lines += [f"V{name} {name}_SRC 0 PULSE({{vdd}} 0 {rise:.5g} {EDGE:.3g} {EDGE:.3g} "
                  f"{fall - rise - EDGE:.5g} 1)",
                  f"XS{name} VSS VDD {name}_SRC {name} INVx1_ASAP7_75t_L"]

    dets = [f"DET{index}" for index in range(6)]
    lines += ["XDIV VDD VSS CLK RST " + " ".join(SAMPLED) + " CLK_DIV4 " + " ".join(dets) + " div4"]

    # logic registers on DET, and the comparators on CLK_DIV4
    lines += [f"XL{index} VSS VDD CLK_DIV4 {det} LQN{index} {FLOP}" for index, det in enumerate(dets)]
    lines += ["CCMP CLK_DIV4 0 {3f*cscale}"]
    for net in ["CLK", "RST", "CLK_DIV4"] + SAMPLED + dets:
        lines.append(f"CW{net} {net} 0 {WIRE}")

    nodes = ["CLK", "RST", "CLK_DIV4"] + SAMPLED + dets
    time, wave = run_waves(corner, lines, "div4", tag, stop, nodes)
    vdd = corner.vdd
    half = vdd / 2

    clock_rise = crossings(time, wave["CLK"], half, True)
    clock_fall = crossings(time, wave["CLK"], half, False)
    div_rise = crossings(time, wave["CLK_DIV4"], half, True)
    div_fall = crossings(time, wave["CLK_DIV4"], half, False)
    held = time < release
    reset_ok = bool(np.all(wave["CLK_DIV4"][held & (time > START + period)] < half))
    if len(div_rise) < 6 or len(div_fall) < 5:
        raise spice.SpiceError(f"{tag}: CLK_DIV4 does not toggle")

    # the first rise follows the reset release, not a clock edge
    div_rise = div_rise[1:]
    periods = np.diff(div_rise)
    ratio = float(np.mean(periods) / period)
    ratio_ok = bool(np.all(np.abs(periods / period - 4) < 0.02))
    high = [fall - rise for rise, fall in zip(div_rise, div_fall[div_fall > div_rise[0]])]
    duty = float(np.mean(high) / np.mean(periods))
    lag_rise = [edge - clock_rise[clock_rise < edge][-1] for edge in div_rise]
    lag_fall = [edge - clock_fall[clock_fall < edge][-1] for edge in div_rise]

    # DET must take each bit's value at a CLK_DIV4 rise and hold it to the next
    misses, delays = 0, []
    for edge, following in zip(div_rise[:-1], div_rise[1:]):
        for index, name in enumerate(SAMPLED):
            want = level_at(time, wave[name], edge, vdd)
            got = level_at(time, wave[dets[index]], following - 5e-12, vdd)
            misses += int(want != got)
            before = level_at(time, wave[dets[index]], edge, vdd)
            if before != want:
                edges = crossings(time, wave[dets[index]], half, bool(want))
                edges = edges[(edges > edge) & (edges < following)]
                if len(edges):
                    delays.append(edges[0] - edge)
    if not delays:
        raise spice.SpiceError(f"{tag}: no DET transition seen")

    # setup and hold of the retime flops against the sampler's update on every CLK rise
    setup = min(edge - (clock_rise[clock_rise < edge][-1] + SAMPLER_UPDATE) for edge in div_rise)
    hold = min((clock_rise[clock_rise > edge][0] + SAMPLER_UPDATE) - edge
               for edge in div_rise if np.any(clock_rise > edge))
    return {"ratio": ratio, "ratio_ok": ratio_ok, "duty_pct": 100 * duty,
            "lag_rise_ps": 1e12 * float(np.mean(lag_rise)),
            "lag_fall_ps": 1e12 * float(np.mean(lag_fall)),
            "det_delay_ps": 1e12 * float(max(delays)), "det_misses": misses,
            "det_edges": len(delays), "reset_ok": reset_ok,
            "setup_ps": 1e12 * setup, "hold_ps": 1e12 * hold,
            "ok": int(ratio_ok and reset_ok and misses == 0 and len(delays) >= 10
                      and max(delays) < period)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss, ff or a crossing (default: signoff's, else tt)")
    args = parser.parse_args()
    corner = corners.corner(args.corner) if args.corner else spice.Corner.from_env()

    failed = False
    for frequency in (1.6e9, 1.0e9):
        tag = f"{frequency / 1e6:.0f}"
        try:
            result = div4_run(corner, frequency)
        except spice.SpiceError as error:
            print(f"div4: {error}", file=sys.stderr)
            failed = True
            continue
        for key in ("ratio", "duty_pct", "lag_rise_ps", "lag_fall_ps", "det_delay_ps",
                    "setup_ps", "hold_ps", "det_misses", "det_edges"):
            print(f"div4_{key}_{tag} = {result[key]:.4g}")
        print(f"div4_reset_ok_{tag} = {int(result['reset_ok'])}")
        print(f"div4_ok_{corner.name}_{tag} = {result['ok']}")
        failed |= not result["ok"]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
