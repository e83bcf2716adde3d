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
AFTER = 90e-9           # record after the release
TOLERANCE = 10e-12
HOLD = 50e-9


def search_band(corner, workdir):
    """The band a binary search at VMID would pick: the slowest band that is not too slow."""
    vmid = 0.5 * corner.vdd
    band, probes = 0, []
    for bit in (4, 2, 1):
        probe = band | bit
        delay = line.line_delay(corner, probe, vmid, PERIOD, workdir / f"probe{probe}")
        probes.append((probe, delay))
        if delay <= PERIOD:
            band = probe
    return band, probes


def preset_vc(corner, band, target, workdir, steps=5):
    """VC that gives a line delay of target in this band, by secant steps on ln D."""
    import math
    lo, hi = 0.42 * corner.vdd, 0.58 * corner.vdd
    points = [(v, line.line_delay(corner, band, v, PERIOD, workdir / f"vc{i}"))
              for i, v in enumerate((lo, hi))]
    for step in range(steps):
        (v1, d1), (v2, d2) = points[-2], points[-1]
        if abs(d2 - target) < 1e-12:
            break
        slope = (math.log(d2) - math.log(d1)) / (v2 - v1)
        if slope == 0:
            raise RuntimeError("line delay does not depend on VC")
        v = v2 + (math.log(target) - math.log(d2)) / slope
        v = min(max(v, 0.1), 0.6)
        points.append((v, line.line_delay(corner, band, v, PERIOD, workdir / f"vc{step + 2}")))
    v, d = min(points, key=lambda p: abs(p[1] - target))
    return v, d


def loop_deck(corner, band, vc0, cload, stop):
    bits = [(band >> k) & 1 for k in range(3)]
    level = {0: "VSS", 1: "VDD"}
    phases = " ".join(f"p{k}" for k in range(18))
    loads = "\n".join(f"cl{k} p{k} 0 {cload:.4e}" for k in range(18))
    return f"""* ishphaselock whole loop, band {band}
{corner.header_lines()}
.param wire_scale=1
{corner.cell_lines()}
.include {spice.KIT_NETLIST}
.include {spice.ROOT / 'spice' / 'line.spice'}
.include {spice.ROOT / 'spice' / 'dll_core.spice'}

* supply
vdd VDD 0 {{vdd}}
vss VSS 0 0

* core clock through its driver
vclk clk_src 0 pulse(0 {{vdd}} 0.2n 20p 20p {PERIOD / 2 - 20e-12:.4e} {PERIOD:.4e})
xdrv1 VSS VDD clk_src clk_n INVx2_ASAP7_75t_L
xdrv2 VSS VDD clk_n clk_in INVx2_ASAP7_75t_L

* logic outputs: pump enable raised once, divider reset released early
ven en_src 0 pwl(0 {{vdd}} {RELEASE:.4e} {{vdd}} {RELEASE + 20e-12:.4e} 0)
xen VSS VDD en_src pump_en INVx1_ASAP7_75t_L
vrst rst_src 0 pwl(0 0 1n 0 1.02n {{vdd}})
xrst VSS VDD rst_src rst INVx1_ASAP7_75t_L

xcore VDD VSS clk_in VDD rst VSS VDD pump_en {level[bits[0]]} {level[bits[1]]} {level[bits[2]]} vc
+ {phases}
+ clk_div4 det0 det1 det2 det3 det4 det5 vc_low vc_high dll_core

* phase buffer loads: eight flop clock pins and 2 fF, fitted
{loads}

.ic v(vc)={vc0:.5f}
.options method=trap
.tran 1p {stop:.4e} 0 1p
.save v(xcore.xline.tap0) v(xcore.xline.tap16) v(vc) v(pump_en)
.control
run
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(xcore.xline.tap0) v(xcore.xline.tap16) v(vc)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    args = parser.parse_args()

    corner = spice.Corner.from_env(args.corner)
    workdir = Path(corner.workdir) / "loop"

    cload = buffers.fit_flop_load(corner, flops=8, extra_ff=2.0)
    band, probes = search_band(corner, workdir / "search")
    for probe, delay in probes:
        print(f"# search probe band {probe}: D = {delay * 1e12:.1f} ps")
    vc0, d0 = preset_vc(corner, band, 9 * PERIOD / 8, workdir / "preset")

    stop = RELEASE + AFTER
    log = spice.run(loop_deck(corner, band, vc0, cload, stop), workdir, "loop")
    data = measure.read_wrdata(workdir / "loop.txt",
                               ["v(xcore.xline.tap0)", "v(xcore.xline.tap16)", "v(vc)"])
    half = corner.vdd / 2
    t0 = measure.crossings(data["time"], data["v(xcore.xline.tap0)"], half, "rise")
    t16 = measure.crossings(data["time"], data["v(xcore.xline.tap16)"], half, "rise")
    times, errors = measure.pair_by_count(t0, t16, 0.0)
    lock = measure.lock_time(times - RELEASE, errors, TOLERANCE, HOLD)
    static = measure.static_error(times - RELEASE, errors, lock)

    print(f"band = {band}")
    print(f"cload_ff = {cload * 1e15:.3f}")
    print(f"vc_preset_v = {vc0:.4f}")
    print(f"d_preset_ps = {d0 * 1e12:.1f}")
    print(f"first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"vc_final_v = {data['v(vc)'][-1]:.4f}")
    print(f"lock_ns = {lock * 1e9:.3f}")
    print(f"static_error_ps = {abs(static) * 1e12:.3f}")

    if args.plot:
        import plot_lock
        plot_lock.plot(times - RELEASE, errors, data, RELEASE, args.plot)


if __name__ == "__main__":
    main()
