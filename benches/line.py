#!/usr/bin/env python3
"""Open-loop testbench of the delay line: delay range, band overlap and delay gain."""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ishphaselock import spice  # noqa: E402

LINE = spice.ROOT / "spice" / "line.spice"
FLOP = "DFFHQNx1_ASAP7_75t_L"
DRIVER = "INVx2_ASAP7_75t_L"
EDGE = 20e-12
FAST_PERIOD = 625e-12
SLOW_PERIOD = 1000e-12
BANDS = range(8)
SETTLE_EDGES = 4
FIT_LOADS = np.arange(0.0, 12.01, 3.0) * 1e-15


def window(corner):
    """Usable VC window ends (slow, fast): VLO + 20 mV and VHI - 20 mV."""
    return round(0.42 * corner.vdd + 0.02, 4), round(0.58 * corner.vdd - 0.02, 4)


def workdir(corner):
    if corner.netlist:
        return Path(corner.workdir)
    return spice.ROOT / "build" / "runs" / "line" / f"{corner.name}_{corner.temp:g}"


def head(corner, title):
    for path in (LINE, spice.KIT_NETLIST):
        if not path.exists():
            raise spice.SpiceError(f"missing {path}")
    return [f"* {title}", corner.header_lines().rstrip(), ".param wire_scale=1",
            corner.cell_lines().rstrip(), f".include {spice.KIT_NETLIST}", f".include {LINE}",
            ".options method=trap", "VDD vdd 0 {vdd}", "VSS vss 0 0"]


def fit_flop_load(corner):
    """Capacitor that stands for seven flop clock pins plus 2 fF on a phase buffer."""
    vdd = corner.vdd
    lines = head(corner, "phase buffer load fit") + [
        f"VIN src 0 pulse(0 {{vdd}} 50p {EDGE} {EDGE} {FAST_PERIOD / 2 - EDGE:.4g} {FAST_PERIOD:.4g})",
        "VLO dlo 0 0"]

    # reference: eight real clock pins and 2 fF
    lines += [f"XDR vss vdd src in_ref {DRIVER}", "XPB_ref vdd 0 in_ref out_ref phase_buffer", "CX_ref out_ref 0 {2f*cscale}"]
    lines += [f"XF_ref{k} vss vdd out_ref dlo qn_ref{k} {FLOP}" for k in range(8)]

    # candidates: one real pin and a capacitor each
    for index, cap in enumerate(FIT_LOADS):
        lines += [f"XD{index} vss vdd src in{index} {DRIVER}",
                  f"XPB{index} vdd 0 in{index} out{index} phase_buffer",
                  f"C{index} out{index} 0 {cap:.4g}",
                  f"XF{index} vss vdd out{index} dlo qn{index} {FLOP}"]
    lines += [f".tran 1p {2.6 * FAST_PERIOD:.4g} 0 1p",
              f".meas tran t_ref trig v(in_ref) val={vdd / 2} fall=2 targ v(out_ref) val={vdd / 2} fall=2"]
    lines += [f".meas tran t_{index} trig v(in{index}) val={vdd / 2} fall=2 "
              f"targ v(out{index}) val={vdd / 2} fall=2" for index in range(len(FIT_LOADS))]
    lines += [".end"]
    found = spice.measures(spice.run("\n".join(lines) + "\n", workdir(corner), "flop_fit"))
    names = ["t_ref"] + [f"t_{index}" for index in range(len(FIT_LOADS))]
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SpiceError(f"load fit: no value for {missing}")
    delays = np.array([found[f"t_{index}"] for index in range(len(FIT_LOADS))])
    target = found["t_ref"]
    if not delays[0] <= target <= delays[-1]:
        raise spice.SpiceError(f"load fit: {target:.3g} s outside {delays[0]:.3g}..{delays[-1]:.3g}")
    # the grid is in cscale units of the deck, so divide it back out
    return float(np.interp(target, delays, FIT_LOADS)) / corner.cscale


def line_deck(corner, points, load, title="line"):
    """One ngspice session that runs every (band, vc, period) point in turn."""
    vdd = corner.vdd
    lines = head(corner, title) + [
        "VC vc 0 0.35", "VB0 b0 0 0", "VB1 b1 0 0", "VB2 b2 0 0", "VLO dlo 0 0",
        f"VIN src 0 pulse(0 {{vdd}} 50p {EDGE} {EDGE} {FAST_PERIOD / 2 - EDGE:.4g} {FAST_PERIOD:.4g})",
        f"XDR vss vdd src ckb {DRIVER}",
        "XIB vdd 0 ckb ck inbuf",
        "CCK ck 0 {0.15f*cscale*wire_scale}",
        "XB vdd 0 vdd vbp vbpc vbn vbnc vbnx vbpx vmid vlo vhi bias",
        "XL vdd 0 ck vc vbnx vbpx b0 b1 b2 " + " ".join(f"p{k}" for k in range(18))
        + " " + " ".join(f"q{k}" for k in range(18)) + " line"]
    for k in range(18):
        lines += [f"XF{k} vss vdd p{k} dlo qn{k} {FLOP}", f"CP{k} p{k} 0 {{{load * 1e15:.4g}f*cscale}}",
                  f"XQL{k} vss vdd q{k} ql{k} INVx1_ASAP7_75t_L"]
    # the flops' latches and the bias stall the operating point, so every run starts from zero
    lines += [".control", "set noaskquit"]
    names = []
    for index, (band, vc, period) in enumerate(points):
        first = 50e-12 + SETTLE_EDGES * period
        stop = first + 3 * period + 1.8e-9 * (0.45 + 0.27 * band) * (1.0 if corner.process != "ss" else 1.4)
        lines += [f"alter VB{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(3)]
        lines += [f"alter VC dc={vc}",
                  f"alter @VIN[pulse] = [ 0 {vdd} 50e-12 {EDGE:.4g} {EDGE:.4g} {period / 2 - EDGE:.4g} {period:.4g} ]",
                  f"tran 1p {stop:.4g} 0 1p uic",
                  f"meas tran d_{index} trig v(xl.t0) val={vdd / 2} rise={SETTLE_EDGES} "
                  f"targ v(xl.t16) val={vdd / 2} rise={SETTLE_EDGES}",
                  f"meas tran i_{index} avg i(VDD) from={first:.4g} to={first + 2 * period:.4g}",
                  f"meas tran vbnx_{index} find v(vbnx) at={first:.4g}"]
        names.append(f"d_{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def sweep(corner, points, load=None, name="line"):
    """Delays (s) and supply power (W) of the whole deck for each (band, vc, period)."""
    if load is None:
        load = fit_flop_load(corner)
    deck, names = line_deck(corner, points, load)
    found = spice.measures(spice.run(deck, workdir(corner), name))
    missing = [item for item in names if item not in found]
    if missing:
        raise spice.SpiceError(f"{corner.name}: no delay for {missing}")
    delays = [found[item] for item in names]
    power = [-found.get(f"i_{index}", float("nan")) * corner.vdd for index in range(len(points))]
    return delays, power, load


def delay(corner, band, vc, period, load=None):
    """Line delay D (s) from tap 0 to tap 16 at one band, VC (V) and input period (s)."""
    delays, _, _ = sweep(corner, [(band, vc, period)], load, name=f"point_b{band}")
    return delays[0]


def band_overlap(fast, slow):
    try:
        from ishphaselock.measure import band_overlap as shared
    except ImportError:
        shared = None
    if shared:
        return shared(fast, slow)[0]
    span = np.array(slow) - np.array(fast)
    return float(np.min((np.array(slow[:-1]) - np.array(fast[1:])) / np.minimum(span[:-1], span[1:]) * 100))


def plot(path, steps=5):
    """Delay against VC for every band at tt, across VLO..VHI."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner = spice.Corner.named("tt")
    voltages = np.linspace(0.42 * corner.vdd, 0.58 * corner.vdd, steps)
    points = [(band, vc, FAST_PERIOD if band < 4 else SLOW_PERIOD) for band in BANDS for vc in voltages]
    delays, _, _ = sweep(corner, points, name="tuning")
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=90)
    for band in BANDS:
        axes.plot(voltages, np.array(delays[band * steps:(band + 1) * steps]) * 1e12, "o-", ms=3,
                  label=f"band {band}")
    for level in (625, 1000):
        axes.axhline(level, color="grey", lw=0.6, ls=":")
    axes.set_xlabel("VC (V)")
    axes.set_ylabel("line delay D (ps)")
    axes.set_title("Delay line tuning, tt 0.70 V 25 C")
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--plot":
        plot(sys.argv[2])
        return
    corner = spice.Corner.from_env()
    slow_vc, fast_vc = window(corner)
    points = []
    for band in BANDS:
        period = FAST_PERIOD if band < 4 else SLOW_PERIOD
        points += [(band, fast_vc, period), (band, slow_vc, period)]
    # the range ends at the frequencies that use them
    points[0] = (0, fast_vc, FAST_PERIOD)
    points[-1] = (7, slow_vc, SLOW_PERIOD)
    delays, power, load = sweep(corner, points)
    fast = [delays[2 * band] * 1e12 for band in BANDS]
    slow = [delays[2 * band + 1] * 1e12 for band in BANDS]

    print(f"flop_load_ff = {load * 1e15:.3f}")
    print(f"fastest_ps = {fast[0]:.2f}")
    print(f"slowest_ps = {slow[7]:.2f}")
    print(f"overlap_pct = {band_overlap(fast, slow):.2f}")
    for band in BANDS:
        gain = abs(math.log(slow[band] / fast[band])) / (fast_vc - slow_vc)
        print(f"gain_b{band}_per_v = {gain:.3f}")
    for band in BANDS:
        print(f"d_fast_b{band}_ps = {fast[band]:.2f}")
        print(f"d_slow_b{band}_ps = {slow[band]:.2f}")
    print(f"power_b0_fast_uw = {power[0] * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        print(f"line: {error}", file=sys.stderr)
        sys.exit(1)
