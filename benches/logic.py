#!/usr/bin/env python3
"""Logic bench: dll_ctrl's cocotb cases around the loop model, and the Icarus reset test."""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ishphaselock import bench_time, logic_runner  # noqa: E402
from ishphaselock.model import Params  # noqa: E402

CORNERS = ("tt", "ss", "ff")
RESET_BENCH = ROOT / "tb" / "dll_ctrl_reset_tb.sv"
RESET_LIMIT = 120


class CannotRun(RuntimeError):
    pass


def check_inputs(cases):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CannotRun(f"{tool} not found")
    for corner in CORNERS:
        path = cases / f"params_{corner}.json"
        if not path.exists():
            raise CannotRun(f"{path}: missing")
        try:
            Params.load(path)
        except ValueError as error:
            raise CannotRun(str(error)) from None


def reset_test(workdir):
    """Unknown output bits of dll_ctrl in and after reset, from the Icarus testbench."""
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "reset_tb.vvp"
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RESET_BENCH),
                               str(logic_runner.RTL)], capture_output=True, text=True)
    if compile_.returncode:
        raise CannotRun(f"reset test does not compile: {compile_.stderr.strip()}")
    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=RESET_LIMIT, cwd=workdir)
    except subprocess.TimeoutExpired:
        raise CannotRun(f"reset test ran past {RESET_LIMIT} s") from None
    (workdir / "reset_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise CannotRun(f"reset test exited {run.returncode}; see {workdir / 'reset_tb.log'}")
    return parse_reset(run.stdout)


def parse_reset(text):
    """Unknown output bits from the reset testbench's log, which must show its checks ran."""
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    checks = re.findall(r"^checks = (\d+)$", text, re.MULTILINE)
    if len(found) != 1 or len(checks) != 1:
        raise CannotRun("reset test printed no single unknown_outputs and checks line")
    if int(checks[0]) == 0:
        raise CannotRun("reset test made no checks")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", default="tests/cases",
                        help="folder of params_<corner>.json, from the project root")
    parser.add_argument("--workdir", default="build/logic",
                        help="build and run folder, from the project root")
    arguments = parser.parse_args()
    cases = (ROOT / arguments.cases).resolve()
    workdir = (ROOT / arguments.workdir).resolve()

    try:
        check_inputs(cases)
        unknown = reset_test(workdir / "reset")
        results = logic_runner.run_module("test_dll_ctrl", workdir / "cases",
                                          env={"LOGIC_CASES": str(cases)})
    except (CannotRun, logic_runner.SimulationError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 2

    crashes = [(name, message) for name, passed, message, crashed in results if crashed]
    misses = [(name, message) for name, passed, message, crashed in results
              if not passed and not crashed]
    if unknown:
        misses.append(("reset", f"{unknown} output bits unknown in or after reset"))
    for name, message in misses + crashes:
        print(f"# miss: {name}: {message}")
    print(f"failures = {len(misses) + len(crashes)}")
    print(f"cases = {len(results) + 1}")
    print(f"unknown_outputs = {unknown}")
    if crashes:
        print(f"logic: {len(crashes)} cases crashed", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    bench_time.report_at_exit()
    sys.exit(main())
