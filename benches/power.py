#!/usr/bin/env python3
"""Supply power in lock at 1.6 GHz: the IP's transistors, and the logic as kit cells, with line V
off and on."""
import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ishphaselock import (bench_time, corners, decks, gate_netlist, kitcells, measure, open_line,  # noqa: E402
                          spice, whole_loop)

PERIOD = whole_loop.PERIOD
SETTLE = 5e-9           # pump enabled at 2 ns, as in the loop bench
AVERAGE = 2.5e-9        # one divided cycle, four core periods
TOLERANCE = whole_loop.TOLERANCE
END_SLACK = 1e-6        # share of the record within which a window end counts as the record's
TAPS = [f"xip.xcore.xline.t{k}" for k in range(17)]
VERNIER_TAPS = [f"xip.xvernier.xline.t{k}" for k in range(16)]
LEVELS = whole_loop.LEVELS + [spice.ROOT / "spice" / name
                              for name in ("line_v.spice", "dll_vernier.spice", "dll_ip.spice")]
LINES = {"main": (TAPS, "vc", ("vc_low", "vc_high")),
         "V": (VERNIER_TAPS, "vc_v", ("vc_low_v", "vc_high_v"))}

# Blocks by instance path below the deck; the replica (vcp_gen) counts with the bias. Line V's
# dummy cell counts with its cells, because the input buffer is the main one.
BLOCKS = [
    ("inbuf", "input buffer and dummy cell", r"xip\.xcore\.xinbuf|xip\.xcore\.xline\.xd"),
    ("cells", "delay cells and load cell", r"xip\.xcore\.xline\.x(\d+|l)"),
    ("phase_buffers", "phase buffers", r"xip\.xcore\.xline\.xp\d+"),
    ("detector_buffers", "detector buffers", r"xip\.xcore\.xline\.xq\d+"),
    ("pump_bias", "pump, bias and replica", r"xip\.xcore\.xcp|xip\.xcore\.xbias|xip\.xcore\.xline\.xg"),
    ("pfd_sampler", "PFD and tap sampler", r"xip\.xcore\.xpfd|xip\.xcore\.xsampler"),
    ("div4", "divider and retime flops", r"xip\.xcore\.xdiv"),
    ("comparators", "VC window comparators", r"xip\.xcore\.xwindow"),
    ("vernier_gate", "line V's clock gate", r"xip\.xvernier\.xgate"),
    ("vernier_cells", "line V's dummy, 15 cells and load cell", r"xip\.xvernier\.xline\.x(d|\d+|l)"),
    ("vernier_phase_buffers", "line V's phase buffers", r"xip\.xvernier\.xline\.xp\d+"),
    ("vernier_detector_buffers", "line V's detector buffers", r"xip\.xvernier\.xline\.xq\d+"),
    ("vernier_pump", "line V's pump, sleep switches and replica",
     r"xip\.xvernier\.x(cp|sleep)|xip\.xvernier\.xline\.xg"),
    ("vernier_pfd_sampler", "line V's PFD and tap sampler", r"xip\.xvernier\.x(pfd|sampler)"),
    ("vernier_div4", "line V's retime flops and divider", r"xip\.xvernier\.xdiv"),
    ("vernier_comparators", "line V's VC window comparators", r"xip\.xvernier\.xwindow"),
]


def workdir_for(corner):
    if corner.netlist:
        return Path(corner.workdir) / "power"
    return spice.ROOT / "build" / "runs" / "power" / corner.name


# supply devices

def read_subckts(paths):
    """{name: (pins, [statement words])} over the files, names and nets lower-cased."""
    subckts, name = {}, None
    for path in paths:
        for text in kitcells.statements(Path(path).read_text().splitlines()):
            words = text.lower().split()
            if words[0] == ".subckt":
                if name is not None:
                    raise ValueError(f"{path}: .subckt {words[1]} inside {name}")
                name, pins, body = words[1], [w for w in words[2:] if "=" not in w], []
            elif words[0] == ".ends":
                if name is None:
                    raise ValueError(f"{path}: .ends outside a subcircuit")
                subckts[name] = (pins, body)
                name = None
            elif name is not None:
                body.append(words)
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return subckts


def supply_terminals(subckts, top, instance, supply_pin):
    """(vector, instance path) for every device terminal that draws from top's supply pin.

    Devices are BSIM-CMG (d g s b): a source on the supply is read as iseff, a drain as ideff,
    the static currents into those terminals. Capacitors carry no mean current over whole
    periods, so they are skipped; any other element on the supply is refused.
    """
    found = []

    def walk(cell, path, on_supply):
        if cell not in subckts:
            raise ValueError(f"no subcircuit {cell}")
        pins, body = subckts[cell]
        for words in body:
            kind = words[0][0]
            if kind == "x":
                nodes = [w for w in words[1:] if "=" not in w]
                child = nodes[-1]
                child_pins = subckts.get(child, ([],))[0]
                if len(nodes) - 1 != len(child_pins):
                    raise ValueError(f"{path}.{words[0]}: {len(nodes) - 1} nodes for {child}")
                walk(child, f"{path}.{words[0]}",
                     {pin for pin, node in zip(child_pins, nodes[:-1]) if node in on_supply})
            elif kind == "n":
                drain, gate, source, bulk = words[1:5]
                device = f"@n.{path}.{words[0]}"
                if source in on_supply:
                    found.append((f"{device}[iseff]", path))
                if drain in on_supply:
                    found.append((f"{device}[ideff]", path))
            elif kind != "c" and any(node in on_supply for node in words[1:3]):
                raise ValueError(f"{path}.{words[0]}: no current probe for this element on the supply")

    pins = subckts.get(top, (None,))[0]
    if pins is None or supply_pin not in pins:
        raise ValueError(f"{top} has no pin {supply_pin}")
    walk(top, instance, {supply_pin})
    if not found:
        raise ValueError(f"nothing in {top} draws from {supply_pin}")
    return found


def block_of(path, blocks=BLOCKS):
    names = [name for name, _, pattern in blocks if re.fullmatch(rf"({pattern})(\..*)?", path)]
    if len(names) != 1:
        raise ValueError(f"{path}: in {len(names)} blocks")
    return names[0]


def netlist_files(corner, levels=whole_loop.LEVELS):
    """Our cells' netlists as the corner includes them, then the levels above them."""
    cells = [Path(words[1]) for words in (text.split() for text in corner.cell_lines().splitlines())
             if len(words) == 2 and words[0].lower() == ".include"]
    return cells + list(levels)


# waveform table

def bare(name):
    """Vector name as ngspice lists it: v(node) as node, i(source) as source#branch."""
    name = name.lower()
    match = re.fullmatch(r"([vi])\((.+)\)", name)
    if not match:
        return name
    return match.group(2) if match.group(1) == "v" else f"{match.group(2)}#branch"


def read_table(path):
    """{name: array} from a wrdata file of every vector, lower-cased names.

    wrdata of 'all' repeats the scale as a column: it must equal the first and is dropped.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [text for text in path.read_text().splitlines() if text.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: {len(lines)} lines, need a header and two rows")
    header = [bare(word) for word in lines[0].split()]
    if header[0] != "time":
        raise ValueError(f"{path}: header does not start with time")
    try:
        table = np.array([[float(word) for word in text.split()] for text in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: a row that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise ValueError(f"{path}: rows do not match the {len(header)} names of the header")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    data = {}
    for index, name in enumerate(header):
        if name in data:
            if name != "time" or not np.array_equal(data[name], table[:, index]):
                raise ValueError(f"{path}: vector {name} appears twice")
            continue
        data[name] = table[:, index]
    if np.any(np.diff(data["time"]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return data


# runs

def probe_lines(corner, workdir):
    """Phase-buffer load, and each line's band and VC for D = T from the open line.

    Line V's come from the open line's tap 15, which carries the same cells and loads as line V
    up to its last tap.
    """
    workdir = Path(workdir)
    cload = open_line.flop_load(corner, 0, workdir / "phase_load")
    band, probes = whole_loop.choose_band(corner, cload, workdir / "probe")
    band_v, probes_v = whole_loop.choose_band(corner, cload, workdir / "probe_v", end=15)
    window = open_line.window(corner)
    return {"cload": cload, "band": band, "vc0": open_line.vc_for_delay(probes, band, PERIOD, window),
            "band_v": band_v, "vc0_v": open_line.vc_for_delay(probes_v, band_v, PERIOD, window)}


def run_ip(corner, workdir, setup, vernier):
    """The IP with the main loop started in lock: block powers (W) over the window.

    With vernier, line V is on and starts in lock too. Without, it is as after reset: EN_V and
    PUMP_EN_V low, PRESET_V high, band 0, and VC_V at VMIDV from the operating point.
    """
    workdir = Path(workdir)
    terminals = supply_terminals(read_subckts(netlist_files(corner, LEVELS)), "dll_ip", "xip", "vdd")
    stop = SETTLE + AVERAGE
    decks.prepare(corner, workdir, {"band": setup["band"], "vc0": setup["vc0"],
                                    "band_v": setup["band_v"] if vernier else 0,
                                    "vernier": int(vernier), "period": PERIOD,
                                    "release": whole_loop.RELEASE, "stop": stop,
                                    "cload": setup["cload"]}, LEVELS)
    (workdir / "line_v.inc").write_text(f".ic v(vc_v)={setup['vc0_v']:.6g}\n" if vernier else
                                        "* line V off: VC_V from the operating point\n")
    saves = [f"v({tap})" for tap in TAPS + VERNIER_TAPS]
    saves += ["v(vc)", "v(vc_v)", "v(vc_low)", "v(vc_high)", "v(vc_low_v)", "v(vc_high_v)", "i(vdd)"]
    saves += [vector for vector, _ in terminals]
    (workdir / "supply.inc").write_text("".join(f".save {vector}\n" for vector in saves))
    log = decks.run("power_ip.sp", workdir, "power_ip")
    if "not available" in log or "no such" in log.lower():
        raise spice.SpiceError("power_ip.sp: a saved vector is missing from the run")
    lines = LINES if vernier else {"main": LINES["main"]}
    result = analyse_loop(corner, workdir, terminals, stop, "power_ip", BLOCKS, lines)
    result["spice_seconds"] = whole_loop.spice_seconds(log)
    if not vernier:
        result["vernier_edges"] = line_edges(corner, workdir, VERNIER_TAPS, stop - AVERAGE - PERIOD)
    return result


def line_edges(corner, workdir, taps, start, name="power_ip"):
    """Rising edges on the given taps from start to the end of the record: 0 for a line at rest."""
    data = read_table(Path(workdir) / f"{name}.txt")
    later = data["time"] >= start
    return sum(measure.crossings(data["time"][later], data[tap][later], corner.vdd / 2, "rise").size
               for tap in taps)


def analyse_loop(corner, workdir, terminals, stop, name="power_ip", blocks_of=BLOCKS, lines=None):
    """Supply and block powers, phase errors and comparator flags over the averaging window.

    lines maps each line to its taps (tap 0 to the PFD's other tap), its VC and its comparator
    outputs; the main line's alone by default. Errors and flags are given per line, with the
    main line's also at the top level.
    """
    if lines is None:
        lines = {"main": LINES["main"]}
    data = read_table(Path(workdir) / f"{name}.txt")
    if data["time"][-1] < 0.999 * stop:
        raise spice.SpiceError(f"{name}: transient stopped at {data['time'][-1] * 1e9:.2f} ns")
    start = stop - AVERAGE
    supply = -measure.window_mean(data["time"], data["vdd#branch"], start, stop, slack=END_SLACK)
    blocks = dict.fromkeys([block for block, _, _ in blocks_of], 0.0)
    for vector, path in terminals:
        blocks[block_of(path, blocks_of)] += measure.window_mean(data["time"], data[bare(vector)],
                                                                 start, stop, slack=END_SLACK)

    half = corner.vdd / 2
    found = {}
    for line, (names, vc, flagged) in lines.items():
        taps = whole_loop.follow([measure.crossings(data["time"], data[tap], half, "rise")
                                  for tap in names], whole_loop.SETTLED)
        measure.check_chain(taps, PERIOD / 2)
        times, errors = measure.pair_by_count(taps[0], taps[-1], whole_loop.SETTLED)
        kept = errors[times >= start - PERIOD]
        if kept.size < 4:
            raise spice.SpiceError(f"{name}: {kept.size} phase errors of line {line} in the window")
        found[line] = {"worst_error": float(np.max(np.abs(kept))), "mean_error": float(np.mean(kept)),
                       "vc_end": float(data[vc][-1]),
                       "flags": {flag: float(np.max(data[flag][data["time"] >= start]))
                                 for flag in flagged}}
    return {"supply_w": supply * corner.vdd,
            "blocks_w": {block: value * corner.vdd for block, value in blocks.items()},
            **found["main"], "lines": found}


def run_logic(corner, workdir, vernier=False):
    """The logic's gate netlist from its lock state: mean power (W) and state mismatches.

    With vernier, line V is enabled and both lines are locked.
    """
    workdir = Path(workdir).resolve()
    expected = gate_netlist.prepare(corner, workdir, vernier)
    (workdir / ".spiceinit").write_text(
        f"set ngbehavior=hsa\nset num_threads=1\nosdi {spice.OSDI}\n")
    log = decks.run("power_logic.sp", workdir, "power_logic")
    data = read_table(workdir / "power_logic.txt")
    result = analyse_logic(corner, data, expected)
    result.update({"spice_seconds": whole_loop.spice_seconds(log), "lock_cycles": expected["lock_cycles"],
                   "cells": expected["cells"], "flops": expected["flop_count"]})
    return result


def analyse_logic(corner, data, expected):
    """Mean power over two cycles once the gates have settled, and every flop and output
    against the gate-level run.

    The states are sampled 100 ps before each rising clock edge in the run, where the state of
    the cycle is settled.
    """
    period, stop = gate_netlist.PERIOD, gate_netlist.STOP
    if data["time"][-1] < 0.999 * stop:
        raise spice.SpiceError(f"power_logic: transient stopped at {data['time'][-1] * 1e9:.2f} ns")
    power = -measure.window_mean(data["time"], data["vdd#branch"], gate_netlist.SETTLE, stop,
                                 slack=END_SLACK) * corner.vdd
    cycles = int((stop - period / 2 + 100e-12) // period) + 1

    changes, start = expected["changes"], expected["start"]
    checked = [(vcd, node) for _, vcd, node in expected["flops"]] + expected["outputs"]
    locked = ("lock", "pump_en") + (("lock_v", "pump_en_v") if expected.get("vernier") else ())
    mismatches, unlocked = 0, 0
    for cycle in range(cycles):
        when = cycle * period + period / 2 - 100e-12
        stamp = start + round(when * 1e12)
        for vcd, node in checked:
            level = "1" if np.interp(when, data["time"], data[node]) > corner.vdd / 2 else "0"
            mismatches += level != gate_netlist.value_at(changes[vcd], stamp)
        unlocked += any(gate_netlist.value_at(changes[vcd], stamp) != "1"
                        for vcd, node in expected["outputs"] if node in locked)
    return {"power_w": power, "mismatches": mismatches, "checked": len(checked) * cycles,
            "unlocked_cycles": unlocked}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    corner = corners.resolve(args.corner)
    workdir = workdir_for(corner)

    begin = time.time()
    setup = probe_lines(corner, workdir / "probe")
    print(f"cload_ff = {setup['cload'] * 1e15:.3f}")
    print(f"band = {setup['band']}")
    print(f"vc_preset_v = {setup['vc0']:.4f}")
    print(f"band_v = {setup['band_v']}")
    print(f"vc_preset_v_v = {setup['vc0_v']:.4f}")
    print(f"probe_wall_s = {time.time() - begin:.0f}")

    # line V off, as after reset: the power row
    begin = time.time()
    off = run_ip(corner, workdir / "ip_off", setup, vernier=False)
    print(f"vc_final_v = {off['vc_end']:.4f}")
    print(f"locked_worst_error_ps = {off['worst_error'] * 1e12:.2f}")
    print(f"locked_mean_error_ps = {off['mean_error'] * 1e12:.2f}")
    for name, value in off["flags"].items():
        print(f"{name}_max_v = {value:.3f}")
    print(f"vernier_off_edges = {off['vernier_edges']}")
    for name, _, _ in BLOCKS:
        print(f"{name}_uw = {off['blocks_w'][name] * 1e6:.2f}")
    split = sum(off["blocks_w"].values())
    print(f"split_residual_pct = {100 * (split - off['supply_w']) / off['supply_w']:.4f}")
    print(f"loop_cpu_s = {off['spice_seconds']:.0f}")
    print(f"loop_wall_s = {time.time() - begin:.0f}")

    begin = time.time()
    logic = run_logic(corner, workdir / "logic")
    print(f"logic_cells = {logic['cells']}")
    print(f"logic_flops = {logic['flops']}")
    print(f"logic_lock_cycles = {logic['lock_cycles']}")
    print(f"logic_state_mismatches = {logic['mismatches']}")
    print(f"logic_states_checked = {logic['checked']}")
    print(f"logic_cpu_s = {logic['spice_seconds']:.0f}")
    print(f"logic_wall_s = {time.time() - begin:.0f}")

    loop_uw, logic_uw = off["supply_w"] * 1e6, logic["power_w"] * 1e6
    print(f"loop_uw = {loop_uw:.2f}")
    print(f"logic_uw = {logic_uw:.2f}")
    print(f"total_uw = {loop_uw + logic_uw:.2f}")
    check_lock(corner, off["lines"], logic)
    if off["vernier_edges"]:
        raise spice.SpiceError(f"line V off: {off['vernier_edges']} edges on its taps in the window")

    # line V on: the IP with both loops in lock, and the logic with both lines locked
    begin = time.time()
    both = run_ip(corner, workdir / "ip", setup, vernier=True)
    ip_seconds = time.time() - begin
    for line, found in both["lines"].items():
        tag = "ip" if line == "main" else "vernier"
        print(f"{tag}_vc_final_v = {found['vc_end']:.4f}")
        print(f"{tag}_locked_worst_error_ps = {found['worst_error'] * 1e12:.2f}")
        print(f"{tag}_locked_mean_error_ps = {found['mean_error'] * 1e12:.2f}")
        for name, value in found["flags"].items():
            print(f"ip_{name}_max_v = {value:.3f}")
    for name, _, _ in BLOCKS:
        print(f"ip_{name}_uw = {both['blocks_w'][name] * 1e6:.2f}")
    split = sum(both["blocks_w"].values())
    print(f"ip_split_residual_pct = {100 * (split - both['supply_w']) / both['supply_w']:.4f}")
    print(f"ip_cpu_s = {both['spice_seconds']:.0f}")
    print(f"ip_wall_s = {ip_seconds:.0f}")

    begin = time.time()
    logic_v = run_logic(corner, workdir / "logic_v", vernier=True)
    print(f"logic_v_lock_cycles = {logic_v['lock_cycles']}")
    print(f"logic_v_state_mismatches = {logic_v['mismatches']}")
    print(f"logic_v_states_checked = {logic_v['checked']}")
    print(f"logic_v_cpu_s = {logic_v['spice_seconds']:.0f}")
    print(f"logic_v_wall_s = {time.time() - begin:.0f}")

    ip_uw, logic_v_uw = both["supply_w"] * 1e6, logic_v["power_w"] * 1e6
    print(f"ip_loop_uw = {ip_uw:.2f}")
    print(f"logic_v_uw = {logic_v_uw:.2f}")
    print(f"vernier_total_uw = {ip_uw + logic_v_uw:.2f}")
    check_lock(corner, both["lines"], logic_v)


def check_lock(corner, lines, logic):
    """A run that left lock or lost the logic's state measures something else."""
    for line, found in lines.items():
        if found["worst_error"] > TOLERANCE:
            raise spice.SpiceError(f"line {line}: phase error reached "
                                   f"{found['worst_error'] * 1e12:.1f} ps in the averaging "
                                   "window: not in lock")
        if max(found["flags"].values()) > corner.vdd / 2:
            raise spice.SpiceError(f"line {line}: a window comparator flagged VC in the averaging "
                                   "window")
    if logic["mismatches"] or logic["unlocked_cycles"]:
        raise spice.SpiceError(f"logic: {logic['mismatches']} flop or output levels differ from the "
                               f"gate-level run, {logic['unlocked_cycles']} cycles without LOCK")


if __name__ == "__main__":
    bench_time.report_at_exit()
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
