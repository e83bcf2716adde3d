#!/usr/bin/env python3
"""Bias bench: operating point over corners and crossings, and start-up from zero current."""
import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from ishphaselock import measure, spice  # noqa: E402
import crossing  # noqa: E402

HERE = Path(__file__).resolve().parent
OUTPUTS = ("vbp", "vbpc", "vbn", "vbnc", "vbnx", "vbpx", "vmid", "vlo", "vhi")
POINTS = ("tt", "ss", "ff", "ss_cold", "ff_hot_low", "ff_rc_high", "ss_rc_low")
C_LF = spice.C_LF
EN_AT = 2e-9
EN_EDGE = 20e-12
STOP = 2e-6
LOGIC_WAIT_NS = 640.0
SETTLE = 0.01


def corner_include(corner, workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "bias_corner.inc").write_text(
        corner.header_lines() + corner.cell_lines())


def operating_point(corner, workdir):
    """Bias outputs and currents with EN high, and the supply current with EN low."""
    corner_include(corner, workdir)
    log = spice.run((HERE / "bias_op.sp").read_text(), workdir, "op")
    found = spice.measures(log)
    names = [f"{net}_v" for net in OUTPUTS] + ["icp_a", "idd_a", "iref_a", "idd_off_a"]
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SpiceError(f"{corner.name}: no value for {missing}")
    return found


def startup(corner, workdir, c_lf=C_LF):
    """Time after EN by which every output stays within 1 % of its final value."""
    corner_include(corner, workdir)
    (workdir / "bias_point.inc").write_text(
        f".param en_at={EN_AT:.4e} en_edge={EN_EDGE:.4e} stop={STOP:.4e} c_vc={c_lf:.4e}\n")
    spice.run((HERE / "bias_startup.sp").read_text(), workdir, "startup")
    data = measure.read_wrdata(workdir / "startup.txt", [f"v({net})" for net in OUTPUTS])
    after = data["time"] >= EN_AT
    times = {}
    for net in OUTPUTS:
        value = data[f"v({net})"]
        final = value[-1]
        outside = np.flatnonzero(after & (np.abs(value - final) > SETTLE * max(abs(final), 0.01)))
        times[net] = (data["time"][outside[-1]] - EN_AT) if outside.size else 0.0
    last = max(times, key=times.get)
    return times[last], last, {net: data[f"v({net})"][-1] for net in OUTPUTS}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-startup", action="store_true")
    parser.add_argument("--points", nargs="*", default=list(POINTS))
    parser.add_argument("--c-lf", type=float, default=C_LF, help="loop capacitor on VMID (F)")
    args = parser.parse_args()
    failed = False
    ratios = {}
    slowest = 0.0
    for name in args.points:
        corner = crossing.corner(name)
        workdir = spice.ROOT / "build" / "runs" / "line" / "bias" / name
        began = time.time()
        try:
            found = operating_point(corner, workdir)
        except spice.SpiceError as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed = True
            continue
        for net in OUTPUTS:
            print(f"{net}_v_{name} = {found[f'{net}_v']:.4g}")
        icp = found["icp_a"]
        ratios[name] = icp / (args.c_lf * corner.cscale) * 1e-6
        print(f"icp_ua_{name} = {icp * 1e6:.4g}")
        print(f"iref_ua_{name} = {found['iref_a'] * 1e6:.4g}")
        print(f"idd_ua_{name} = {found['idd_a'] * 1e6:.4g}")
        print(f"idd_off_na_{name} = {found['idd_off_a'] * 1e9:.4g}")
        print(f"icp_over_clf_v_per_us_{name} = {ratios[name]:.4g}")
        if args.no_startup:
            continue
        try:
            settle, last, final = startup(corner, workdir, args.c_lf)
        except (spice.SpiceError, ValueError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed = True
            continue
        if abs(final["vbnx"] - found["vbnx_v"]) > 0.02 or abs(final["vbp"] - found["vbp_v"]) > 0.02:
            print(f"{name}: the bias did not reach its operating point", file=sys.stderr)
            failed = True
            continue
        print(f"startup_ns_{name} = {settle * 1e9:.4g}")
        print(f"startup_last_output_{name} = {OUTPUTS.index(last)}")
        print(f"run_s_{name} = {time.time() - began:.3g}")
        slowest = max(slowest, settle * 1e9)
    if ratios:
        print(f"icp_over_clf_spread = {max(ratios.values()) / min(ratios.values()):.4g}")
    if not args.no_startup and not failed:
        print(f"startup_ns_max = {slowest:.4g}")
        print(f"startup_within_logic_wait = {int(slowest <= LOGIC_WAIT_NS)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
