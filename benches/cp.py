#!/usr/bin/env python3
"""Charge pump bench: currents, mismatch and clamp error against VC, and drift under equal pulses."""
import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ishphaselock import spice  # noqa: E402

INV = "INVx2_ASAP7_75t_L"
PERIOD = 625e-12
PULSE = 30e-12
EDGE = 15e-12
CYCLES = 20
SETTLE_CYCLES = 4
LIMIT_PCT = 2.0


def preamble(corner):
    return (f"* charge pump bench, {corner.name}\n{corner.header_lines()}"
            f".param wire_scale=1\n.include {spice.KIT_NETLIST}\n{corner.cell_lines()}"
            ".options method=trap\n"
            "vdd vdd 0 {vdd}\nven en 0 {vdd}\n"
            "xb vdd 0 en vbp vbpc vbn vbnc vbnx vbpx vmid vlo vhi bias\n")


def drivers(levels):
    """Each pump input through a kit inverter from a source named after it."""
    lines = []
    for net, source in levels.items():
        lines.append(f"v{net}_in {net}_in 0 {source}\n")
        lines.append(f"x{net}_inv 0 vdd {net}_in {net} {INV}\n")
    return "".join(lines)


def dc_sweep(corner, workdir):
    vdd = corner.vdd
    # inverter inputs: high input gives a low pump input
    levels = {"up": vdd, "upb": 0, "dn": vdd, "dnb": 0, "preset": vdd, "presetb": 0}
    deck = preamble(corner) + drivers(levels) + (
        "vc vc 0 0.35\n"
        "xp vdd 0 up upb dn dnb vc vbp vbpc vbn vbnc preset presetb vmid cp\n"
        ".control\n"
        "op\n"
        "let vmid_v = v(vmid)\nlet vlo_v = v(vlo)\nlet vhi_v = v(vhi)\nprint vmid_v vlo_v vhi_v\n"
        "dc vc 0.2 0.5 0.005\n"
        "wrdata idle.txt v(xp.vx)\n"
        f"alter vup_in 0\nalter vupb_in {vdd}\n"
        "dc vc 0.2 0.5 0.005\n"
        "wrdata up.txt i(vc)\n"
        f"alter vup_in {vdd}\nalter vupb_in 0\nalter vdn_in 0\nalter vdnb_in {vdd}\n"
        "dc vc 0.2 0.5 0.005\n"
        "wrdata dn.txt i(vc)\n"
        ".endc\n.end\n")
    log = spice.run(deck, workdir, "dc")
    found = spice.measures(log)
    try:
        window = {key: found[f"{key}_v"] for key in ("vmid", "vlo", "vhi")}
    except KeyError as missing:
        raise spice.SpiceError(f"no operating point for {missing}")
    vc, vx = np.loadtxt(workdir / "idle.txt", unpack=True)
    _, i_up = np.loadtxt(workdir / "up.txt", unpack=True)
    _, i_dn = np.loadtxt(workdir / "dn.txt", unpack=True)
    return vc, i_up, -i_dn, vx - vc, window


def saturated_range(vc, mismatch, centre):
    inside = np.abs(mismatch) <= LIMIT_PCT
    start = int(np.argmin(np.abs(vc - centre)))
    if not inside[start]:
        return float("nan"), float("nan")
    low = high = start
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(vc) - 1 and inside[high + 1]:
        high += 1
    return float(vc[low]), float(vc[high])


def transient(corner, workdir):
    """Equal UP and DN pulses on C_LF from VMID; drift of VC per cycle."""
    vdd = corner.vdd
    start = 2e-9
    stop = start + (SETTLE_CYCLES + CYCLES) * PERIOD + 50e-12
    high = (f"pulse(0 {vdd} {start} {EDGE} {EDGE} {PULSE - EDGE} {PERIOD})")
    low = (f"pulse({vdd} 0 {start} {EDGE} {EDGE} {PULSE - EDGE} {PERIOD})")
    levels = {"up": low, "upb": high, "dn": low, "dnb": high,
              "preset": f"pwl(0 0 {start - 0.5e-9} 0 {start - 0.48e-9} {vdd})",
              "presetb": f"pwl(0 {vdd} {start - 0.5e-9} {vdd} {start - 0.48e-9} 0)"}
    first = start + SETTLE_CYCLES * PERIOD - 100e-12
    last = first + CYCLES * PERIOD
    deck = preamble(corner) + drivers(levels) + (
        "xp vdd 0 up upb dn dnb vc vbp vbpc vbn vbnc preset presetb vmid cp\n"
        "clf vc 0 {0.5p*cscale}\n"
        f".tran 0.5p {stop:.4g} 0 1p\n"
        f".meas tran vc_first find v(vc) at={first:.6g}\n"
        f".meas tran vc_last find v(vc) at={last:.6g}\n"
        f".meas tran vmid_at find v(vmid) at={first:.6g}\n"
        f".meas tran up_width trig v(up) val={vdd / 2} rise=6 targ v(up) val={vdd / 2} fall=6\n"
        f".meas tran dn_width trig v(dn) val={vdd / 2} rise=6 targ v(dn) val={vdd / 2} fall=6\n"
        ".end\n")
    log = spice.run(deck, workdir, "tran")
    found = spice.measures(log)
    for key in ("vc_first", "vc_last", "up_width", "dn_width"):
        if key not in found:
            raise spice.SpiceError(f"measure {key} failed")
    return found


def bench(corner):
    workdir = spice.ROOT / "build" / "runs" / "cp" / corner.name
    began = time.time()
    vc, i_up, i_dn, clamp, window = dc_sweep(corner, workdir)
    mean = 0.5 * (i_up + i_dn)
    mismatch = 100 * (i_up - i_dn) / mean
    vmid, vlo, vhi = window["vmid"], window["vlo"], window["vhi"]
    at = lambda values, v: float(np.interp(v, vc, values))  # noqa: E731
    icp = at(mean, vmid)
    sat_lo, sat_hi = saturated_range(vc, mismatch, vmid)
    band = (vc >= vlo - 1e-9) & (vc <= vhi + 1e-9)
    figures = {
        "icp_up_ua": at(i_up, vmid) * 1e6,
        "icp_dn_ua": at(i_dn, vmid) * 1e6,
        "mismatch_pct_at_vmid": at(mismatch, vmid),
        "mismatch_pct_at_vlo": at(mismatch, vlo),
        "mismatch_pct_at_vhi": at(mismatch, vhi),
        "sat_lo_v": sat_lo,
        "sat_hi_v": sat_hi,
        "clamp_error_mv_max": float(np.max(np.abs(clamp[band]))) * 1e3,
        "vlo_v": vlo,
        "vhi_v": vhi,
        "vmid_v": vmid,
    }
    table = workdir / "sweep.txt"
    np.savetxt(table, np.column_stack([vc, i_up * 1e6, i_dn * 1e6, mismatch, clamp * 1e3]),
               fmt="%.6g", header="vc_v i_up_ua i_dn_ua mismatch_pct clamp_error_mv")

    found = transient(corner, workdir)
    drift = (found["vc_last"] - found["vc_first"]) / CYCLES
    c_lf = 0.5e-12 * corner.cscale
    figures["drift_mv_per_cycle"] = drift * 1e3
    figures["drift_static_error_ps"] = drift * c_lf / icp * 1e12
    figures["up_pulse_ps"] = found["up_width"] * 1e12
    figures["dn_pulse_ps"] = found["dn_width"] * 1e12
    figures["run_s"] = time.time() - began
    if any(np.isnan(value) for value in figures.values()):
        raise spice.SpiceError(f"{corner.name}: a figure could not be made: {figures}")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", default=["tt", "ss"])
    args = parser.parse_args()
    failed = False
    for name in args.corners:
        try:
            figures = bench(spice.Corner.named(name))
        except spice.SpiceError as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed = True
            continue
        for key, value in figures.items():
            print(f"{key}_{name} = {value:.4g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
