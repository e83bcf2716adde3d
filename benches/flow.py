#!/usr/bin/env python3
"""Flow bench: dll_ctrl through the stock ORFS flow, its routing checks and slow and fast timing."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ishphaselock import bench_time  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "dll_ctrl.sdc"
STA_SCRIPT = ROOT / "benches" / "flow_sta.tcl"
LAYOUT_SCRIPT = ROOT / "benches" / "flow_layout.tcl"
NUM_CORES = 2

# Liberty lists of the platform, one corner each; the flow's CORNERS list is not trusted here
CORNER_LISTS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}

# OpenSTA reports an arc's delay as a difference of single-precision arrivals, so an arc is
# used only where that rounding moves its derate by less than this
DERATE_RESOLUTION_PCT = 0.02


class CannotRun(RuntimeError):
    pass


# report parsing

def parse_worst_slack(text, kind):
    """Worst slack in ps from OpenSTA's report_worst_slack -max or -min."""
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise CannotRun(f"no single 'worst slack {kind}' line")
    try:
        value = float(found[0])
    except ValueError:
        raise CannotRun(f"worst slack {kind} is not a number: {found[0]}") from None
    if value != value or abs(value) == float("inf"):
        raise CannotRun(f"worst slack {kind} is {found[0]}, so no path was timed")
    return value


def parse_router_violations(log):
    """Violations left by the detailed router: its last DRT-0199 count in the route log."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not found:
        raise CannotRun("route log has no 'Number of violations' line")
    return int(found[-1])


def count_drc_report(text):
    """Entries of the detailed router's DRC report, three lines each."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise CannotRun("DRC report is not in whole three-line entries")
    entries = lines[0::3]
    for line in entries:
        if not line.strip().startswith("violation type:"):
            raise CannotRun(f"DRC report line not understood: {line.strip()}")
    return len(entries)


def parse_antennas(text):
    """Nets and pins that break the antenna rule, from check_antennas."""
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if len(nets) != 1 or len(pins) != 1:
        raise CannotRun("no single antenna net and pin count")
    return int(nets[0]), int(pins[0])


def parse_unrouted(text):
    found = re.findall(r"^unrouted_nets = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise CannotRun("no single unrouted_nets line")
    return int(found[0])


PIN_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([v^])\s+(\S+)\s+\((.+)\)\s*$")


def parse_path(text):
    """Pin lines of the data arrival part of a report_checks path: (pin, edge, delay, time)."""
    if "No paths found" in text:
        raise CannotRun("the path report found no path")
    head, marker, _ = text.partition("data arrival time")
    if not marker:
        raise CannotRun("path report has no data arrival time")
    pins = []
    for line in head.splitlines():
        match = PIN_LINE.match(line)
        if match:
            delay, time, edge, pin, _ = match.groups()
            pins.append((pin, edge, float(delay), float(time)))
    if len(pins) < 2:
        raise CannotRun("path report has fewer than two pins")
    return pins


def arcs(pins):
    """Cell and net arcs of a path as {kind: [(name, delay, arrival)]}, leaving out port arcs."""
    found = {"cell": [], "net": []}
    for (before, _, _, _), (pin, _, delay, time) in zip(pins, pins[1:]):
        if "/" not in before or "/" not in pin:
            continue
        same = before.rsplit("/", 1)[0] == pin.rsplit("/", 1)[0]
        found["cell" if same else "net"].append((f"{before} -> {pin}", delay, time))
    return found


def float_step(value):
    """Spacing of single-precision floats at value."""
    _, exponent = math.frexp(abs(value))
    return 2.0 ** (exponent - 24)


def derate_pct(reports, late):
    """Derate applied to one cell arc and one net arc of the given paths, in %, with its error.

    reports holds (derated, plain) report pairs, each the same path with and without the
    SDC's derate, all of one sense. A late derate gives derated/plain - 1, an early one
    1 - derated/plain, so a missing derate reads 0. Of each kind we take the arc whose ratio
    the report's rounding leaves most exact.
    """
    candidates = {"cell": [], "net": []}
    for derated_text, plain_text in reports:
        derated = parse_path(derated_text)
        plain = parse_path(plain_text)
        if [(pin, edge) for pin, edge, _, _ in derated] != [(pin, edge) for pin, edge, _, _ in plain]:
            raise CannotRun("the paths with and without derate differ")
        with_derate = arcs(derated)
        without = arcs(plain)
        for kind in candidates:
            for (name, plain_delay, plain_time), (_, derated_delay, derated_time) in \
                    zip(without[kind], with_derate[kind]):
                if plain_delay > 0 and derated_delay > 0:
                    # arrivals rounded to single precision, and a few roundings in the delay
                    error = 100 * (float_step(plain_time) / (2 * plain_delay)
                                   + float_step(derated_time) / (2 * derated_delay) + 2.0 ** -21)
                    candidates[kind].append((error, name, plain_delay, derated_delay))
    result = {}
    for kind, found in candidates.items():
        if not found:
            raise CannotRun(f"paths have no {kind} arc")
        error, name, plain_delay, derated_delay = min(found)
        if error > DERATE_RESOLUTION_PCT:
            raise CannotRun(f"{kind} arc {name} is too short for its arrival ({error:.3f} %)")
        ratio = derated_delay / plain_delay
        result[kind] = (100 * (ratio - 1 if late else 1 - ratio), error)
    return result


def snap(value, error, step=0.1):
    """value on the grid of step where the grid point lies within its error, else as it is."""
    nearest = round(value / step) * step
    return nearest if abs(value - nearest) <= error else value


def worst(values):
    """Smallest of a non-empty list of figures."""
    values = list(values)
    if not values:
        raise CannotRun("nothing to take the worst of")
    return min(values)


# running

def read_text(path):
    if not path.exists():
        raise CannotRun(f"{path}: missing")
    return path.read_text(errors="replace")


def flow_make(workdir, *targets, log=None):
    command = ["make", "-f", str(Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={workdir}", f"NUM_CORES={NUM_CORES}",
               *targets]
    # a calling make's flags would carry its own CORNER into the flow
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    if log is None:
        run = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env)
        output = run.stdout
    else:
        with open(log, "w") as handle:
            run = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT,
                                 env=env)
        output = ""
    if run.returncode:
        where = log if log else run.stderr.strip()[-400:]
        raise CannotRun(f"make {' '.join(targets)} exited {run.returncode} ({where})")
    return output


def flow_variables(workdir, names):
    output = flow_make(workdir, *(f"print-{name}" for name in names))
    values = {}
    for line in output.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise CannotRun(f"flow variables not set: {', '.join(missing)}")
    return values


def openroad(script, env, log):
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(script)]
    with open(log, "w") as handle:
        run = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                             env={**os.environ, **env}, cwd=log.parent)
    text = read_text(log)
    errors = [line for line in text.splitlines() if line.startswith(("Error", "[ERROR"))]
    if run.returncode or errors:
        raise CannotRun(f"openroad {script.name} failed: {errors[:1] or run.returncode} ({log})")
    return text


def corner_timing(corner, libraries, results, workdir):
    out = workdir / "sta" / corner
    out.mkdir(parents=True, exist_ok=True)
    for library in libraries:
        if not Path(library).exists():
            raise CannotRun(f"{library}: missing")
        if "_LVT_" not in Path(library).name:
            raise CannotRun(f"{library} is not an LVT library")
    env = {"LIBS": " ".join(libraries), "ODB": str(results / "6_final.odb"),
           "SPEF": str(results / "6_final.spef"), "SDC": str(SDC), "OUT": str(out)}
    for name in ("ODB", "SPEF"):
        if not Path(env[name]).exists():
            raise CannotRun(f"{env[name]}: missing")
    openroad(STA_SCRIPT, env, out / "sta.log")

    unchecked = read_text(out / "check_setup.rpt").strip()
    if unchecked:
        raise CannotRun(f"{corner}: check_setup reports: {unchecked.splitlines()[0]}")
    late = derate_pct([(read_text(out / f"{name}_derated.rpt"), read_text(out / f"{name}_plain.rpt"))
                       for name in ("setup", "setup_reg")], late=True)
    early = derate_pct([(read_text(out / f"{name}_derated.rpt"), read_text(out / f"{name}_plain.rpt"))
                        for name in ("hold", "hold_reg")], late=False)
    return {
        "setup": parse_worst_slack(read_text(out / "setup_slack.rpt"), "max"),
        "hold": parse_worst_slack(read_text(out / "hold_slack.rpt"), "min"),
        "derate": {f"late_{kind}": value for kind, value in late.items()}
                  | {f"early_{kind}": value for kind, value in early.items()},
    }


def layout_checks(results, reports, logs, workdir):
    out = workdir / "layout"
    out.mkdir(parents=True, exist_ok=True)
    odb = results / "6_final.odb"
    if not odb.exists():
        raise CannotRun(f"{odb}: missing")
    text = openroad(LAYOUT_SCRIPT, {"ODB": str(odb), "OUT": str(out)}, out / "layout.log")
    router = parse_router_violations(read_text(logs / "5_2_route.log"))
    listed = count_drc_report(read_text(reports / "5_route_drc.rpt"))
    nets, pins = parse_antennas(text)
    return {"router": max(router, listed), "antenna_nets": nets, "antenna_pins": pins,
            "unrouted": parse_unrouted(text)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", help="flow and timing folder (default: $SIGNOFF_DIR/flow, "
                        "or build/runs/flow/bench from the project root)")
    arguments = parser.parse_args()
    if arguments.workdir:
        workdir = (ROOT / arguments.workdir).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        workdir = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        workdir = ROOT / "build" / "runs" / "flow" / "bench"
    if (workdir == ROOT or ROOT in workdir.parents) and (ROOT / "build") not in workdir.parents:
        print(f"flow: {workdir} is in the source tree, outside build/", file=sys.stderr)
        return 2

    try:
        # every run starts from an empty folder, so no step is taken as up to date
        shutil.rmtree(workdir, ignore_errors=True)
        workdir.mkdir(parents=True)
        flow_make(workdir, "finish", log=workdir / "flow.log")

        names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", *CORNER_LISTS.values()]
        variables = flow_variables(workdir, names)
        results = Path(variables["RESULTS_DIR"][0])
        reports = Path(variables["REPORTS_DIR"][0])
        logs = Path(variables["LOG_DIR"][0])

        layout = layout_checks(results, reports, logs, workdir)
        timing = {corner: corner_timing(corner, variables[name], results, workdir)
                  for corner, name in CORNER_LISTS.items()}
    except CannotRun as error:
        print(f"flow: {error}", file=sys.stderr)
        return 2

    for corner, figures in timing.items():
        print(f"setup_slack_{corner}_ns = {figures['setup'] / 1000:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold'] / 1000:.4f}")
        for name, value in figures["derate"].items():
            print(f"derate_{name}_{corner}_pct = {value[0]:.3f}")
    print(f"router_violations = {layout['router']}")
    print(f"antenna_nets = {layout['antenna_nets']}")
    print(f"antenna_pins = {layout['antenna_pins']}")
    print(f"unrouted_nets = {layout['unrouted']}")

    violations = layout["router"] + layout["antenna_nets"] + layout["antenna_pins"] \
        + layout["unrouted"]
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(figures['setup'] for figures in timing.values()) / 1000:.4f}")
    print(f"hold_slack_ns = {worst(figures['hold'] for figures in timing.values()) / 1000:.4f}")
    # A 5 % derate reads a few thousandths off from rounding in the reports, so the figure
    # is set on 5.0 when that lies within the arc's error.
    derate, error = min(value for figures in timing.values() for value in figures["derate"].values())
    print(f"derate_pct = {snap(derate, error):.3f}")
    return 0


if __name__ == "__main__":
    bench_time.report_at_exit()
    sys.exit(main())
