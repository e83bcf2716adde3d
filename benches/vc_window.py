#!/usr/bin/env python3
"""Testbench for the VC window comparators: thresholds, kickback and an offset estimate."""
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ishphaselock import spice  # noqa: E402

PERIOD = 2.5e-9
EDGE = 20e-12
CYCLES = 16
SEARCH_MV = 30.0
SEARCH_STEPS = 10
SIGMA_ONE_FIN_MV = 15.0
NUDGE_MV = 10.0
C_LF = "0.5p"

# matched pairs of the low comparator, as netlisted, whose mismatch is estimated by sensitivity
SENSED = {"input_pair": ("NM2", "NM3"), "latch_n": ("NM4", "NM5"), "latch_p": ("NM6", "NM7"), "reset": ("NM8", "NM9")}


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.vlo = 0.42 * corner.vdd
        self.vhi = 0.58 * corner.vdd
        if corner.netlist:
            self.workdir = corner.workdir / "vc_window"
        else:
            self.workdir = spice.ROOT / "build" / "runs" / "vc_window" / corner.name
        source = Path(corner.netlist) if corner.netlist else spice.ROOT / "build" / "netlist" / "vc_window.spice"
        if not source.exists():
            raise spice.SpiceError(f"missing netlist {source}: run make netlists")
        self.netlist = source.read_text()
        block = re.search(r"^\.subckt vc_window .*?^\.ends", self.netlist, re.M | re.S | re.I)
        if not block:
            raise spice.SpiceError(f"no subcircuit vc_window in {source}")
        self.span = block.span()
        self.cell = block.group(0)
        self.runs = 0

    def cell_text(self, nudge=None):
        """The netlist, with one device's threshold moved by NUDGE_MV when nudge names it."""
        if nudge is None:
            return self.netlist
        cell, count = re.subn(rf"^({nudge} .*)$", rf"\1 delvtrand={NUDGE_MV * 1e-3:g}",
                              self.cell, count=1, flags=re.M)
        if count != 1:
            raise spice.SpiceError(f"no device {nudge} in the vc_window netlist")
        return self.netlist[:self.span[0]] + cell + self.netlist[self.span[1]:]

    def deck(self, vc, stop, nudge=None, hold=False):
        name = f"cell_{nudge or 'nominal'}.spice"
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / name).write_text(self.cell_text(nudge))
        lines = ["* vc window comparators", self.corner.header_lines().rstrip(),
                 ".param wire_scale=1", f".include {spice.KIT_NETLIST}", f".include {name}",
                 ".options method=trap", "VDD VDD 0 {vdd}", "VSS VSS 0 0",
                 # divide-by-four clock through kit inverters
                 f"VSRC SRC 0 PULSE(0 {{vdd}} 200p {EDGE} {EDGE} {PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})",
                 "XCK1 VSS VDD SRC CKB INVx1_ASAP7_75t_L",
                 "XCK2 VSS VDD CKB CLK INVx2_ASAP7_75t_L",
                 "CWC CLK 0 {0.15f*cscale*wire_scale}",
                 # the bias block's reference divider, about 100k in all
                 "RD1 VDD VHI {42k*rscale}", "RD2 VHI VMID {8k*rscale}",
                 "RD3 VMID VLO {8k*rscale}", "RD4 VLO 0 {42k*rscale}",
                 "CWL VLO 0 {0.15f*cscale*wire_scale}", "CWH VHI 0 {0.15f*cscale*wire_scale}",
                 f"CLF VC 0 {{{C_LF}*cscale}}",
                 "XW VDD VSS CLK VC VLO VHI VC_LOW VC_HIGH vc_window",
                 "CLL VC_LOW 0 {1f*cscale}", "CLH VC_HIGH 0 {1f*cscale}"]
        if hold:
            # C_LF starts at the operating point and is then held only by a very large resistor,
            # so each kick stays on it as in the loop
            lines += [f"VSET SET 0 {vc:.6f}", "RSET SET VC 1g"]
        else:
            lines += [f"VSET SET 0 {vc:.6f}", "RSET SET VC 1k"]
        return lines

    def decide(self, vc, nudge=None):
        """Both outputs after the last evaluation, as 0 or 1."""
        stop = 200e-12 + CYCLES * PERIOD
        sample = stop - PERIOD / 4
        lines = self.deck(vc, stop, nudge)
        lines += [f".meas tran low find v(VC_LOW) at={sample:.4g}",
                  f".meas tran high find v(VC_HIGH) at={sample:.4g}",
                  f".tran 1p {stop:.4g} 0 2p", ".end", ""]
        self.runs += 1
        log = spice.run("\n".join(lines), self.workdir, "decide")
        found = spice.measures(log)
        if "low" not in found or "high" not in found:
            raise spice.SpiceError("decide: no output level")
        half = self.corner.vdd / 2
        for value in (found["low"], found["high"]):
            if abs(value - half) < 0.3 * self.corner.vdd:
                raise spice.SpiceError(f"decide: output not a logic level ({value:.3f} V)")
        return found["low"] > half, found["high"] > half

    def threshold(self, which, nudge=None):
        """VC (V) at which VC_LOW or VC_HIGH flips, by bisection around its reference."""
        center = self.vlo if which == "low" else self.vhi
        below, above = center - SEARCH_MV * 1e-3, center + SEARCH_MV * 1e-3
        index = 0 if which == "low" else 1
        want_below, want_above = (True, False) if which == "low" else (False, True)
        if self.decide(below, nudge)[index] != want_below or self.decide(above, nudge)[index] != want_above:
            raise spice.SpiceError(f"{which} comparator does not flip within +-{SEARCH_MV} mV")
        for step in range(SEARCH_STEPS):
            middle = (below + above) / 2
            if self.decide(middle, nudge)[index] == want_below:
                below = middle
            else:
                above = middle
        return (below + above) / 2

    def kickback(self, vc):
        """Peak excursion of VC (V) about its value before a clock, on C_LF alone."""
        stop = 200e-12 + CYCLES * PERIOD
        start = stop - PERIOD
        lines = self.deck(vc, stop, hold=True)
        lines += [f".meas tran vstart find v(VC) at={start:.4g}",
                  f".meas tran vmax max v(VC) from={start:.4g} to={stop:.4g}",
                  f".meas tran vmin min v(VC) from={start:.4g} to={stop:.4g}",
                  f".meas tran imax max v(XW.VCI_LO) from={start:.4g} to={stop:.4g}",
                  f".meas tran imin min v(XW.VCI_LO) from={start:.4g} to={stop:.4g}",
                  f".tran 1p {stop:.4g} 0 2p", ".end", ""]
        self.runs += 1
        log = spice.run("\n".join(lines), self.workdir, "kickback")
        found = spice.measures(log)
        for key in ("vstart", "vmax", "vmin", "imax", "imin"):
            if key not in found:
                raise spice.SpiceError(f"kickback: no {key}")
        peak = max(found["vmax"] - found["vstart"], found["vstart"] - found["vmin"])
        return peak, found["imax"] - found["imin"]


def pair_sigma_mv(nfin):
    return math.sqrt(2) * SIGMA_ONE_FIN_MV / math.sqrt(nfin)


def fins(netlist, device):
    match = re.search(rf"^{device} .*nfin=(\d+)", netlist, re.M)
    if not match:
        raise spice.SpiceError(f"no fin count for {device}")
    return int(match.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss or ff (default: signoff's, else tt)")
    parser.add_argument("--quick", action="store_true", help="skip the latch sensitivity runs")
    args = parser.parse_args()
    corner = spice.Corner.named(args.corner) if args.corner else spice.Corner.from_env()
    bench = Bench(corner)

    try:
        thr_lo = bench.threshold("low")
        thr_hi = bench.threshold("high")
        kicks = [bench.kickback(vc) for vc in (bench.vlo, 0.5 * corner.vdd, bench.vhi)]

        # offset: each pair's fin sigma, referred to the input by its simulated sensitivity
        parts = {"input_pair": pair_sigma_mv(fins(bench.cell, "NM2"))}
        if not args.quick:
            for group, (first, second) in SENSED.items():
                moved = bench.threshold("low", nudge=first)
                gain = abs(moved - thr_lo) * 1e3 / NUDGE_MV
                parts[group] = gain * pair_sigma_mv(fins(bench.cell, first))
    except spice.SpiceError as error:
        print(f"vc_window: {error}", file=sys.stderr)
        return 1

    sigma = math.sqrt(sum(value ** 2 for value in parts.values()))
    kick = max(peak for peak, _ in kicks)
    offset3 = 3 * sigma
    figures = {
        "thr_lo_mv_error": (thr_lo - bench.vlo) * 1e3,
        "thr_hi_mv_error": (thr_hi - bench.vhi) * 1e3,
        "kickback_uv": kick * 1e6,
        "kickback_internal_mv": max(internal for _, internal in kicks) * 1e3,
    }
    for group, value in parts.items():
        figures[f"sigma_{group}_mv"] = value
    figures["offset_3sigma_mv"] = offset3
    figures["pull_in_mv"] = offset3 + kick * 1e3
    figures["runs"] = bench.runs
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
