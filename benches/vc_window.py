#!/usr/bin/env python3
"""Testbench for the VC window comparators: trip points over mismatch seeds, kickback and power."""
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ishphaselock import spice, window_load  # noqa: E402
from ishphaselock.corners import corner as corner_by_name  # noqa: E402

HERE = Path(__file__).resolve().parent
TRIP_DECK = HERE / "vc_window.sp"
KICK_DECK = HERE / "vc_window_kick.sp"
STEADY_DECK = HERE / "vc_window_steady.sp"
SEEDS = tuple(range(1, 11))
SIGMA_ONE_FIN = 15e-3
SIDES = ("lo", "hi")
NUDGE = 10e-3
# one device of each matched pair, low and high comparator, as netlisted
PAIRS = {"input": ("nm3", "nm28"), "latch_n": ("nm5", "nm30"), "latch_p": ("nm7", "nm32"),
         "precharge_out": ("nm9", "nm34"), "precharge_x": ("nm11", "nm36")}
KICK_AT = ("lo", "mid", "hi")
DEVICE = re.compile(r"^(N\w+)\s.*\b[np]mos_lvt\b.*\bnfin=(\d+)", re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def mismatch_cell(netlist):
    """The vc_window subcircuit with delvtrand={dv_NAME} on every transistor, and (name, fins) of each."""
    block = re.search(r"^\.subckt vc_window\b.*?^\.ends\b[^\n]*", netlist, re.M | re.S | re.I)
    if not block:
        raise spice.SpiceError("no subcircuit vc_window in the netlist")
    lines, devices = [], []
    for line in block.group(0).splitlines():
        found = DEVICE.match(line)
        if found:
            if "delvtrand" in line.lower():
                raise spice.SpiceError(f"{found.group(1)} already carries delvtrand")
            name = found.group(1).lower()
            devices.append((name, int(found.group(2))))
            line += f" delvtrand={{dv_{name}}}"
        lines.append(line)
    if not devices:
        raise spice.SpiceError("no transistors in vc_window")
    return "\n".join(lines) + "\n", devices


def draw(seed, devices):
    """delvtrand (V) of each device for one seed, sigma 15 mV / sqrt(nfin); seed None gives zeros."""
    if seed is None:
        return {name: 0.0 for name, _ in devices}
    normal = np.random.default_rng(seed).standard_normal(len(devices))
    return {name: SIGMA_ONE_FIN / math.sqrt(fins) * value
            for (name, fins), value in zip(devices, normal)}


def param_lines(values):
    return "".join(f".param dv_{name}={value:.6e}\n" for name, value in values.items())


def read_values(log, names):
    """The last `name = number` of each name in an ngspice log; a missing or garbled one fails."""
    found = {}
    for name in names:
        hits = re.findall(rf"^{name} = (.*)$", log, re.M)
        if not hits:
            raise spice.SpiceError(f"no {name} in the log")
        words = hits[-1].split()
        if not words or not all(re.fullmatch(NUMBER, word) for word in words):
            raise spice.SpiceError(f"{name} is not a number: {hits[-1]!r}")
        found[name] = [float(word) for word in words]
    return found


def trip_points(log):
    """Trip point and reference (V) of the low and the high comparator from one bisection log."""
    names = ["vlo", "vhi"] + [f"{key}_{side}" for side in SIDES
                              for key in ("trip", "bracketed", "undecided")]
    values = read_values(log, names)
    points = {}
    for side in SIDES:
        if values[f"bracketed_{side}"] != [1.0, 1.0]:
            raise spice.SpiceError(f"{side} comparator trips outside the search span")
        if values[f"undecided_{side}"] != [0.0]:
            raise spice.SpiceError(f"{side} comparator left undecided at the read time")
        points[side] = (values[f"trip_{side}"][0], values[f"v{side}"][0])
    return points


def offsets(points):
    return {side: trip - reference for side, (trip, reference) in points.items()}


def trip_offsets(log):
    """Trip point minus reference (V) of the low and the high comparator from one bisection log."""
    return offsets(trip_points(log))


def steady_shifts(log):
    """Shift (V) of each comparator's steady-state trip point from its static one.

    The log gives, for each delta of VC from the static trip point, the share of decisions
    that read VC low (low comparator) or VC high (high comparator); the shift is the delta
    at which half the decisions read VC above the trip point, interpolated linearly.
    """
    shifts = {}
    for side in SIDES:
        rows = re.findall(rf"^steady_{side}_at = (.*)$", log, re.M)
        points = []
        for row in rows:
            words = row.split()
            if len(words) != 2 or not all(re.fullmatch(NUMBER, word) for word in words):
                raise spice.SpiceError(f"steady_{side}_at is not two numbers: {row!r}")
            delta, share = (float(word) for word in words)
            points.append((delta, share if side == "hi" else 1.0 - share))
        if len(points) < 2:
            raise spice.SpiceError(f"{len(points)} steady-state points for the {side} comparator")
        points.sort()
        for (first, below), (second, above) in zip(points, points[1:]):
            if below < 0.5 <= above:
                shifts[side] = first + (0.5 - below) / (above - below) * (second - first)
                break
        else:
            raise spice.SpiceError(f"{side} comparator's steady-state trip lies outside "
                                   f"{points[0][0] * 1e3:+.2f} to {points[-1][0] * 1e3:+.2f} mV")
    return shifts


def kick_figures(log):
    """Largest kick on VC and at the VC gate (V) over VLO, VMID and VHI, and the power (W) at VMID."""
    names = [f"{key}_{at}" for at in KICK_AT for key in ("kick", "gate_kick", "power")]
    values = {name: value[0] for name, value in read_values(log, names).items()}
    for name, value in values.items():
        if value < 0:
            raise spice.SpiceError(f"{name} is negative ({value:g})")
    return {"kick": max(values[f"kick_{at}"] for at in KICK_AT),
            "gate_kick": max(values[f"gate_kick_{at}"] for at in KICK_AT),
            "power": values["power_mid"]}


def summarize(nominal, seeded, kick, shift=None):
    """Figures in mV from values in V: static nominal offsets {side: v}, seeded offsets
    [{side: v}, ...], the kick, and the steady-state shifts {side: v} if they were run.

    Each comparator's pull-in is its nominal offset (static, plus the steady-state shift)
    plus three times the spread of the seeds about their mean, plus the kick; pull_in_mv
    is the worse comparator.
    """
    if len(seeded) < 2:
        raise ValueError(f"{len(seeded)} seeds, need at least 2")
    figures = {}
    pulls = []
    for side in SIDES:
        offsets = np.array([entry[side] for entry in seeded]) * 1e3
        sigma = float(np.std(offsets, ddof=1))
        if shift is not None:
            figures[f"offset_{side}_static_mv"] = nominal[side] * 1e3
            figures[f"offset_{side}_steady_shift_mv"] = shift[side] * 1e3
            nominal = dict(nominal, **{side: nominal[side] + shift[side]})
        figures[f"offset_{side}_nominal_mv"] = nominal[side] * 1e3
        figures[f"offset_{side}_mean_mv"] = float(np.mean(offsets))
        figures[f"offset_{side}_sigma_mv"] = sigma
        figures[f"offset_{side}_worst_mv"] = float(offsets[np.argmax(np.abs(offsets))])
        pulls.append(abs(nominal[side]) * 1e3 + 3 * sigma + kick * 1e3)
        figures[f"pull_in_{side}_mv"] = pulls[-1]
    figures["kickback_mv"] = kick * 1e3
    figures["pull_in_mv"] = max(pulls)
    return figures


class Bench:
    def __init__(self, corner, runs=None):
        self.corner = corner
        if corner.netlist:
            self.workdir = Path(corner.workdir) / "vc_window"
            source = Path(corner.netlist)
        else:
            self.workdir = Path(runs or spice.ROOT / "build" / "runs" / "vc_window").resolve() / corner.name
            source = spice.ROOT / "build" / "netlist" / "vc_window.spice"
        if not source.exists():
            raise spice.SpiceError(f"missing netlist {source}: run make netlists")
        self.cell, self.devices = mismatch_cell(source.read_text())
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / "cell_mismatch.spice").write_text(self.cell)

    def run(self, deck, name, values, extra=""):
        folder = self.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "corner.inc").write_text(self.corner.header_lines())
        (folder / "cells.inc").write_text(f".include {spice.KIT_NETLIST}\n"
                                          f".include {self.workdir / 'cell_mismatch.spice'}\n")
        (folder / "seed.inc").write_text(param_lines(values))
        (folder / "trips.inc").write_text(extra)
        return spice.run(deck.read_text(), folder, deck.stem)

    def trips(self, seed):
        name = "nominal" if seed is None else f"seed_{seed:02d}"
        return trip_points(self.run(TRIP_DECK, name, draw(seed, self.devices)))

    def kick(self):
        return kick_figures(self.run(KICK_DECK, "kick", draw(None, self.devices)))

    def steady(self, points):
        trips = "".join(f".param trip_{side}={points[side][0]:.6f}\n" for side in SIDES)
        return steady_shifts(self.run(STEADY_DECK, "steady", draw(None, self.devices), trips))


def expected_sigma(gains, fins):
    """Offset sigma (V) of one comparator from the trip shift per volt of each pair's device
    {pair: gain} and its fins {pair: n}: both devices of a pair draw independently."""
    return math.sqrt(sum(2 * (gains[pair] * SIGMA_ONE_FIN) ** 2 / fins[pair] for pair in gains))


def sensitivity(bench, points):
    """Trip shift per volt of threshold for one device of each pair, and the sigma they give."""
    fins = dict(bench.devices)
    gains = {side: {} for side in SIDES}
    for pair, devices in PAIRS.items():
        values = draw(None, bench.devices)
        for device in devices:
            if device not in values:
                raise spice.SpiceError(f"no device {device} in vc_window")
            values[device] = NUDGE
        moved = trip_points(bench.run(TRIP_DECK, f"nudge_{pair}", values))
        for side in SIDES:
            gains[side][pair] = (moved[side][0] - points[side][0]) / NUDGE
    figures = {}
    for index, side in enumerate(SIDES):
        for pair, gain in gains[side].items():
            figures[f"gain_{side}_{pair}"] = gain
        pair_fins = {pair: fins[devices[index]] for pair, devices in PAIRS.items()}
        figures[f"sigma_{side}_expected_mv"] = expected_sigma(gains[side], pair_fins) * 1e3
    return figures


def measure(corner, seeds=SEEDS, runs=None, steady=False, gains=False):
    bench = Bench(corner, runs)
    start = time.time()
    points = bench.trips(None)
    seeded = [offsets(bench.trips(seed)) for seed in seeds]
    kick = bench.kick()
    seconds = time.time() - start
    shift = bench.steady(points) if steady else None
    figures = summarize(offsets(points), seeded, kick["kick"], shift)
    figures["gate_kick_mv"] = kick["gate_kick"] * 1e3
    figures["power_uw"] = kick["power"] * 1e6
    figures["seconds"] = seconds
    if steady:
        figures["steady_seconds"] = time.time() - start - seconds
    if gains:
        figures.update(sensitivity(bench, points))
    return figures


def load(corner, runs=None):
    """The slow charge the filters draw from VC after a step, and what a start from the
    operating point takes (benches/vc_window_load.sp)."""
    folder = Path(runs or spice.ROOT / "build" / "runs" / "vc_window").resolve() / corner.name / "load"
    if corner.netlist:
        folder = Path(corner.workdir) / "vc_window" / "load"
    before = os.times()
    found = window_load.measure_load(corner, folder)
    after = os.times()
    cpu = sum(getattr(after, key) - getattr(before, key)
              for key in ("user", "system", "children_user", "children_system"))
    return {"window_cap_ff": found["window_cap"] * 1e15, "window_lag_ns": found["window_lag"] * 1e9,
            "window_settled_na": found["window_settled"] * 1e9,
            "window_start_fc": found["window_start_charge"] * 1e15,
            "window_start_mv": found["window_start_charge"] / found["window_cap"] * 1e3,
            "load_cpu_s": cpu}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="*", default=None,
                        help="tt, ss, ff or a crossing (default: signoff's, else tt); several give the worst too")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first N of the fixed seeds")
    parser.add_argument("--runs", default=None, help="run folder (default build/runs/vc_window)")
    parser.add_argument("--steady", action="store_true",
                        help="also find the nominal trip points in steady state (about 4 more minutes)")
    parser.add_argument("--sensitivity", action="store_true",
                        help="also move one device of each pair by 10 mV (5 more runs)")
    parser.add_argument("--load", action="store_true",
                        help="only the slow charge the filters draw from VC after a step (one run)")
    args = parser.parse_args()
    corners = [corner_by_name(name) for name in args.corner] if args.corner else [spice.Corner.from_env()]

    if args.load:
        for corner in corners:
            try:
                figures = load(corner, args.runs)
            except (spice.SpiceError, ValueError) as error:
                print(f"vc_window {corner.name}: {error}", file=sys.stderr)
                return 1
            for name, value in figures.items():
                print(f"{name}_{corner.name} = {value:.4g}")
        return 0

    worst = []
    for corner in corners:
        try:
            figures = measure(corner, SEEDS[:args.seeds], args.runs, args.steady, args.sensitivity)
        except (spice.SpiceError, ValueError) as error:
            print(f"vc_window {corner.name}: {error}", file=sys.stderr)
            return 1
        suffix = f"_{corner.name}" if len(corners) > 1 else ""
        for name, value in figures.items():
            print(f"{name}{suffix} = {value:.4g}")
        worst.append(figures["pull_in_mv"])
    if len(corners) > 1:
        print(f"pull_in_mv = {max(worst):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
