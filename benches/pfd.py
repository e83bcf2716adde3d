#!/usr/bin/env python3
"""Testbenches for the phase-frequency detector: reset width and offset, and the EN release."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ishphaselock import corners, decks, measure, spice  # noqa: E402

PERIOD = 625e-12
EDGE = 20e-12
START = 200e-12
BUFFER_PS = 6.5
OUTPUTS = ("UP", "UPB", "DN", "DNB")
WAVES = ("REF", "FB", "CKB", "EN") + OUTPUTS

# FB lag behind REF (ps), one a period, then 0 to the end of the reset run
LAGS_PS = [0, 0, 0, 0, 0, -12, -6, -3, -1, 1, 3, 6, 12, 0] + [20] * 6 + [0] * 2 + [-20] * 6 + [0] * 4
RESET_CYCLES = len(LAGS_PS) + 6
RESET_CKB_LEAD = 55e-12

# release run: warm-up periods, releases and periods from one release to the next
WARM = 4
STEPS = 16
SPAN = 8


def workdir_for(corner):
    if corner.netlist:
        return Path(corner.workdir) / "pfd"
    return spice.ROOT / "build" / "runs" / "pfd" / corner.name


def simulate(corner, deck, name, params):
    """Run one PFD deck in its own folder and read its waveforms."""
    workdir = decks.prepare(corner, workdir_for(corner) / name, params)
    decks.run(deck, workdir, name)
    stem = Path(deck).stem.split("_")[-1]
    return measure.read_wrdata(workdir / f"{stem}.txt", WAVES)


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
    lags = LAGS_PS
    ref = [START + k * PERIOD for k in range(RESET_CYCLES)]
    fb = [START + k * PERIOD + lags[min(k, len(lags) - 1)] * 1e-12 for k in range(RESET_CYCLES)]
    stop = ref[-1] + PERIOD
    up_block = (ref[14] + PERIOD / 2, ref[19] + PERIOD / 2)
    dn_block = (ref[22] + PERIOD / 2, ref[27] + PERIOD / 2)
    en_off = ref[len(lags)] + PERIOD / 2
    params = {"period": PERIOD, "edge": EDGE, "start": START, "cycles": RESET_CYCLES,
              "ckb_lead": RESET_CKB_LEAD, "stop": stop, "en_on": 50e-12, "en_off": en_off,
              "blkup_on": up_block[0], "blkup_off": up_block[1],
              "blkdn_on": dn_block[0], "blkdn_off": dn_block[1]}
    params.update({f"fb{k}": time for k, time in enumerate(fb)})
    wave = simulate(corner, "pfd_reset.sp", "reset", params)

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
def release_run(corner, delay, ckb_lead):
    vdd = corner.vdd
    cycles = WARM + STEPS * SPAN + 1
    ref = [START + k * PERIOD for k in range(cycles)]
    stop = ref[-1] + PERIOD / 2
    bases = [ref[WARM + j * SPAN] for j in range(STEPS)]
    releases = [(base + j * PERIOD / STEPS, base + 5 * PERIOD) for j, base in enumerate(bases)]
    name = f"release_{round(delay / PERIOD * 8)}"
    wave = simulate(corner, "pfd_release.sp", name, {
        "period": PERIOD, "edge": EDGE, "start": START, "cycles": cycles, "delay": delay,
        "ckb_lead": ckb_lead, "stop": stop, "warm": WARM, "span": SPAN})

    t = wave["time"]
    en_rises = crossings(t, wave["EN"], vdd / 2, True)
    up, dn = pulses(wave, "UP", vdd), pulses(wave, "DN", vdd)
    if len(en_rises) != STEPS:
        raise spice.SpiceError(f"{name}: {len(en_rises)} EN releases, expected {STEPS}")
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
        quiet_to = en_rises[j + 1] if j + 1 < STEPS else stop
        stray += sum(1 for pairs in (up, dn) for r, _ in pairs if quiet_from < r < quiet_to)
    ckb_edges = crossings(t, wave["CKB"], vdd / 2, True)
    ref_edges = crossings(t, wave["REF"], vdd / 2, True)
    lead = np.median([r - nearest(ckb_edges, r - ckb_lead) for r in ref_edges[2:-2]])
    return {"wrong": wrong, "stray": stray, "reset": reset_width, "lead": lead,
            "first": [(pin, (r - rel) * 1e12) for (r, pin), rel in zip(first, en_rises)]}


def release_bench(corner, ckb_lead, jobs=2):
    delays = (7 * PERIOD / 8, 9 * PERIOD / 8)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda d: release_run(corner, d, ckb_lead), delays))
    for delay, result in zip(delays, results):
        label = round(delay / PERIOD * 8)
        print(f"# D = {label}T/8: first wide pulse (output, ps after EN) "
              + " ".join(f"{pin}:{dt:.0f}" for pin, dt in result["first"]))
    return {"wrong_first_pulses": sum(r["wrong"] for r in results),
            "release_cases": len(delays) * STEPS,
            "disabled_pulses": sum(r["stray"] for r in results),
            f"ckb_lead_ps_{corner.name}": results[0]["lead"] * 1e12}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("reset", "release"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ckb-lead-ps", type=float, default=55.0,
                        help="CKB ahead of REF at the PFD pins")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2,
                        help="release decks run at once")
    args = parser.parse_args()
    corner = corners.resolve(args.corner)
    if args.bench == "reset":
        figures = reset_bench(corner)
    else:
        # REF passes one more buffer than CKB, so its source leads by that much less
        figures = release_bench(corner, (args.ckb_lead_ps - BUFFER_PS) * 1e-12, args.jobs)
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
