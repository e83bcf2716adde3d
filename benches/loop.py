#!/usr/bin/env python3
"""Whole transistor loop at 1.6 GHz: the band holding T, VC preset an eighth period off, released as in R5."""
import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from ishphaselock import measure, spice  # noqa: E402
import crossing  # noqa: E402
import deckrun  # noqa: E402
import line  # noqa: E402

PERIOD = 625e-12
RELEASE = 2e-9          # PUMP_EN rises here; the PFD applies it on a later falling edge
SETTLED = 1e-9          # edges are counted from here; a line at rest can drop its first pulse
AFTER = 68e-9           # record after the release, so a lock by 18 ns is confirmed by 50 ns
TOLERANCE = 10e-12
HOLD = 50e-9
TAPS = [f"v(xcore.xline.t{k})" for k in range(17)]
LEVELS = [spice.ROOT / "spice" / "line.spice", spice.ROOT / "spice" / "dll_core.spice"]


def workdir_for(corner):
    if corner.netlist:
        return Path(corner.workdir) / "loop"
    return spice.ROOT / "build" / "runs" / "loop" / corner.name


def choose_band(corner, cload, workdir):
    """The fastest band whose delay spans T over the usable window, and its probed delays.

    Bands are probed from the fast end at the slow end of the window, so the band search
    stops at the first band that reaches T.
    """
    slow_vc, fast_vc = line.window(corner)
    probes = {}

    def delay(band, vc, tag):
        value, _ = line.probe(corner, [(band, vc)], PERIOD, cload, workdir, f"probe_b{band}_{tag}")
        probes[(band, round(vc, 4))] = value[0]
        return value[0]

    for band in range(8):
        if delay(band, slow_vc, "slow") >= PERIOD:
            break
    else:
        raise spice.SpiceError(f"no band reaches {PERIOD * 1e12:.0f} ps at VC = {slow_vc:.3f} V")
    delay(band, fast_vc, "fast")
    delay(band, (slow_vc + fast_vc) / 2, "mid")
    return band, probes


def delay_curve(probes, band, window):
    """ln D quadratic in VC through the band's probed (VC, D), on a grid over the window."""
    points = sorted((vc, d) for (b, vc), d in probes.items() if b == band)
    if len(points) < 3:
        raise spice.SpiceError(f"band {band}: {len(points)} probed delays, need three")
    voltages = np.array([vc for vc, _ in points])
    delays = np.array([d for _, d in points])
    if np.any(~np.isfinite(delays)) or np.any(delays <= 0):
        raise spice.SpiceError(f"band {band}: probed delays must be positive")
    fit = np.polyfit(voltages, np.log(delays), 2)
    grid = np.linspace(window[0], window[1], 401)
    curve = np.polyval(fit, grid)
    if np.any(np.diff(curve) >= 0):
        raise spice.SpiceError(f"band {band}: delay does not fall with VC across the window")
    return grid, curve


def vc_for_delay(probes, band, target, window):
    """VC at which the band's fitted delay equals target, inside the window."""
    grid, curve = delay_curve(probes, band, window)
    if not curve[-1] <= np.log(target) <= curve[0]:
        raise spice.SpiceError(f"band {band} spans {np.exp(curve[-1]) * 1e12:.1f} to "
                               f"{np.exp(curve[0]) * 1e12:.1f} ps, not {target * 1e12:.1f} ps")
    return float(np.interp(np.log(target), curve[::-1], grid[::-1]))


def preset(corner, band, probes):
    """VC for D = 9T/8, or 7T/8 where 9T/8 lies outside the window."""
    window = line.window(corner)
    _, curve = delay_curve(probes, band, window)
    d_slow, d_fast = np.exp(curve[0]), np.exp(curve[-1])
    if d_slow >= 9 * PERIOD / 8:
        target = 9 * PERIOD / 8
    elif d_fast <= 7 * PERIOD / 8:
        target = 7 * PERIOD / 8
    else:
        raise spice.SpiceError(f"band {band} spans {d_fast * 1e12:.0f} to {d_slow * 1e12:.0f} ps: "
                               "neither eighth-period start lies inside the window")
    return vc_for_delay(probes, band, target, window), target


def setup_step(corner, workdir=None, cload=None):
    """Band, preset VC and its delay, and the fitted phase-buffer load, from open-line probes."""
    workdir = Path(workdir or workdir_for(corner))
    cload = line.flop_load(corner, 0) if cload is None else cload
    band, probes = choose_band(corner, cload, workdir / "probe")
    vc0, target = preset(corner, band, probes)
    return {"band": band, "vc": vc0, "target": target, "cload": cload, "probes": probes}


def run_step(corner, workdir=None, after=AFTER, setup=None):
    """The whole loop from its preset; phase errors e_k after the release.

    Returns band, vc (preset), target (preset delay), start_error (first e_k after the
    release), times (s after the release) and errors (s), with the waveform data. The record
    runs `after` past the release.
    """
    workdir = Path(workdir or workdir_for(corner))
    setup = setup or setup_step(corner, workdir)
    stop = RELEASE + after
    deckrun.prepare(corner, workdir, {"band": setup["band"], "vc0": setup["vc"], "period": PERIOD,
                                      "release": RELEASE, "stop": stop, "cload": setup["cload"]},
                    LEVELS)
    begin = time.process_time()
    log = deckrun.run("loop.sp", workdir, "loop")
    step = analyse(corner, workdir, stop)
    step.update(setup)
    step.update({"spice_seconds": spice_seconds(log), "python_seconds": time.process_time() - begin})
    return step


def follow(taps, start):
    """Each tap's rising edges from the first one that the first tap 0 edge after start causes.

    A cell delay is far below a period, so each tap's first kept edge is the first one after
    the previous tap's first kept edge.
    """
    kept, after = [], start
    for edges in taps:
        edges = np.asarray(edges)[np.asarray(edges) > after]
        if edges.size == 0:
            raise ValueError(f"tap {len(kept)}: no rising edge after {after * 1e9:.3f} ns")
        kept.append(edges)
        after = edges[0]
    return kept


def analyse(corner, workdir, stop):
    """Phase errors after the release from the run's waveform file, which must reach stop."""
    names = TAPS + ["v(vc)"]
    data = measure.read_wrdata(Path(workdir) / "loop.txt", names)
    if data["time"][-1] < 0.999 * stop:
        raise spice.SpiceError(f"loop: transient stopped at {data['time'][-1] * 1e9:.2f} ns")
    half = corner.vdd / 2
    taps = follow([measure.crossings(data["time"], data[tap], half, "rise") for tap in TAPS], SETTLED)
    cell = measure.check_chain(taps, PERIOD / 2)
    times, errors = measure.pair_by_count(taps[0], taps[16], SETTLED)
    after = times > RELEASE
    return {"start_error": float(errors[after][0]), "times": times[after] - RELEASE,
            "errors": errors[after], "data": data, "slowest_cell": cell}


run = run_step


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


def spice_seconds(log):
    """ngspice's own CPU time for the transient, from rusage."""
    for text in log.splitlines():
        if "Total analysis time" in text or "Total elapsed time" in text:
            try:
                return float(text.split("=")[-1].split()[0])
            except ValueError:
                pass
    return float("nan")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    parser.add_argument("--remeasure", action="store_true",
                        help="measure the corner's last run again instead of simulating")
    args = parser.parse_args()

    corner = crossing.resolve(args.corner)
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
        import plot_lock
        plot_lock.plot(times, errors, step["data"], RELEASE, args.plot)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
