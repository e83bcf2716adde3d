#!/usr/bin/env python3
"""CPU and wall time of every bench run in the last sign-off, from the benches' own figures in its logs."""
import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "dll"
NAMES = ("bench_cpu_s", "bench_wall_s")
FIGURE = re.compile(r"^(bench_cpu_s|bench_wall_s) = (\S+)$")
BUDGET_MIN = 150
BEGIN = "<!-- run-time table: written by make run-time-doc -->"
END = "<!-- end of the run-time table -->"


class LogError(ValueError):
    pass


# reading the logs

def read_log(path):
    """(cpu_s, wall_s) from one bench's command.log; a missing log, figure or number raises."""
    path = Path(path)
    if not path.is_file():
        raise LogError("no command.log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.startswith(NAMES):
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise LogError(f"unparsed line {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise LogError(f"{name} = {text!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise LogError(f"{name} = {text}")
        if name in found:
            raise LogError(f"{name} printed twice")
        found[name] = value
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise LogError(f"no {' or '.join(missing)} in command.log")
    return found["bench_cpu_s"], found["bench_wall_s"]


def entry(kind, bench, corner, fault, log):
    run = {"kind": kind, "bench": bench, "corner": corner, "fault": fault}
    try:
        run["cpu_s"], run["wall_s"] = read_log(log)
    except (LogError, OSError) as error:
        run["error"] = str(error)
    return run


def bench_folders(spec):
    """(bench, corner, log) of every run folder spec/BENCH/CORNER."""
    for folder in sorted(path for path in Path(spec).glob("*/*") if path.is_dir()):
        yield folder.parent.name, folder.name, folder / "command.log"


def read_run(run=RUN):
    """Every bench run of the rows, then of each fault, from one signoff output folder."""
    run = Path(run)
    if not (run / "spec").is_dir():
        raise LogError(f"{run}: no spec folder, so no sign-off run to read")
    runs = [entry("row", bench, corner, "", log) for bench, corner, log in bench_folders(run / "spec")]
    if not runs:
        raise LogError(f"{run}/spec: no bench run")
    faults = run / "faults"
    for fault in sorted(path for path in faults.glob("*") if path.is_dir()):
        found = list(bench_folders(fault / "run" / "spec"))
        if not found:
            runs.append({"kind": "fault", "bench": "", "corner": "", "fault": fault.name,
                         "error": "no bench run under its run/spec folder"})
        runs += [entry("fault", bench, corner, fault.name, log) for bench, corner, log in found]
    return runs


def check_seconds(run=RUN):
    """signoff's own wall time of its spec and faults checks, when its report holds them."""
    try:
        checks = json.loads((Path(run) / "report.json").read_text())["checks"]
        return {name: float(checks[name]["seconds"]) for name in ("spec", "faults") if name in checks}
    except (OSError, ValueError, KeyError, TypeError):
        return {}


def totals(runs):
    """CPU-minutes of the rows and of the faults, and the runs that gave no figures."""
    result = {}
    for kind in ("row", "fault"):
        done = [run for run in runs if run["kind"] == kind and "error" not in run]
        result[kind] = (sum(run["cpu_s"] for run in done) / 60, len(done))
    return result, [run for run in runs if "error" in run]


def head_commit():
    proc = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                          text=True)
    return proc.stdout.strip() if proc.returncode == 0 else "unknown"


# output

def where(run):
    if run["fault"] and run["corner"]:
        return f"{run['fault']} at {run['corner']}"
    return run["fault"] or run["corner"]


def report(runs, seconds):
    sums, missing = totals(runs)
    (row_min, row_count), (fault_min, fault_count) = sums["row"], sums["fault"]
    lines = [f"{'bench':<8} {'corner or fault':<36} {'cpu_s':>9} {'wall_s':>9}"]
    for run in runs:
        if "error" in run:
            lines.append(f"{run['bench'] or '-':<8} {where(run):<36} missing: {run['error']}")
        else:
            lines.append(f"{run['bench']:<8} {where(run):<36} {run['cpu_s']:>9.1f} {run['wall_s']:>9.1f}")
    for kind, name, minutes, count in (("row", "rows", row_min, row_count),
                                       ("fault", "faults", fault_min, fault_count)):
        lost = sum(run["kind"] == kind for run in missing)
        lines.append(f"{name}: {minutes:.1f} CPU-minutes over {count} runs"
                     + (f", and {lost} missing" if lost else ""))
    if missing:
        lines.append(f"{len(missing)} runs gave no figures, so the whole run's CPU-minutes are not known")
    else:
        lines.append(f"whole run: {row_min + fault_min:.1f} CPU-minutes (budget {BUDGET_MIN})")
    for name, value in seconds.items():
        lines.append(f"signoff {name} check: {value / 60:.1f} minutes wall")
    return "\n".join(lines)


def table(runs, seconds, commit):
    """The README's run-time table, for a run in which every bench gave its figures."""
    sums, _ = totals(runs)
    (row_min, row_count), (fault_min, fault_count) = sums["row"], sums["fault"]
    lines = [BEGIN,
             f"CPU and wall time of every bench run in the last `signoff run signoff/dll.toml`, read from "
             f"the figures `bench_cpu_s` and `bench_wall_s` that each bench prints (schematic netlists). "
             f"signoff does not record the commit it ran on; the tree was at {commit} when the table was "
             f"written. Runs of one check share the machine, so their wall times overlap.",
             "",
             "| Bench | Corner or fault | CPU s | Wall s |",
             "|---|---|---|---|"]
    lines += [f"| {run['bench']} | {where(run)} | {run['cpu_s']:.0f} | {run['wall_s']:.0f} |" for run in runs]
    lines += ["",
              f"The rows took {row_min:.1f} CPU-minutes over {row_count} runs and the faults "
              f"{fault_min:.1f} over {fault_count}, {row_min + fault_min:.1f} in all against "
              f"{BUDGET_MIN}."]
    if seconds:
        parts = [f"{value / 60:.1f} minutes for its {name} check" for name, value in seconds.items()]
        lines.append("signoff's report gives " + " and ".join(parts)
                     + " (wall); CI's own wall time is not in these logs.")
    else:
        lines.append("The logs give no wall time for CI or for signoff's checks.")
    lines.append(END)
    return "\n".join(lines)


def write_table(readme, text):
    """Replace the README's text between the markers with text, which carries them."""
    readme = Path(readme)
    old = readme.read_text()
    if old.count(BEGIN) != 1 or old.count(END) != 1 or old.index(BEGIN) > old.index(END):
        raise LogError(f"{readme}: the run-time markers must each appear once, in order")
    start, stop = old.index(BEGIN), old.index(END) + len(END)
    readme.write_text(old[:start] + text + old[stop:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(RUN), help="signoff's output folder")
    parser.add_argument("--readme", help="write the run-time table into this file instead of printing")
    args = parser.parse_args()
    try:
        runs = read_run(args.run)
    except LogError as error:
        print(f"run_time: {error}", file=sys.stderr)
        return 1
    seconds = check_seconds(args.run)
    print(report(runs, seconds))
    missing = totals(runs)[1]
    if missing:
        print(f"run_time: {len(missing)} runs gave no bench_cpu_s"
              + ("; the README is left as it was" if args.readme else ""), file=sys.stderr)
        return 1
    if args.readme:
        try:
            write_table(args.readme, table(runs, seconds, head_commit()))
        except (LogError, OSError) as error:
            print(f"run_time: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
