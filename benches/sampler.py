#!/usr/bin/env python3
"""Testbench for the tap sampler: range code, EARLY, LATE and the PFD blocks."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ishphaselock import corners, decks, model, model_decks, spice  # noqa: E402

PERIOD = 625e-12
OUTPUTS = ["S4", "S6", "S8", "S12", "EARLY", "LATE", "BLKUP", "BLKDN"]
NODES = {"S4": "s4", "S6": "s6", "S8": "s8", "S12": "s12", "EARLY": "early", "LATE": "late",
         "BLKUP": "blkup", "BLKDN": "blkdn"}
Q1_LOAD = "3f"          # the core's trim on Q1 (cdq1)
BISECTIONS = 6          # each edge found to 32 ps / 2**6 = 0.5 ps
MARGIN = 6e-12          # a model boundary closer than this is a toss-up for the flops


def workdir_for(corner):
    if corner.netlist:
        return Path(corner.workdir) / "sampler"
    return spice.ROOT / "build" / "runs" / "loop" / "sampler" / corner.name


def read(corner, delay, duty, tag):
    """Every output after the second and third tap 0 edges, as 0/1, and whether they agree."""
    workdir = decks.prepare(corner, workdir_for(corner) / tag,
                            {"delay": delay, "duty": duty, "period": PERIOD, "q1_load": Q1_LOAD})
    found = spice.measures(decks.run("sampler.sp", workdir, "sampler"))
    code = {}
    for name, node in NODES.items():
        first, second = (found.get(f"{node}_{read}") for read in "ab")
        if first is None or second is None:
            raise spice.SpiceError(f"sampler {tag}: no reading of {name}")
        code[name] = int(second > corner.vdd / 2)
        code.setdefault("stable", 1)
        code["stable"] &= int((first > corner.vdd / 2) == (second > corner.vdd / 2))
    return code


def model_thresholds(corner):
    """(early_ratio, late_ratio, s8_skew) as the model bench measures them at this corner."""
    workdir = workdir_for(corner) / "model_sampler"
    model_decks.write_corner(corner, workdir)
    return model_decks.sampler_thresholds(workdir)


def expected(delay, duty, thresholds):
    """The loop model's outputs, and the least time from a reading to one of its edges (s)."""
    levels = model.sampler(delay, PERIOD, duty, *thresholds)
    code = dict(zip(OUTPUTS[:6], levels))
    code["BLKUP"], code["BLKDN"] = model.range_blocks(*levels[:4])
    return code, min(model.sampler_margins(delay, PERIOD, duty, *thresholds))


def edge(corner, name, before, centre):
    """Line delay at which name leaves its value before, bisected within 16 ps of centre."""
    low, high = centre - 16e-12, centre + 16e-12
    for bound, want in ((low, before), (high, 1 - before)):
        if read(corner, bound, 0.5, f"{name.lower()}_bound")[name] != want:
            raise spice.SpiceError(f"{name} does not change between {low * 1e12:.1f} and "
                                   f"{high * 1e12:.1f} ps")
    for step in range(BISECTIONS):
        middle = (low + high) / 2
        if read(corner, middle, 0.5, f"{name.lower()}_{step}")[name] == before:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss or ff (default: signoff's, else tt)")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    corner = corners.corner(args.corner) if args.corner else spice.Corner.from_env()

    sweep = [(PERIOD / 2 + step * PERIOD / 12, 0.5) for step in range(13)]
    low, high = 16 * PERIOD / 17 + MARGIN, 16 * PERIOD / 15 - MARGIN
    sweep += [(low + step * (high - low) / 4, 0.5) for step in range(5)]
    sweep.sort()
    r6 = [(2.8 * PERIOD, 0.5)]
    duty = [(factor * PERIOD, share) for share in (0.45, 0.55) for factor in (2.0, 2.1, 2.2)]
    centre = [(PERIOD, share) for share in (0.45, 0.55)]
    cases = sweep + r6 + duty + centre

    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            measured = pool.submit(model_thresholds, corner)
            early = pool.submit(edge, corner, "EARLY", 1, 16 * PERIOD / 17)
            late = pool.submit(edge, corner, "LATE", 0, 16 * PERIOD / 15)
            codes = list(pool.map(lambda item: read(corner, item[1][0], item[1][1], f"case{item[0]}"),
                                  enumerate(cases)))
            early_edge, late_edge = early.result(), late.result()
            thresholds = measured.result()
    except (spice.SpiceError, model_decks.BenchError) as error:
        print(f"sampler: {error}", file=sys.stderr)
        return 1

    print(f"# corner {corner.name}, {1e-9 / PERIOD:g} GHz, Q1 trim {Q1_LOAD}F")
    print(f"# model: early_ratio {thresholds[0]:.4f}, late_ratio {thresholds[1]:.4f}, "
          f"s8_skew {thresholds[2] * 1e12:.1f} ps (model_sampler.sp)")
    print("#  D_ps   D/T  duty  S4 S6 S8 S12 EARLY LATE BLKUP BLKDN  stable  model")
    misses, unstable = 0, 0
    for (delay, share), code in zip(cases, codes):
        want, margin = expected(delay, share, thresholds)
        agree = all(code[name] == want[name] for name in OUTPUTS)
        misses += int(not agree and margin > MARGIN)
        unstable += 1 - code["stable"]
        note = "ok" if agree else ("near edge" if margin <= MARGIN else "MISS")
        bits = "  ".join(f"{code[name]:>{max(2, len(name)) - 1}}" for name in OUTPUTS)
        print(f"# {delay * 1e12:6.1f} {delay / PERIOD:5.3f} {share:4.2f}  {bits}  "
              f"{code['stable']:>6}  {note}")

    window = [code for (delay, _), code in zip(sweep, codes)
              if 16 * PERIOD / 17 + MARGIN < delay < 16 * PERIOD / 15 - MARGIN]
    r6_code = codes[len(sweep)]
    duty_codes = codes[len(sweep) + 1:len(sweep) + 1 + len(duty)]
    centre_codes = codes[len(sweep) + 1 + len(duty):]
    figures = {
        "early_edge_ps": early_edge * 1e12,
        "late_edge_ps": late_edge * 1e12,
        "model_early_edge_ps": thresholds[0] * PERIOD * 1e12,
        "model_late_edge_ps": thresholds[1] * PERIOD * 1e12,
        "model_s8_skew_ps": thresholds[2] * 1e12,
        "lock_window_points": len(window),
        "lock_window_blocks": sum(code["BLKUP"] + code["BLKDN"] for code in window),
        "r6_code": int("".join(str(r6_code[name]) for name in ("S4", "S6", "S8", "S12")), 2),
        "r6_blkdn": r6_code["BLKDN"],
        "r6_blkup": r6_code["BLKUP"],
        "duty_cases": len(duty_codes),
        "duty_misses": sum(int(not (code["S4"] or code["S6"] or code["S8"]) or not code["BLKDN"]
                               or code["BLKUP"]) for code in duty_codes),
        "centre_misses": sum(int(code["S4"] or code["S6"] or code["BLKUP"] or code["BLKDN"])
                             for code in centre_codes),
        "model_misses": misses,
        "unstable_codes": unstable,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    good = (figures["lock_window_blocks"] == 0 and figures["r6_blkdn"] == 1
            and figures["r6_blkup"] == 0 and figures["duty_misses"] == 0
            and figures["centre_misses"] == 0 and figures["model_misses"] == 0
            and figures["unstable_codes"] == 0)
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
