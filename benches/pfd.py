#!/usr/bin/env python3
"""Testbenches for the phase-frequency detector: reset width and offset, and the EN release."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ishphaselock import measure, spice  # noqa: E402

import crossing  # noqa: E402

PERIOD = 625e-12
EDGE = 20e-12
START = 200e-12
BUFFER_PS = 6.5
OUTPUTS = ("UP", "UPB", "DN", "DNB")
PORT_NETS = ("REF", "FB", "CKB", "EN", "BLKUP", "BLKDN") + OUTPUTS


def have_detector_buffer():
    return (spice.ROOT / "cells" / "detector_buffer.sch").exists()


def have_pump():
    return (spice.ROOT / "cells" / "cp.sch").exists()


def cell_includes(corner):
    if corner.netlist:
        return corner.cell_lines()
    names = ["pfd"] + (["detector_buffer"] if have_detector_buffer() else [])
    names += ["cp", "bias"] if have_pump() else []
    lines = ""
    for name in names:
        path = spice.ROOT / "build" / "netlist" / f"{name}.spice"
        if not path.exists():
            raise spice.SpiceError(f"{path} is missing: run make netlists")
        lines += f".include {path}\n"
    return lines


def pwl(name, node, rises, width, stop, vdd, invert):
    """A clock or step as PWL with 20 ps edges; high from each rise for width seconds."""
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    for rise in rises:
        fall = rise + width
        points += [(rise - EDGE / 2, low), (rise + EDGE / 2, high),
                   (fall - EDGE / 2, high), (fall + EDGE / 2, low)]
    points.append((stop, low))
    text = " ".join(f"{t * 1e12:.3f}p {v:g}" for t, v in points)
    return f"V{name} {node} 0 PWL({text})\n"


def detector_path(source, pin):
    """Source inverter, then the detector buffer (or a kit inverter pair in its place)."""
    text = f"XS{pin} VSS VDD {source} {pin}_S INVx2_ASAP7_75t_L\n"
    if have_detector_buffer():
        text += f"XD{pin} VDD VSS {pin}_S {pin} detector_buffer\n"
    else:
        text += (f"XD{pin}A VSS VDD {pin}_S {pin}_M INVx1_ASAP7_75t_L\n"
                 f"XD{pin}B VSS VDD {pin}_M {pin} INVx1_ASAP7_75t_L\n")
    return text


def deck(corner, name, title, ref, fb, ckb, en, blkup, blkdn, stop):
    """REF and FB rise lists, CKB rise list, and (rise, fall) lists for EN, BLKUP, BLKDN."""
    vdd = corner.vdd
    text = f"* {title}\n" + corner.header_lines()
    text += ".options method=trap\n"
    text += f".include {spice.KIT_NETLIST}\n" + cell_includes(corner)
    text += "VDD VDD 0 {vdd}\nVSS VSS 0 0\n"

    # clocks through real edges
    text += pwl("REF", "REF_IN", ref, PERIOD / 2, stop, vdd, invert=True)
    text += pwl("FB", "FB_IN", fb, PERIOD / 2, stop, vdd, invert=True)
    text += detector_path("REF_IN", "REF") + detector_path("FB_IN", "FB")
    text += pwl("CKB", "CKB_IN", ckb, PERIOD / 2, stop, vdd, invert=True)
    text += "XSCKB VSS VDD CKB_IN CKB INVx2_ASAP7_75t_L\n"

    # control levels through kit inverters
    for pin, spans in (("EN", en), ("BLKUP", blkup), ("BLKDN", blkdn)):
        points = [(0.0, vdd)]
        for rise, fall in spans:
            points += [(rise - EDGE / 2, vdd), (rise + EDGE / 2, 0.0)]
            if fall is not None:
                points += [(fall - EDGE / 2, 0.0), (fall + EDGE / 2, vdd)]
        points.append((stop, points[-1][1]))
        text += f"V{pin} {pin}_IN 0 PWL({' '.join(f'{t * 1e12:.3f}p {v:g}' for t, v in points)})\n"
        text += f"XS{pin} VSS VDD {pin}_IN {pin} INVx1_ASAP7_75t_L\n"

    text += "XPFD VDD VSS REF FB CKB EN BLKUP BLKDN UP UPB DN DNB pfd\n"

    # the pump as load, held at VMID by its preset so VC stays put over long runs
    if have_pump():
        text += ("XTH VSS VDD HI TIEHIx1_ASAP7_75t_L\nXTL VSS VDD LO TIELOx1_ASAP7_75t_L\n"
                 "XBIAS VDD VSS HI VBP VBPC VBN VBNC VBNX VBPX VMID VLO VHI bias\n"
                 "XCP VDD VSS UP UPB DN DNB VC VBP VBPC VBN VBNC HI LO VMID cp\n"
                 "CLF VC VSS {c_lf*cscale}\n")
    else:
        for pin in OUTPUTS:
            text += f"XL{pin} VSS VDD {pin} {pin}_L INVx1_ASAP7_75t_L\n"
    for pin in PORT_NETS:
        text += f"CW{pin} {pin} VSS {{0.15f*cscale*wire_scale}}\n"

    nodes = " ".join(f"v({n.lower()})" for n in ("REF", "FB", "CKB", "EN") + OUTPUTS)
    text += f".tran 1p {stop * 1e12:.0f}p 0 1p\n"
    text += (".control\nrun\nset wr_singlescale\nset wr_vecnames\n"
             f"wrdata {name}.txt {nodes}\n.endc\n.end\n")
    return text


def simulate(corner, name, text):
    workdir = spice.ROOT / "build" / "runs" / "pfd" / corner.name
    spice.run(text, workdir, name)
    data = np.loadtxt(workdir / f"{name}.txt", skiprows=1)
    columns = ("time", "REF", "FB", "CKB", "EN") + OUTPUTS
    return {key: data[:, i] for i, key in enumerate(columns)}


def crossings(time, wave, level, rising=True):
    return measure.crossings(time, wave, level, "rise" if rising else "fall")


def pulses(wave, pin, vdd):
    """(rise, fall) pairs of one output at half supply."""
    rises = crossings(wave["time"], wave[pin], vdd / 2, True)
    falls = crossings(wave["time"], wave[pin], vdd / 2, False)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        pairs.append((rise, later[0] if len(later) else np.inf))
    return pairs


def nearest(times, t):
    if len(times) == 0:
        raise spice.SpiceError("missing edge")
    return times[np.argmin(abs(times - t))]


# reset width, offset, blocks and enable
def reset_bench(corner):
    vdd = corner.vdd
    lags = [0, 0, 0, 0, 0, -12, -6, -3, -1, 1, 3, 6, 12, 0]
    lags += [20] * 6 + [0] * 2 + [-20] * 6 + [0] * 4
    cycles = len(lags) + 6
    ref = [START + k * PERIOD for k in range(cycles)]
    fb = [START + k * PERIOD + lags[min(k, len(lags) - 1)] * 1e-12 for k in range(cycles)]
    ckb = [t - 55e-12 for t in ref]
    stop = ref[-1] + PERIOD
    up_block = (ref[14] + PERIOD / 2, ref[19] + PERIOD / 2)
    dn_block = (ref[22] + PERIOD / 2, ref[27] + PERIOD / 2)
    en_off = ref[len(lags)] + PERIOD / 2
    wave = simulate(corner, "reset", deck(
        corner, "reset", "PFD reset width and offset", ref, fb, ckb,
        en=[(50e-12, en_off)], blkup=[up_block], blkdn=[dn_block], stop=stop))

    t = wave["time"]
    ref_edges = crossings(t, wave["REF"], vdd / 2, True)
    fb_edges = crossings(t, wave["FB"], vdd / 2, True)
    up, dn = pulses(wave, "UP", vdd), pulses(wave, "DN", vdd)

    def pulse_near(pairs, when):
        rise, fall = min(pairs, key=lambda pair: abs(pair[0] - when))
        if abs(rise - when) > PERIOD / 4 or not np.isfinite(fall):
            raise spice.SpiceError(f"no pulse near {when * 1e12:.0f} ps")
        return rise, fall

    figures = {}

    # coincident edges
    k = 4
    t_ref, t_fb = nearest(ref_edges, ref[k]), nearest(fb_edges, fb[k])
    up_pulse, dn_pulse = pulse_near(up, t_ref), pulse_near(dn, t_fb)
    widths = [up_pulse[1] - up_pulse[0], dn_pulse[1] - dn_pulse[0]]
    figures[f"min_pulse_ps_{corner.name}"] = min(widths) * 1e12
    figures[f"reset_ps_{corner.name}"] = (max(up_pulse[1], dn_pulse[1]) - max(t_ref, t_fb)) * 1e12
    window = (t > min(t_ref, t_fb)) & (t < max(up_pulse[1], dn_pulse[1]) + 10e-12)
    peak = min(wave["UP"][window].max(), wave["DN"][window].max())
    figures[f"pulse_peak_pct_{corner.name}"] = 100 * peak / vdd

    # complement skew at half supply
    skew = 0.0
    for true, comp, pulse in (("UP", "UPB", up_pulse), ("DN", "DNB", dn_pulse)):
        c_fall = crossings(t, wave[comp], vdd / 2, False)
        c_rise = crossings(t, wave[comp], vdd / 2, True)
        skew = max(skew, abs(nearest(c_fall, pulse[0]) - pulse[0]),
                   abs(nearest(c_rise, pulse[1]) - pulse[1]))
    figures[f"skew_ps_{corner.name}"] = skew * 1e12

    # offset: fit the width difference against the FB lag
    lag, difference = [], []
    for k in range(5, 13):
        t_ref, t_fb = nearest(ref_edges, ref[k]), nearest(fb_edges, fb[k])
        u, d = pulse_near(up, t_ref), pulse_near(dn, t_fb)
        lag.append(t_fb - t_ref)
        difference.append((u[1] - u[0]) - (d[1] - d[0]))
    slope, intercept = np.polyfit(lag, difference, 1)
    figures["offset_ps"] = -intercept / slope * 1e12
    figures[f"offset_slope_{corner.name}"] = slope

    # blocks and enable
    def starts(pairs, begin, end):
        return sum(1 for rise, _ in pairs if begin < rise < end)
    figures["blocked_up_pulses"] = starts(up, up_block[0] + PERIOD / 2, up_block[1])
    figures["blocked_dn_pulses"] = starts(dn, dn_block[0] + PERIOD / 2, dn_block[1])
    quiet = en_off + 2.5 * PERIOD
    figures["disabled_pulses"] = starts(up, quiet, stop) + starts(dn, quiet, stop)
    return figures


# first pulse after the EN release
def release_run(corner, delay, ckb_lead, steps=16, span=8):
    vdd = corner.vdd
    warm = 4
    cycles = warm + steps * span + 1
    ref = [START + k * PERIOD for k in range(cycles)]
    fb = [START + (k - 1) * PERIOD + delay for k in range(cycles + 1)]
    ckb = [t - ckb_lead for t in ref]
    stop = ref[-1] + PERIOD / 2
    bases = [ref[warm + j * span] for j in range(steps)]
    releases = [(base + j * PERIOD / steps, base + 5 * PERIOD) for j, base in enumerate(bases)]
    name = f"release_{round(delay / PERIOD * 8)}"
    wave = simulate(corner, name, deck(
        corner, name, f"PFD release at D = {delay * 1e12:.1f} ps", ref, fb, ckb,
        en=releases, blkup=[], blkdn=[], stop=stop))

    t = wave["time"]
    en_rises = crossings(t, wave["EN"], vdd / 2, True)
    up, dn = pulses(wave, "UP", vdd), pulses(wave, "DN", vdd)
    if len(en_rises) != steps:
        raise spice.SpiceError(f"{name}: {len(en_rises)} EN releases, expected {steps}")
    widths = {"UP": [f - r for r, f in up if np.isfinite(f)],
              "DN": [f - r for r, f in dn if np.isfinite(f)]}
    if not widths["UP"] or not widths["DN"]:
        raise spice.SpiceError(f"{name}: no pulses")
    reset_width = min(np.median(widths["UP"]), np.median(widths["DN"]))
    wanted = "UP" if delay > PERIOD else "DN"

    wrong, stray, first = 0, 0, []
    for j, release in enumerate(en_rises):
        end = releases[j][1]
        wide = sorted([(r, pin) for pin, pairs in (("UP", up), ("DN", dn))
                       for r, f in pairs if release < r < end and f - r > reset_width + 20e-12])
        if not wide or wide[0][1] != wanted:
            wrong += 1
        first.append(wide[0] if wide else (np.nan, "none"))
        quiet_from = end + 2.5 * PERIOD
        quiet_to = en_rises[j + 1] if j + 1 < steps else stop
        stray += sum(1 for pairs in (up, dn) for r, _ in pairs if quiet_from < r < quiet_to)
    ckb_edges = crossings(t, wave["CKB"], vdd / 2, True)
    ref_edges = crossings(t, wave["REF"], vdd / 2, True)
    lead = np.median([r - nearest(ckb_edges, r - ckb_lead) for r in ref_edges[2:-2]])
    return {"wrong": wrong, "stray": stray, "reset": reset_width, "lead": lead,
            "first": [(pin, (r - rel) * 1e12) for (r, pin), rel in zip(first, en_rises)]}


def release_bench(corner, ckb_lead):
    delays = (7 * PERIOD / 8, 9 * PERIOD / 8)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda d: release_run(corner, d, ckb_lead), delays))
    for delay, result in zip(delays, results):
        label = round(delay / PERIOD * 8)
        print(f"# D = {label}T/8: first wide pulse (output, ps after EN) "
              + " ".join(f"{pin}:{dt:.0f}" for pin, dt in result["first"]))
    return {"wrong_first_pulses": sum(r["wrong"] for r in results),
            "release_cases": 2 * 16,
            "disabled_pulses": sum(r["stray"] for r in results),
            f"ckb_lead_ps_{corner.name}": results[0]["lead"] * 1e12}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("reset", "release"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ckb-lead-ps", type=float, default=55.0,
                        help="CKB ahead of REF at the PFD pins")
    args = parser.parse_args()
    corner = crossing.corner(args.corner) if args.corner in crossing.CROSSINGS \
        else spice.Corner.from_env(args.corner)
    if not have_detector_buffer():
        print("# detector_buffer missing: kit inverter pairs in its place")
    if not have_pump():
        print("# cp missing: kit INVx1 loads in place of the pump switches")
    if args.bench == "reset":
        figures = reset_bench(corner)
    else:
        # REF passes one more buffer than CKB, so its source leads by that much less
        figures = release_bench(corner, (args.ckb_lead_ps - BUFFER_PS) * 1e-12)
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except spice.SpiceError as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
