#!/usr/bin/env python3
"""Whole transistor loop at 1.6 GHz: the band holding T, VC preset an eighth period off, released as in R5."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ishphaselock import corners, measure, spice  # noqa: E402
from ishphaselock.whole_loop import (HOLD, RELEASE, TOLERANCE, analyse, run_step,  # noqa: E402
                                     spice_seconds, workdir_for)


def remeasure(corner):
    """The last run's settings from its params.inc, and its waveform measured again."""
    workdir = workdir_for(corner)
    params = {}
    for text in (workdir / "params.inc").read_text().splitlines():
        name, _, value = text.removeprefix(".param ").partition("=")
        params[name.strip()] = float(value)
    step = analyse(corner, workdir, params["stop"])
    log = (workdir / "loop.log").read_text()
    step.update({"band": int(params["band"]), "vc": params["vc0"], "target": float("nan"),
                 "cload": params["cload"], "probes": {}, "spice_seconds": spice_seconds(log)})
    return step


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    parser.add_argument("--remeasure", action="store_true",
                        help="measure the corner's last run again instead of simulating")
    args = parser.parse_args()

    corner = corners.resolve(args.corner)
    step = remeasure(corner) if args.remeasure else run_step(corner)
    times, errors = step["times"], step["errors"]

    # A lock that the record can't confirm reads as the whole record, past the limit.
    record = times[-1]
    try:
        lock = measure.lock_time(times, errors, TOLERANCE, HOLD)
    except ValueError as error:
        print(f"# not locked: {error}")
        print(f"last_excursion_ns = {measure.last_excursion(times, errors, TOLERANCE) * 1e9:.3f}")
        lock = record
    static = measure.static_error(times, errors, min(lock, record - HOLD / 2))

    for (band, vc), delay in sorted(step["probes"].items()):
        print(f"# probe band {band} VC {vc:.4f} V: {delay * 1e12:.1f} ps")
    print(f"band = {step['band']}")
    print(f"cload_ff = {step['cload'] * 1e15:.3f}")
    print(f"vc_preset_v = {step['vc']:.4f}")
    print(f"d_preset_ps = {step['target'] * 1e12:.1f}")
    print(f"release_error_ps = {step['start_error'] * 1e12:.2f}")
    print(f"vc_final_v = {step['data']['v(vc)'][-1]:.4f}")
    print(f"slowest_cell_ps = {step['slowest_cell'] * 1e12:.1f}")
    print(f"transient_cpu_s = {step['spice_seconds']:.0f}")
    print(f"lock_ns = {lock * 1e9:.3f}")
    print(f"static_error_ps = {abs(static) * 1e12:.3f}")

    if args.plot:
        from ishphaselock import lock_plot
        lock_plot.plot(times, errors, step["data"], RELEASE, args.plot)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
