#!/usr/bin/env python3
"""Bias bench: operating point over corners and crossings, and start-up from zero current."""
import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ishphaselock import corners, spice  # noqa: E402
from ishphaselock.bias import C_LF, OUTPUTS, operating_point, startup  # noqa: E402

POINTS = ("tt", "ss", "ff", "ss_cold", "ff_hot_low", "ff_rc_high", "ss_rc_low")
LOGIC_WAIT_NS = 640.0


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
        corner = corners.corner(name)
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
