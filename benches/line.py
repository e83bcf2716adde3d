#!/usr/bin/env python3
"""Open line at the usable window's ends, every band: delay range, band overlap, delay gain."""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from ishphaselock import measure, spice  # noqa: E402
import buffers  # noqa: E402

FAST_PERIOD = 625e-12
SLOW_PERIOD = 1000e-12
SEGMENT = 6             # periods a probe holds its band and VC
RAMP = 2                # periods VC takes to move, so VCP can follow it
SETTLE = 4              # periods after a change before the delay is read
PULL_IN = 0.02          # comparators' 3 sigma offset and kickback, rounded up (vc_window bench)
FLOP = "DFFHQNx1_ASAP7_75t_L"
TAPS = " ".join(f"v(xline.t{k})" for k in range(17))


def window(corner):
    """Usable VC window (slow end, fast end): VLO and VHI pulled in."""
    return 0.42 * corner.vdd + PULL_IN, 0.58 * corner.vdd - PULL_IN


def preamble(corner, title, period, includes=()):
    """Models, cells, supplies, and the core clock onto clk_in.

    The clock comes through a resistor onto a 3 fF wire, not through kit inverters: the kit
    cells' milliohm parasitic resistors, or a bare gate behind the resistor, stall ngspice's
    time step at a source corner at ff.
    """
    files = [spice.KIT_NETLIST, spice.ROOT / "spice" / "line.spice", *includes]
    text = f"* {title}\n{corner.header_lines()}\n.param wire_scale=1\n{corner.cell_lines()}\n"
    text += "".join(f".include {path}\n" for path in files)
    return text + f"""
vdd VDD 0 {{vdd}}
vss VSS 0 0

* core clock with 20 ps edges through its source resistance
vclk clk_src 0 pulse(0 {{vdd}} 0.2n 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})
rclk clk_src clk_in {{200*rscale}}
cclk clk_in 0 {{3f*cscale}}
"""


def transient(stop, vectors, name):
    """The run and the waveform file shared by the line and loop decks.

    Gear and 100 Newton steps a time point: with trap and the default ten the whole loop
    stalls on its time step at ff.
    """
    return f"""
.options method=gear gmin=1e-10 rshunt=1e9 itl4=100
.tran 1p {stop:.4e} 0 3p
.save {vectors}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {vectors}
.endc
.end
"""


def probe_deck(corner, segments, period, cload, flops, name):
    """Bias, inbuf and line, stepping (band, VC) every SEGMENT periods."""
    span = SEGMENT * period
    start = 1e-9
    ramp = RAMP * period

    def pwl(values):
        points = [f"0 {values[0]:.4f}"]
        for index in range(1, len(values)):
            edge = start + index * span
            points += [f"{edge:.4e} {values[index - 1]:.4f}", f"{edge + ramp:.4e} {values[index]:.4f}"]
        return "pwl(" + " ".join(points) + ")"

    bits = [[corner.vdd * ((band >> bit) & 1) for band, _ in segments] for bit in range(3)]
    stop = start + len(segments) * span + 3e-9
    phases = " ".join(f"p{k}" for k in range(18))
    taps = " ".join(f"q{k}" for k in range(18))
    # every detector buffer drives its wire and about one sampler pin
    loads = []
    for k in range(18):
        loads.append(f"cl{k} p{k} 0 {cload:.4e}")
        if flops:
            loads.append(f"xf{k} VSS VDD p{k} VSS qn{k} {FLOP}")
        loads.append(f"cq{k} q{k} 0 {{1.15f*cscale*wire_scale}}")
    loads = "\n".join(loads)
    deck = preamble(corner, f"line probe {name}", period) + f"""xinbuf VDD VSS clk_in ck inbuf
cck ck 0 {{0.15f*cscale*wire_scale}}

* bias enabled, VC and band stepped
xbias VDD VSS VDD vbp vbpc vbn vbnc vbnx vbpx vmid vlo vhi bias
vc vc 0 {pwl([vc for _, vc in segments])}
vb0 b0 0 {pwl(bits[0])}
vb1 b1 0 {pwl(bits[1])}
vb2 b2 0 {pwl(bits[2])}
xline VDD VSS ck vc vbnx vbpx b0 b1 b2 {phases} {taps} line

* phase buffer loads
{loads}

""" + transient(stop, f"{TAPS} i(vdd)", name)
    return deck, start, span


def probe(corner, segments, period, cload, workdir, name, flops=False):
    """Line delay D (s) and supply power (W) in each (band, VC) segment, once settled.

    A first segment in the fastest setting lets the line start from rest without
    losing its first pulse; it is not reported.
    """
    segments = [(0, 0.58 * corner.vdd)] + list(segments)
    deck, start, span = probe_deck(corner, segments, period, cload, flops, name)
    spice.run(deck, workdir, name)
    names = TAPS.split() + ["i(vdd)"]
    data = measure.read_wrdata(Path(workdir) / f"{name}.txt", names)
    half = corner.vdd / 2
    taps = [measure.crossings(data["time"], data[tap], half, "rise") for tap in TAPS.split()]
    measure.check_chain(taps, period / 2)
    t0, t16 = taps[0], taps[16]
    times, errors = measure.pair_by_count(t0, t16, 0.0)
    delays, powers = [], []
    for index in range(len(segments)):
        begin = start + index * span + SETTLE * period
        end = start + (index + 1) * span
        chosen = errors[(times > begin) & (times < end)]
        if len(chosen) < 2:
            raise ValueError(f"{name}: no settled edges in segment {index}")
        delays.append(float(chosen.mean()) + period)
        inside = (data["time"] > begin) & (data["time"] < end)
        current = np.trapezoid(data["i(vdd)"][inside], data["time"][inside]) / (end - begin)
        powers.append(-current * corner.vdd)
    return delays[1:], powers[1:]


def workdir(corner):
    if corner.netlist:
        return Path(corner.workdir)
    return spice.ROOT / "build" / "runs" / "line" / f"{corner.name}_{corner.temp:g}"


def tuning_plot(path, steps=5):
    """Delay against VC for every band at tt, across VLO..VHI."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner = spice.Corner.named("tt")
    cload = buffers.fit_flop_load(corner, flops=8, extra_ff=2.0)
    voltages = np.linspace(0.42 * corner.vdd, 0.58 * corner.vdd, steps)
    segments = [(band, vc) for band in range(8) for vc in voltages]
    delays, _ = probe(corner, segments, FAST_PERIOD, cload, workdir(corner), "tuning")
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=90)
    for band in range(8):
        axes.plot(voltages, np.array(delays[band * steps:(band + 1) * steps]) * 1e12, "o-", ms=3,
                  label=f"band {band}")
    for level in (625, 1000):
        axes.axhline(level, color="grey", lw=0.6, ls=":")
    axes.set_xlabel("VC (V)")
    axes.set_ylabel("line delay D (ps)")
    axes.set_title("Line tuning, tt 0.70 V 25 C, schematic")
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def main():
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", help="draw the tuning curves at tt to this PNG instead")
    args = parser.parse_args()
    if args.plot:
        tuning_plot(args.plot)
        return
    corner = spice.Corner.from_env(args.corner)
    here = workdir(corner)
    slow_vc, fast_vc = window(corner)

    # one real flop and a capacitor for seven more pins and 2 fF on every phase buffer
    cload = buffers.fit_flop_load(corner, flops=7, extra_ff=2.0)
    segments = [(band, vc) for band in range(8) for vc in (fast_vc, slow_vc)]
    delays, powers = probe(corner, segments, FAST_PERIOD, cload, here, "bands", flops=True)
    slowest, _ = probe(corner, [(7, slow_vc)], SLOW_PERIOD, cload, here, "slowest", flops=True)

    fast = np.array(delays[0::2])
    slow = np.array(delays[1::2])
    overlap, pair = measure.band_overlap(fast, slow)

    print(f"flop_load_ff = {cload * 1e15:.3f}")
    print(f"vc_fast_v = {fast_vc:.4f}")
    print(f"vc_slow_v = {slow_vc:.4f}")
    print(f"fastest_ps = {fast[0] * 1e12:.2f}")
    print(f"slowest_ps = {slowest[0] * 1e12:.2f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"overlap_band = {pair}")
    for band in range(8):
        gain = math.log(slow[band] / fast[band]) / (fast_vc - slow_vc)
        print(f"gain_b{band}_per_v = {gain:.3f}")
    for band in range(8):
        print(f"d_fast_b{band}_ps = {fast[band] * 1e12:.2f}")
        print(f"d_slow_b{band}_ps = {slow[band] * 1e12:.2f}")
    print(f"power_b0_fast_uw = {powers[0] * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        print(f"line: {error}", file=sys.stderr)
        sys.exit(1)
