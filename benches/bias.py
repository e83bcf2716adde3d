#!/usr/bin/env python3
"""Bias bench: operating point over corners and start-up from the zero-current state."""
import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ishphaselock import spice  # noqa: E402

INV = "INVx2_ASAP7_75t_L"
OUTPUTS = ("vbp", "vbpc", "vbn", "vbnc", "vbnx", "vbpx", "vmid", "vlo", "vhi")
EN_AT = 20e-9
STOP = 5e-6
LOGIC_WAIT_NS = 640.0
SETTLE = 0.01


def corners():
    """The three corners and the two crossings."""
    table = [spice.Corner.named(name) for name in ("tt", "ss", "ff")]
    table.append(spice.Corner("ss_cold", "ss", 0.665, 0, 1.15, 1.15))
    table.append(spice.Corner("ff_hot_low", "ff", 0.665, 105, 0.85, 0.85))
    return table


def preamble(corner, title):
    return (f"* bias {title}, {corner.name}\n{corner.header_lines()}"
            f".param wire_scale=1\n.include {spice.KIT_NETLIST}\n{corner.cell_lines()}"
            ".options method=trap\n")


def pump_load(up_in, preset_in):
    """The pump as the bias's load, its inputs through kit inverters from the nets named."""
    return (f"xupi 0 vdd {up_in} up {INV}\nxupbi 0 vdd up up_b {INV}\n"
            f"xdni 0 vdd vdd dn {INV}\nxdnbi 0 vdd dn dn_b {INV}\n"
            f"xprei 0 vdd {preset_in} preset {INV}\nxpreb 0 vdd preset preset_b {INV}\n"
            "xp vdd 0 up up_b dn dn_b vc vbp vbpc vbn vbnc preset preset_b vmid cp\n")


def operating_point(corner, workdir):
    deck = preamble(corner, "operating point") + (
        "vdd vdd 0 {vdd}\nven en 0 {vdd}\n"
        "xb vdd 0 en vbp vbpc vbn vbnc vbnx vbpx vmid vlo vhi bias\n"
        + pump_load("0", "vdd") +
        "vc vc 0 {vdd/2}\n"
        ".control\nop\n"
        + "".join(f"let {net}_v = v({net})\n" for net in OUTPUTS)
        + "let icp_a = i(vc)\nlet icore_a = @r.xb.r1[i]\nlet idd_a = -i(vdd)\n"
        "print " + " ".join(f"{net}_v" for net in OUTPUTS) + " icp_a icore_a idd_a\n"
        "alter ven 0\nop\nlet idd_off_a = -i(vdd) - i(vc)\nprint idd_off_a\n"
        ".endc\n.end\n")
    found = spice.measures(spice.run(deck, workdir, "op"))
    names = [f"{net}_v" for net in OUTPUTS] + ["icp_a", "icore_a", "idd_a", "idd_off_a"]
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SpiceError(f"{corner.name}: no value for {missing}")
    return found


def startup(corner, workdir, reference):
    vdd = corner.vdd
    # the supply ramps with EN held low, then EN rises through a kit inverter
    deck = preamble(corner, "start-up") + (
        f"vdd vdd 0 pwl(0 0 1n {vdd})\n"
        f"ven_in en_in 0 pwl(0 0 1n {vdd} {EN_AT - 20e-12:.6g} {vdd} {EN_AT:.6g} 0)\n"
        f"xeni 0 vdd en_in en {INV}\n"
        "xb vdd 0 en vbp vbpc vbn vbnc vbnx vbpx vmid vlo vhi bias\n"
        + pump_load("vdd", "0") +
        "clf vc 0 {0.5p*cscale}\n"
        f".tran 0.05n {STOP:.4g} 0 0.25n\n"
        ".control\nrun\n"
        "wrdata startup.txt " + " ".join(f"v({net})" for net in OUTPUTS) + " i(vdd)\n"
        ".endc\n.end\n")
    spice.run(deck, workdir, "startup")
    data = np.loadtxt(workdir / "startup.txt")
    t = data[:, 0]
    after = t >= EN_AT
    times = {}
    for column, net in enumerate(OUTPUTS):
        value = data[:, 2 * column + 1]
        final = value[-1]
        outside = np.nonzero(after & (np.abs(value - final) > SETTLE * abs(final)))[0]
        times[net] = (t[outside[-1]] - EN_AT) if len(outside) else 0.0
    idd_final = -data[-1, 2 * len(OUTPUTS) + 1]
    started = (idd_final > 0.5 * reference["idd_a"]
               and abs(data[-1, 2 * OUTPUTS.index("vbnx") + 1] - reference["vbnx_v"])
               < 0.05 * reference["vbnx_v"])
    last_net = max(times, key=times.get)
    return started, times[last_net], last_net


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-startup", action="store_true")
    args = parser.parse_args()
    failed = False
    ratios = {}
    slowest = 0.0
    for corner in corners():
        workdir = spice.ROOT / "build" / "runs" / "bias" / corner.name
        began = time.time()
        try:
            found = operating_point(corner, workdir)
        except spice.SpiceError as error:
            print(f"{corner.name}: {error}", file=sys.stderr)
            failed = True
            continue
        tag = corner.name
        for net in OUTPUTS:
            print(f"{net}_v_{tag} = {found[f'{net}_v']:.4g}")
        icp = found["icp_a"]
        ratios[tag] = icp / (0.5e-12 * corner.cscale) * 1e-6
        print(f"icp_ua_{tag} = {icp * 1e6:.4g}")
        print(f"icore_ua_{tag} = {found['icore_a'] * 1e6:.4g}")
        print(f"idd_ua_{tag} = {found['idd_a'] * 1e6:.4g}")
        print(f"idd_off_na_{tag} = {found['idd_off_a'] * 1e9:.4g}")
        print(f"icp_over_clf_v_per_us_{tag} = {ratios[tag]:.4g}")
        if args.no_startup:
            continue
        try:
            started, settle, last_net = startup(corner, workdir, found)
        except spice.SpiceError as error:
            print(f"{corner.name}: {error}", file=sys.stderr)
            failed = True
            continue
        if not started:
            print(f"{tag}: bias did not start within {STOP * 1e6:g} us", file=sys.stderr)
            failed = True
            continue
        print(f"startup_ns_{tag} = {settle * 1e9:.4g}")
        print(f"startup_last_output_{tag} = {OUTPUTS.index(last_net)}")
        print(f"run_s_{tag} = {time.time() - began:.3g}")
        slowest = max(slowest, settle * 1e9)
    if ratios:
        print(f"icp_over_clf_spread = {max(ratios.values()) / min(ratios.values()):.4g}")
    if not args.no_startup and not failed:
        print(f"startup_ns_max = {slowest:.4g}")
        print(f"startup_within_logic_wait = {int(slowest <= LOGIC_WAIT_NS)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
