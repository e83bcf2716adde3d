#!/usr/bin/env python3
"""Testbench for the tap sampler: range code, EARLY, LATE and the PFD blocks."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from ishphaselock import spice  # noqa: E402
import div4  # noqa: E402

FREQUENCY = 1.6e9
PERIOD = 1.0 / FREQUENCY
TAPS = [0, 1, 4, 6, 8, 12, 16, 17]
OUTPUTS = ["S4", "S6", "S8", "S12", "EARLY", "LATE", "BLKUP", "BLKDN"]
PER_DECK = 4
START = 100e-12
READS = (1, 2)
# an ideal-model boundary closer than this is a toss-up for the flops
MARGIN = 6e-12


def buffer_cell():
    """Real detector buffer if its netlist is there, else a kit inverter pair."""
    if (spice.ROOT / "build" / "netlist" / "detector_buffer.spice").exists():
        return "detector_buffer", lambda name, tap, out: [f"{name} VDD VSS {tap} {out} detector_buffer"]
    return None, lambda name, tap, out: [f"{name}A VSS VDD {tap} {name}N INVx1_ASAP7_75t_L",
                                         f"{name}B VSS VDD {name}N {out} INVx1_ASAP7_75t_L"]


def dummy_pins(index, tap, clocks, datas):
    """Level-above dummy flop pins on one detector buffer output."""
    node = f"Q{index}_{tap}"
    lines = [f"XDC{index}_{tap}_{pin} VSS VDD {node} VSS DCQ{index}_{tap}_{pin} {div4.FLOP}"
             for pin in range(clocks)]
    lines += [f"XDD{index}_{tap}_{pin} VSS VDD VSS {node} DDQ{index}_{tap}_{pin} {div4.FLOP}"
              for pin in range(datas)]
    return lines


def instance(index, delay, duty, buffer, dummies=None):
    lines = []
    for tap, (clocks, datas) in (dummies or {}).items():
        lines += dummy_pins(index, tap, clocks, datas)
    width = duty * PERIOD - div4.EDGE
    for tap in TAPS:
        # the same periodic edges, with every source started inside the first period
        start = START + (tap * delay / 16) % PERIOD
        lines += [f"V{index}T{tap} T{index}_{tap} 0 PULSE(0 {{vdd}} {start:.6g} {div4.EDGE:.3g} "
                  f"{div4.EDGE:.3g} {width:.6g} {PERIOD:.6g})"]
        lines += buffer(f"XB{index}T{tap}", f"T{index}_{tap}", f"Q{index}_{tap}")
        lines += [f"CWT{index}_{tap} T{index}_{tap} 0 {div4.WIRE}",
                  f"CWQ{index}_{tap} Q{index}_{tap} 0 {div4.WIRE}"]
    taps = " ".join(f"Q{index}_{tap}" for tap in TAPS)
    outs = " ".join(f"{name}{index}" for name in OUTPUTS)
    lines.append(f"XS{index} VDD VSS {taps} {outs} tap_sampler")

    # PFD inputs on Q0 and Q16, retime flops and PFD block inputs on the outputs, each one kit gate
    for tap in (0, 16):
        lines.append(f"XPFD{index}_{tap} VSS VDD Q{index}_{tap} PFD{index}_{tap} INVx1_ASAP7_75t_L")
    for name in OUTPUTS:
        lines += [f"XL{name}{index} VSS VDD {name}{index} L{name}{index} INVx1_ASAP7_75t_L",
                  f"CW{name}{index} {name}{index} 0 {div4.WIRE}"]
    return lines


def ideal(delay, duty, tap, clock=0):
    """Level of tap sampled on clock's rise in a clean line, and its distance to a flip (s)."""
    phase = (-(tap - clock) * delay / 16) % PERIOD
    level = int(phase < duty * PERIOD)
    margin = min(abs(phase - duty * PERIOD), phase, PERIOD - phase)
    return level, margin


def expected(delay, duty):
    s4, m4 = ideal(delay, duty, 4)
    s6, m6 = ideal(delay, duty, 6)
    s8, m8 = ideal(delay, duty, 8)
    s12, m12 = ideal(delay, duty, 12)
    early, m17 = ideal(delay, duty, 17)
    q16, m16 = ideal(delay, duty, 16, clock=1)
    slow = s4 | s6
    code = {"S4": s4, "S6": s6, "S8": s8, "S12": s12, "EARLY": early, "LATE": 1 - q16,
            "BLKUP": int(not slow and not s8 and not s12), "BLKDN": int(slow or (s8 and not s12))}
    return code, min(m4, m6, m8, m12, m17, m16)


def run_deck(corner, cases, tag, buffer, cells, dummies=None):
    lines = div4.deck_head(corner, f"tap sampler, {tag}", cells)
    for index, (delay, duty) in enumerate(cases):
        lines += instance(index, delay, duty, buffer, dummies)
    stop = START + (READS[-1] + 0.8) * PERIOD
    nodes = [f"{name}{index}" for index in range(len(cases)) for name in OUTPUTS]
    # the flops' operating point search stalls on a deck this size, so start from zero
    time, wave = div4.run_waves(corner, lines, "sampler", tag, stop, nodes, start_cold=True)
    codes = []
    for index in range(len(cases)):
        reads = []
        for edge in READS:
            when = START + (edge + 0.6) * PERIOD
            reads.append({name: div4.level_at(time, wave[f"{name}{index}"], when, corner.vdd)
                          for name in OUTPUTS})
        code = dict(reads[-1])
        code["stable"] = int(all(read == reads[0] for read in reads))
        codes.append(code)
    return codes


def run_cases(corner, cases, buffer, cells, pool, dummies=None):
    groups = [cases[start:start + PER_DECK] for start in range(0, len(cases), PER_DECK)]
    return [pool.submit(run_deck, corner, group, f"deck{number}", buffer, cells, dummies)
            for number, group in enumerate(groups)]


def first_change(points, name, before, after, low, high):
    """Middle of the first step of name from before to after with delay in [low, high]."""
    inside = [(delay, code[name]) for delay, code in points if low <= delay <= high]
    for (d0, v0), (d1, v1) in zip(inside, inside[1:]):
        if v0 == before and v1 == after:
            return (d0 + d1) / 2
    raise spice.SpiceError(f"no {name} step from {before} to {after} between "
                           f"{low * 1e12:.0f} and {high * 1e12:.0f} ps")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss or ff (default: signoff's, else tt)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--matched", action="store_true",
                        help="add the dummy pins that match Q16 to Q0 (five clocks, one data pin)")
    parser.add_argument("--q1-clocks", type=int, default=0,
                        help="extra dummy clock pins on Q1")
    parser.add_argument("--points", default=None,
                        help="only these line delays (ps, comma separated, 50 %% duty): codes, no figures")
    args = parser.parse_args()
    corner = spice.Corner.named(args.corner) if args.corner else spice.Corner.from_env()

    early_edge, late_edge = 16 * PERIOD / 17, 16 * PERIOD / 15
    sweep = {round(PERIOD / 2 + step * PERIOD / 24, 15) for step in range(25)}
    for centre in (early_edge, late_edge):
        sweep |= {round(centre + offset * 1e-12, 15) for offset in range(-6, 7, 2)}
    sweep = sorted(sweep)
    r1 = [(delay, 0.5) for delay in sweep]
    r6 = [(2.8 * PERIOD, 0.5)]
    duty = [(factor * PERIOD, share) for share in (0.45, 0.55) for factor in (2.0, 2.1, 2.2)]
    centre = [(PERIOD, share) for share in (0.45, 0.55)]
    cases = r1 + r6 + duty + centre
    if args.points:
        cases = [(float(value) * 1e-12, 0.5) for value in args.points.split(",")]

    cell, buffer = buffer_cell()
    cells = ["tap_sampler"] + ([cell] if cell else [])
    check_divider = corner.name == "tt" and not corner.netlist and not args.points
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            divider = pool.submit(div4.div4_run, corner, FREQUENCY, "div4_sampler") \
                if check_divider else None
            dummies = {1: (args.q1_clocks, 0)}
            if args.matched:
                dummies.update({0: (0, 1), 16: (5, 0)})
            decks = run_cases(corner, cases, buffer, cells, pool, dummies)
            codes = [code for deck in decks for code in deck.result()]
            divider = divider.result() if divider else None
    except spice.SpiceError as error:
        print(f"sampler: {error}", file=sys.stderr)
        return 1

    print(f"# corner {corner.name}, {FREQUENCY / 1e9:g} GHz, taps through "
          f"{cell or 'INVx1 pairs'}, Q1 dummy clocks {args.q1_clocks}, "
          f"Q0/Q16 matched {int(args.matched)}")
    print("#  D_ps   D/T  duty  S4 S6 S8 S12 EARLY LATE BLKUP BLKDN  stable  ideal")
    model_misses, unstable = 0, 0
    for (delay, share), code in zip(cases, codes):
        want, margin = expected(delay, share)
        agree = all(code[name] == want[name] for name in OUTPUTS)
        if not agree and margin > MARGIN:
            model_misses += 1
        unstable += 1 - code["stable"]
        note = "ok" if agree else ("near edge" if margin <= MARGIN else "MISS")
        bits = "  ".join(f"{code[name]:>{max(2, len(name)) - 1}}" for name in OUTPUTS)
        print(f"# {delay * 1e12:6.1f} {delay / PERIOD:5.3f} {share:4.2f}  {bits}  "
              f"{code['stable']:>6}  {note}")

    if args.points:
        return 0

    figures = {}
    points = list(zip([delay for delay, _ in r1], codes[:len(r1)]))
    try:
        figures["early_edge_ps"] = 1e12 * first_change(points, "EARLY", 1, 0, 0.85 * PERIOD, 1.0 * PERIOD)
        figures["late_edge_ps"] = 1e12 * first_change(points, "LATE", 0, 1, 1.0 * PERIOD, 1.15 * PERIOD)
    except spice.SpiceError as error:
        print(f"sampler: {error}", file=sys.stderr)
        return 1
    window = [code for delay, code in points if early_edge + MARGIN < delay < late_edge - MARGIN]
    figures["lock_window_points"] = len(window)
    figures["lock_window_blocks"] = sum(code["BLKUP"] + code["BLKDN"] for code in window)
    r6_code = codes[len(r1)]
    figures["r6_code"] = int("".join(str(r6_code[name]) for name in ("S4", "S6", "S8", "S12")), 2)
    figures["r6_blkdn"] = r6_code["BLKDN"]
    figures["r6_blkup"] = r6_code["BLKUP"]
    duty_codes = codes[len(r1) + 1:len(r1) + 1 + len(duty)]
    figures["duty_cases"] = len(duty_codes)
    figures["duty_misses"] = sum(int(not (code["S4"] or code["S6"] or code["S8"]) or not code["BLKDN"]
                                     or code["BLKUP"]) for code in duty_codes)
    centre_codes = codes[len(r1) + 1 + len(duty):]
    figures["centre_misses"] = sum(int(code["S4"] or code["S6"] or code["BLKUP"] or code["BLKDN"])
                                   for code in centre_codes)
    figures["model_misses"] = model_misses
    figures["unstable_codes"] = unstable
    if divider:
        figures["div4_ok_tt"] = divider["ok"]
        figures["div4_det_delay_ps"] = divider["det_delay_ps"]
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    good = (figures["lock_window_blocks"] == 0 and figures["r6_blkdn"] == 1
            and figures["r6_blkup"] == 0 and figures["duty_misses"] == 0
            and figures["centre_misses"] == 0 and figures.get("div4_ok_tt", 1) == 1)
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
