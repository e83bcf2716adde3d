#!/usr/bin/env python3
"""Open line at the usable window's ends, every band: delay range, band overlap, delay gain."""
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from ishphaselock import measure, spice  # noqa: E402
import crossing  # noqa: E402

DECK = Path(__file__).resolve().parent / "line.sp"
FAST_PERIOD = 625e-12
SLOW_PERIOD = 1000e-12
SLOW_BANDS = 4          # bands 4 to 7 at 1.0 GHz (band 6 at ss and 0 C swallows pulses at 1.6 GHz)
PULL_IN = 0.0075        # pull_in_mv = 7.42 at ss, doc/bench-vc_window.md
MAX_STEP = 5e-12        # trap at 5 ps reads D at most 1 % long against a 1 ps run
LONGEST = 3.5e-9        # above any line delay; the run stops at tap 16's second edge anyway
TAPS = [f"v(xline.t{k})" for k in range(17)]


def window(corner):
    """Usable VC window (slow end, fast end): VLO and VHI pulled in."""
    return 0.42 * corner.vdd + PULL_IN, 0.58 * corner.vdd - PULL_IN


def period_for(band):
    return SLOW_PERIOD if band >= SLOW_BANDS else FAST_PERIOD


def corner_include(corner, workdir):
    """Models, corner parameters and every netlist the deck needs, as line_corner.inc."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text = (corner.header_lines() + f".include {spice.KIT_NETLIST}\n"
            + corner.cell_lines() + f".include {spice.ROOT / 'spice' / 'line.spice'}\n")
    (workdir / "line_corner.inc").write_text(text)


def point(corner, band, vc, period, cload, workdir, name, flops=False):
    """Line delay D (s) and supply power (W) at one band and VC, from tap 0 to tap 16.

    The run starts from the operating point and stops at tap 16's second rising edge. The
    first edge through a line at rest is slow, so D is read on a later one.
    """
    workdir = Path(workdir)
    corner_include(corner, workdir)
    (workdir / "line_point.inc").write_text(
        f".param band={band:d} vc={vc:.5f} period={period:.5e} cload={cload:.5e}\n"
        f".param flops={int(bool(flops))} stop={2 * period + LONGEST:.5e} maxstep={MAX_STEP:.3e}\n")
    spice.run(DECK.read_text(), workdir, name)
    (workdir / "line.txt").replace(workdir / f"{name}.txt")
    data = measure.read_wrdata(workdir / f"{name}.txt", TAPS + ["i(vdd)"])
    half = corner.vdd / 2
    taps = [measure.crossings(data["time"], data[tap], half, "rise") for tap in TAPS]
    delay = traced_delay(taps, period / 2)
    end = data["time"][-1]
    inside = data["time"] >= end - period
    current = np.trapezoid(data["i(vdd)"][inside], data["time"][inside]) / period
    return delay, -current * corner.vdd


def traced_delay(taps, limit):
    """Delay of tap 16's last rising edge, traced back through every tap to tap 0.

    A line started from rest can lose its first pulse, so edges are not paired by count.
    Each step back takes the latest edge of the tap before, which must lie within limit.
    The edge traced must not be tap 0's first, which entered a line at rest.
    """
    if len(taps) < 2:
        raise ValueError("need at least two taps")
    edge = _last_edge(taps[-1], len(taps) - 1)
    for index in range(len(taps) - 2, -1, -1):
        before = np.asarray(taps[index], dtype=float)
        before = before[before < edge]
        if before.size == 0 or not edge - before[-1] < limit:
            raise ValueError(f"tap {index + 1}: no edge of tap {index} within {limit:g} before {edge:g}")
        edge_before = before[-1]
        if index == 0 and before.size < 2:
            raise ValueError("tap 16's last edge came from tap 0's first, which entered a line at rest")
        edge = edge_before
    return float(_last_edge(taps[-1], len(taps) - 1) - edge)


def _last_edge(edges, index):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 1 or not np.all(np.isfinite(edges)):
        raise ValueError(f"tap {index}: no rising edge")
    return float(edges[-1])


def probe(corner, segments, period, cload, workdir, name, flops=False):
    """Line delay D (s) and supply power (W) for each (band, VC), each at the period given."""
    delays, powers = [], []
    for index, (band, vc) in enumerate(segments):
        delay, power = point(corner, band, vc, period, cload, workdir, f"{name}_{index}", flops)
        delays.append(delay)
        powers.append(power)
    return delays, powers


def flop_load(corner, flops, here=None):
    """Capacitor (F) standing for the phase buffer's flop pins, 2 fF and its wire.

    The model bench's fit, so that every bench carries the same load. With one real flop on
    every phase buffer it stands for the other seven pins. here: the fit's own run folder.
    """
    import model
    here = Path(here) if here else workdir(corner) / "phase_load"
    model.write_corner(corner, here)
    try:
        return model.flop_load(here, 8 - flops)
    except model.BenchError as error:
        raise spice.SpiceError(str(error)) from None


def workdir(corner):
    if corner.netlist:
        return Path(corner.workdir)
    return spice.ROOT / "build" / "runs" / "line" / f"{corner.name}_{corner.temp:g}"


def measure_bands(corner, cload, here, flops):
    """Every band at both window ends, each band at a period its delay can carry."""
    slow_vc, fast_vc = window(corner)
    fast, slow, power = [], [], None
    for band in range(8):
        period = period_for(band)
        (d_fast, d_slow), powers = probe(corner, [(band, fast_vc), (band, slow_vc)], period,
                                         cload, here, f"band{band}", flops)
        fast.append(d_fast)
        slow.append(d_slow)
        if band == 0:
            power = powers[0]
    return np.array(fast), np.array(slow), power


def tuning_plot(path, steps=4):
    """Delay against VC for every band at tt, across VLO..VHI."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner = spice.Corner.named("tt")
    here = workdir(corner) / "tuning"
    cload = flop_load(corner, 0)
    voltages = np.linspace(0.42 * corner.vdd, 0.58 * corner.vdd, steps)
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=90)
    for band in range(8):
        delays, _ = probe(corner, [(band, vc) for vc in voltages], period_for(band), cload, here,
                          f"tuning{band}")
        axes.plot(voltages, np.array(delays) * 1e12, "o-", ms=3, label=f"band {band}")
    for level in (625, 1000):
        axes.axhline(level, color="grey", lw=0.6, ls=":")
    axes.set_xlabel("VC (V)")
    axes.set_ylabel("line delay D (ps)")
    axes.set_title("Line tuning, tt 0.70 V 25 C, schematic")
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def main():
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="tt, ss, ff or a crossing, outside signoff")
    parser.add_argument("--temp", type=float, help="junction temperature outside signoff (C)")
    parser.add_argument("--flops", action="store_true",
                        help="one real kit flop on every phase buffer, the fitted capacitor for the rest")
    parser.add_argument("--plot", help="draw the tuning curves at tt to this PNG instead")
    args = parser.parse_args()
    if args.plot:
        tuning_plot(args.plot)
        return
    began = time.time()
    if "SIGNOFF_CORNER" in os.environ:
        corner = spice.Corner.from_env()
    else:
        corner = crossing.corner(args.corner)
        if args.temp is not None:
            corner.temp = args.temp
    here = workdir(corner)
    slow_vc, fast_vc = window(corner)
    cload = flop_load(corner, 1 if args.flops else 0)
    fast, slow, power = measure_bands(corner, cload, here, args.flops)
    overlap, pair = measure.band_overlap(fast, slow)

    print(f"flop_load_ff = {cload * 1e15:.3f}")
    print(f"vc_fast_v = {fast_vc:.4f}")
    print(f"vc_slow_v = {slow_vc:.4f}")
    print(f"fastest_ps = {fast[0] * 1e12:.2f}")
    print(f"slowest_ps = {slow[7] * 1e12:.2f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"overlap_band = {pair}")
    for band in range(8):
        gain = math.log(slow[band] / fast[band]) / (fast_vc - slow_vc)
        print(f"gain_b{band}_per_v = {gain:.3f}")
    for band in range(8):
        print(f"d_fast_b{band}_ps = {fast[band] * 1e12:.2f}")
        print(f"d_slow_b{band}_ps = {slow[band] * 1e12:.2f}")
    print(f"power_b0_fast_uw = {power * 1e6:.1f}")
    print(f"run_s = {time.time() - began:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        print(f"line: {error}", file=sys.stderr)
        sys.exit(1)
