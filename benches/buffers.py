#!/usr/bin/env python3
"""Testbenches for the phase buffer, detector buffer and input buffer."""
import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ishphaselock import spice  # noqa: E402

import crossing  # noqa: E402

PERIOD = 625e-12
EDGE = 20e-12
FIT_STEPS = 14
FIT_MAX = 40e-15
FLOP = "DFFHQNx1_ASAP7_75t_L"
TIMEOUT = 600


def deck_head(corner, title, cells):
    lines = [f"* {title}", corner.header_lines().rstrip(),
             f".include {spice.KIT_NETLIST}"]
    for cell in cells:
        path = Path(corner.netlist) if corner.netlist else spice.ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.exists():
            raise spice.SpiceError(f"missing netlist {path}: run make netlists")
        lines.append(f".include {path}")
        if corner.netlist:
            break
    lines += [".options method=gear gmin=1e-10 rshunt=1e9 itl4=100", "VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    return lines


def tap_source(period=PERIOD):
    # a 20 ps edge through a source resistance; kit inverters here stall ngspice's step at some corners
    return [f"VSRC SRC 0 PULSE(0 {{vdd}} 100p {EDGE} {EDGE} {period / 2 - EDGE:.4g} {period:.4g})",
            "RTAP SRC TAP {200*rscale}"]


def delay_measures(node_in, node_out, prefix, edge=2):
    half = "'vdd/2'"
    return [f".meas tran {prefix}_tdr trig v({node_in}) val={half} rise={edge} "
            f"targ v({node_out}) val={half} rise={edge}",
            f".meas tran {prefix}_tdf trig v({node_in}) val={half} fall={edge} "
            f"targ v({node_out}) val={half} fall={edge}",
            f".meas tran {prefix}_tr trig v({node_out}) val='0.1*vdd' rise={edge} "
            f"targ v({node_out}) val='0.9*vdd' rise={edge}",
            f".meas tran {prefix}_tf trig v({node_out}) val='0.9*vdd' fall={edge} "
            f"targ v({node_out}) val='0.1*vdd' fall={edge}"]


def transient(stop):
    # a 1 ps step limit stalls the flop decks in ngspice, while 1.5 ps runs and moves delays by 0.1 ps
    return [f".tran 0.5p {stop:.4g} 0 1.5p", ".end", ""]


def run_measures(corner, text, name, keys):
    workdir = corner.workdir / "buffers" if corner.netlist else spice.ROOT / "build" / "runs" / "buffers" / corner.name
    try:
        log = spice.run(text, workdir, name, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise spice.SpiceError(f"{name}: no result in {TIMEOUT} s") from None
    found = spice.measures(log)
    missing = [key for key in keys if key not in found]
    if missing:
        raise spice.SpiceError(f"{name}: no value for {', '.join(missing)}")
    return found


def flop_pins(node, count, prefix="XF"):
    # D low, QN left open
    return [f"{prefix}{index} VSS VDD {node} VSS {prefix}QN{index} {FLOP}" for index in range(count)]


def phase_delay(corner, load_lines, name):
    text = deck_head(corner, f"phase buffer delay, {name}", ["phase_buffer", "detector_buffer"])
    text += tap_source()
    text += ["XDET VDD VSS TAP DETOUT detector_buffer",
             "XPB VDD VSS TAP OUT phase_buffer"]
    text += load_lines
    text += delay_measures("TAP", "OUT", "pb")
    text += transient(100e-12 + 3 * PERIOD)
    found = run_measures(corner, "\n".join(text), name, ["pb_tdr", "pb_tdf", "pb_tr", "pb_tf"])
    return found


def fit_flop_load(corner, flops=7, extra_ff=0.0):
    """Capacitor (F) on a phase buffer's output that matches the 50 % delay of real flop clock pins."""
    if isinstance(corner, str):
        corner = spice.Corner.named(corner)
    load = flop_pins("OUT", flops)
    if extra_ff:
        load.append(f"CX OUT 0 {{{extra_ff:g}f*cscale}}")
    tag = f"fit_{flops}_{extra_ff:g}".replace(".", "p")
    real = phase_delay(corner, load, f"{tag}_flops")
    target = (real["pb_tdr"] + real["pb_tdf"]) / 2

    low, high = 0.0, FIT_MAX
    for step in range(FIT_STEPS):
        middle = (low + high) / 2
        trial = phase_delay(corner, [f"CFIT OUT 0 {middle:.6g}"], f"{tag}_cap")
        delay = (trial["pb_tdr"] + trial["pb_tdf"]) / 2
        if delay < target:
            low = middle
        else:
            high = middle
    if high >= FIT_MAX or low <= 0.0:
        raise spice.SpiceError(f"flop load fit ran to a bound ({low:.3g} to {high:.3g} F)")
    return (low + high) / 2


def detector_delay(corner):
    text = deck_head(corner, "detector buffer delay", ["phase_buffer", "detector_buffer"])
    text += tap_source()
    text += ["XPB VDD VSS TAP POUT phase_buffer", "XDET VDD VSS TAP OUT detector_buffer",
             "CWT TAP 0 {0.15f*cscale*wire_scale}", "CWO OUT 0 {0.15f*cscale*wire_scale}"]
    text += flop_pins("POUT", 8, "XP")
    # worst sampler load: Q0 clocks five flops and the PFD input, taken as one more flop pin
    text += flop_pins("OUT", 6)
    text += delay_measures("TAP", "OUT", "db")
    text += transient(100e-12 + 3 * PERIOD)
    return run_measures(corner, "\n".join(text), "detector", ["db_tdr", "db_tdf", "db_tr", "db_tf"])


def phase_real(corner):
    load = flop_pins("OUT", 8) + ["CX OUT 0 {2f*cscale}", "CWO OUT 0 {0.15f*cscale*wire_scale}",
                                  "CWT TAP 0 {0.15f*cscale*wire_scale}"]
    return phase_delay(corner, load, "phase_real")


def inbuf_duty(corner, load_ff=4.0):
    text = deck_head(corner, "input buffer duty cycle", ["inbuf"])
    text += [f"VSRC SRC 0 PULSE(0 {{vdd}} 100p {EDGE} {EDGE} {PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})",
             "XDRV VSS VDD SRC CLKB INVx2_ASAP7_75t_L",
             "XDRV2 VSS VDD CLKB CLK INVx2_ASAP7_75t_L",
             "XIN VDD VSS CLK OUT inbuf",
             "CWI CLK 0 {0.15f*cscale*wire_scale}",
             # dummy cell input, divider clock and PFD CKB, estimated as one capacitor
             f"CL OUT 0 {{{load_ff:g}f*cscale}}",
             "CWO OUT 0 {0.15f*cscale*wire_scale}"]
    half = "'vdd/2'"
    for node in ("CLK", "OUT"):
        low = node.lower()
        text += [f".meas tran {low}_high trig v({node}) val={half} rise=3 targ v({node}) val={half} fall=3",
                 f".meas tran {low}_per trig v({node}) val={half} rise=3 targ v({node}) val={half} rise=4"]
    text += delay_measures("CLK", "OUT", "ib", edge=3)
    text += transient(100e-12 + 5 * PERIOD)
    found = run_measures(corner, "\n".join(text), "inbuf",
                         ["clk_high", "clk_per", "out_high", "out_per", "ib_tdr", "ib_tdf"])
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss, ff or a crossing (default: signoff's, else tt)")
    args = parser.parse_args()
    corner = crossing.corner(args.corner) if args.corner else spice.Corner.from_env()

    try:
        fit7 = fit_flop_load(corner, 7)
        fit8 = fit_flop_load(corner, 8, 2.0)
        phase = phase_real(corner)
        detector = detector_delay(corner)
        inbuf = inbuf_duty(corner)
    except spice.SpiceError as error:
        print(f"buffers: {error}", file=sys.stderr)
        return 1

    figures = {
        "fit_7_ff": fit7 * 1e15,
        "fit_8_plus_2_ff": fit8 * 1e15,
        "phase_delay_rise_ps": phase["pb_tdr"] * 1e12,
        "phase_delay_fall_ps": phase["pb_tdf"] * 1e12,
        "phase_edge_rise_ps": phase["pb_tr"] * 1e12,
        "phase_edge_fall_ps": phase["pb_tf"] * 1e12,
        "detector_delay_rise_ps": detector["db_tdr"] * 1e12,
        "detector_delay_fall_ps": detector["db_tdf"] * 1e12,
        "detector_edge_rise_ps": detector["db_tr"] * 1e12,
        "detector_edge_fall_ps": detector["db_tf"] * 1e12,
        "inbuf_in_duty_pct": 100 * inbuf["clk_high"] / inbuf["clk_per"],
        "inbuf_out_duty_pct": 100 * inbuf["out_high"] / inbuf["out_per"],
        "inbuf_delay_rise_ps": inbuf["ib_tdr"] * 1e12,
        "inbuf_delay_fall_ps": inbuf["ib_tdf"] * 1e12,
    }
    figures["inbuf_duty_shift_pct"] = figures["inbuf_out_duty_pct"] - figures["inbuf_in_duty_pct"]
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
