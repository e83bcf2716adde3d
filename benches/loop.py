#!/usr/bin/env python3
"""Whole transistor loop at 1.6 GHz: searched band, VC preset for D = 9T/8, released as in R5."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from ishphaselock import measure, spice  # noqa: E402
import buffers  # noqa: E402
import line  # noqa: E402

PERIOD = 625e-12
RELEASE = 4e-9          # bench raises PUMP_EN here; the PFD applies it on a later falling edge
AFTER = 110e-9          # record after the release; a lock is confirmed only with 50 ns after it
TOLERANCE = 10e-12
HOLD = 50e-9
TAPS = " ".join(f"v(xcore.xline.t{k})" for k in range(17))


def search_band(corner, cload, workdir):
    """The band a binary search at VMID picks: the slowest band whose delay is within T.

    The sampler reads a line slower than T as S8 high, so each decision keeps the
    probed bit only when the band is not too slow.
    """
    vmid = 0.5 * corner.vdd
    delays, _ = line.probe(corner, [(band, vmid) for band in range(8)], PERIOD, cload, workdir, "bands")
    band = 0
    for bit in (4, 2, 1):
        if delays[band | bit] <= PERIOD:
            band |= bit
    return band, delays


def preset_vc(corner, cload, band, target, workdir):
    """VC for a line delay of target in this band, interpolated in ln D."""
    import numpy as np
    # from the fast end down, in small steps, so the line never loses a pulse
    voltages = np.linspace(0.64 * corner.vdd, 0.22 * corner.vdd, 10)
    delays, _ = line.probe(corner, [(band, v) for v in voltages], PERIOD, cload, workdir, "preset")
    delays = np.array(delays)
    order = np.argsort(delays)
    # a band whose floor current can't reach the target starts from its slowest point
    if not delays.min() <= target <= delays.max():
        print(f"# band {band} spans {delays.min() * 1e12:.0f} to {delays.max() * 1e12:.0f} ps, "
              f"short of {target * 1e12:.0f} ps")
    vc = float(np.interp(np.log(target), np.log(delays[order]), voltages[order]))
    reached = float(np.exp(np.interp(vc, voltages[::-1], np.log(delays[::-1]))))
    return vc, reached


def loop_deck(corner, band, vc0, cload, stop):
    bits = [(band >> k) & 1 for k in range(3)]
    level = {0: "VSS", 1: "VDD"}
    phases = " ".join(f"p{k}" for k in range(18))
    loads = "\n".join(f"cl{k} p{k} 0 {cload:.4e}" for k in range(18))
    core = spice.ROOT / "spice" / "dll_core.spice"
    return line.preamble(corner, f"ishphaselock whole loop, band {band}", PERIOD, [core]) + f"""
* logic outputs: pump enable raised once, divider reset released early
ven en_src 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 20e-12:.4e} {{vdd}})
ren en_src pump_en {{1k*rscale}}
cen pump_en 0 {{3f*cscale}}
vrst rst_src 0 pwl(0 {{vdd}} 1n {{vdd}} 1.02n 0)
rrst rst_src rst {{1k*rscale}}
crst rst 0 {{3f*cscale}}

xcore VDD VSS clk_in VDD rst VSS VDD pump_en {level[bits[0]]} {level[bits[1]]} {level[bits[2]]} vc
+ {phases}
+ clk_div4 det0 det1 det2 det3 det4 det5 vc_low vc_high dll_core

* phase buffer loads: eight flop clock pins and 2 fF, fitted
{loads}

.ic v(vc)={vc0:.5f}
""" + line.transient(stop, f"{TAPS} v(vc)", "loop")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    args = parser.parse_args()

    corner = spice.Corner.from_env(args.corner)
    workdir = Path(corner.workdir) / "loop"

    cload = buffers.fit_flop_load(corner, flops=8, extra_ff=2.0)
    band, delays = search_band(corner, cload, workdir)
    for index, delay in enumerate(delays):
        print(f"d_vmid_b{index}_ps = {delay * 1e12:.1f}")
    vc0, d0 = preset_vc(corner, cload, band, 9 * PERIOD / 8, workdir)

    stop = RELEASE + AFTER
    spice.run(loop_deck(corner, band, vc0, cload, stop), workdir, "loop")
    data = measure.read_wrdata(workdir / "loop.txt", TAPS.split() + ["v(vc)"])
    half = corner.vdd / 2
    taps = [measure.crossings(data["time"], data[tap], half, "rise") for tap in TAPS.split()]
    cell = measure.check_chain(taps, PERIOD / 2)
    t0, t16 = taps[0], taps[16]
    times, errors = measure.pair_by_count(t0, t16, 0.0)
    # A lock that the record can't confirm reads as the whole record, past the limit.
    record = times[-1] - RELEASE
    try:
        lock = measure.lock_time(times - RELEASE, errors, TOLERANCE, HOLD)
    except ValueError as error:
        print(f"# not locked: {error}")
        print(f"last_excursion_ns = {measure.last_excursion(times - RELEASE, errors, TOLERANCE) * 1e9:.3f}")
        lock = record
    static = measure.static_error(times - RELEASE, errors, min(lock, record - HOLD / 2))

    print(f"band = {band}")
    print(f"cload_ff = {cload * 1e15:.3f}")
    print(f"vc_preset_v = {vc0:.4f}")
    print(f"d_preset_ps = {d0 * 1e12:.1f}")
    print(f"release_error_ps = {errors[times > RELEASE][0] * 1e12:.2f}")
    print(f"vc_final_v = {data['v(vc)'][-1]:.4f}")
    print(f"slowest_cell_ps = {cell * 1e12:.1f}")
    print(f"lock_ns = {lock * 1e9:.3f}")
    print(f"static_error_ps = {abs(static) * 1e12:.3f}")

    if args.plot:
        import plot_lock
        plot_lock.plot(times - RELEASE, errors, data, RELEASE, args.plot)


if __name__ == "__main__":
    main()
