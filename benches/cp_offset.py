#!/usr/bin/env python3
"""Clamp offset at VMID per device: threshold sensitivity and its share of the offset sigma."""
import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ishphaselock import corners, mismatch, spice  # noqa: E402
from ishphaselock.pump import CLAMP, TRIM, dc_sweep, pool_map  # noqa: E402

SHIFT = 5e-3                # V of delvtrand on the device under test
DEVICES = sorted(CLAMP | TRIM, key=lambda name: int(name[2:]))


class BenchError(RuntimeError):
    pass


# netlist copies

def device_line(text, device):
    """The one line of the cp subcircuit that instantiates device."""
    found = [line for line in text.splitlines() if line.split()[:1] == [device]]
    if len(found) != 1:
        raise BenchError(f"{device}: {len(found)} lines in the pump netlist")
    if re.search(r"delvtrand", found[0], re.IGNORECASE):
        raise BenchError(f"{device}: already carries delvtrand")
    return found[0]


def fins_of(text, device):
    match = re.search(r"\bnfin\s*=\s*([0-9.]+)(?:\s|$)", device_line(text, device))
    if not match or float(match.group(1)) <= 0:
        raise BenchError(f"{device}: no usable nfin")
    return float(match.group(1))


def with_shift(text, device, shift):
    """The netlist with a fixed threshold shift on one device."""
    line = device_line(text, device)
    return text.replace(line, f"{line.rstrip()} delvtrand={shift:g}", 1)


class SwappedCorner:
    """A corner that includes its own copy of the pump netlist instead of the built one."""

    def __init__(self, corner, pump):
        self.corner, self.pump = corner, pump

    def __getattr__(self, name):
        return getattr(self.corner, name)

    def cell_lines(self):
        return "".join(f".include {self.pump if path.name == 'cp.spice' else path}\n"
                       for path in mismatch.cell_paths(self.corner))


# figures

def offset_sigma(gains, fins, sigma_fin=mismatch.SIGMA_FIN):
    """Each device's offset sigma (V) from its gain and fins, and their root sum of squares."""
    if set(gains) != set(fins) or not gains:
        raise ValueError("gains and fins must name the same devices")
    parts = {}
    for name, gain in gains.items():
        if not (np.isfinite(gain) and fins[name] > 0):
            raise ValueError(f"{name}: gain {gain!r}, fins {fins[name]!r}")
        parts[name] = abs(gain) * sigma_fin / math.sqrt(fins[name])
    return parts, math.sqrt(sum(value ** 2 for value in parts.values()))


def offset_at(vc, error, level):
    if not vc[0] <= level <= vc[-1]:
        raise BenchError(f"VMID = {level:.4f} V outside the sweep")
    return float(np.interp(level, vc, error))


def bench(corner, here, jobs):
    began = time.time()
    source = [path for path in mismatch.cell_paths(corner) if path.name == "cp.spice"]
    if len(source) != 1:
        raise BenchError("no cp.spice among the cell netlists")
    text = source[0].read_text()
    fins = {device: fins_of(text, device) for device in DEVICES}

    def run(device):
        folder = here / (device or "nominal")
        folder.mkdir(parents=True, exist_ok=True)
        pump = folder / "cp.spice"
        pump.write_text(with_shift(text, device, SHIFT) if device else text)
        vc, _, _, error, window = dc_sweep(SwappedCorner(corner, pump), folder)
        return vc, error, window["vmid"]

    results = dict(zip([None] + DEVICES, pool_map(run, [None] + DEVICES, jobs)))
    vc, error, level = results[None]
    nominal = offset_at(vc, error, level)
    gains = {device: (offset_at(*results[device]) - nominal) / SHIFT for device in DEVICES}
    parts, total = offset_sigma(gains, fins)
    figures = {"vmid_v": level, "offset_mv": nominal * 1e3}
    for device in DEVICES:
        figures[f"{device.lower()}_gain"] = gains[device]
        figures[f"{device.lower()}_sigma_mv"] = parts[device] * 1e3
    figures["offset_sigma_mv"] = total * 1e3
    figures["run_s"] = time.time() - began
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"], help="corners or crossings")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args()
    failed = False
    for name in args.corners:
        try:
            corner = corners.corner(name)
            figures = bench(corner, spice.ROOT / "build" / "runs" / "pump" / "cp_offset" / name,
                            args.jobs)
        except (spice.SpiceError, BenchError, mismatch.BenchError, ValueError, OSError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed = True
            continue
        for key, value in figures.items():
            print(f"{key}_{name} = {value:.4g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
