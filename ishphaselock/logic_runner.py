"""Builds dll_ctrl for Icarus and runs its cocotb cases, the lock time and the ramp."""
import json
import os
import re
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
RTL = ROOT / "rtl" / "dll_ctrl.sv"
TOP = "dll_ctrl"
LOCK_LIMIT = 20e-6      # s, the model's give-up time for a lock at 1.6 GHz


class SimulationError(RuntimeError):
    """A simulation that could not run or left no readable result."""


class NoLock(SimulationError):
    """The loop ran but LOCK never rose; seconds is the limit it ran to."""

    def __init__(self, seconds, band, search_fail):
        super().__init__(f"no LOCK within {seconds * 1e6:g} us (band {band}, "
                         f"SEARCH_FAIL {int(search_fail)})")
        self.seconds = seconds


def rtl_parameters(path=RTL):
    """dll_ctrl's parameter defaults, in CLK_DIV4 cycles."""
    text = Path(path).read_text()
    found = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text))
    if "BIAS_WAIT" not in found:
        raise SimulationError(f"{path}: no BIAS_WAIT parameter")
    return {name: int(value) for name, value in found.items()}


def bias_wait(frequency, path=RTL):
    """The logic's wait for the bias in seconds, at a core clock frequency (Hz)."""
    return rtl_parameters(path)["BIAS_WAIT"] * 4 / frequency


def _runner(workdir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} not found")
    from cocotb_tools.runner import get_runner

    build = Path(workdir) / "sim_build"
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=build, always=True,
                     timescale=("1ps", "1ps"), log_file=Path(workdir) / "build.log")
    except (SystemExit, Exception) as error:
        raise SimulationError(f"Icarus build failed ({error}); see {workdir}/build.log") from None
    return runner, build


def run_module(module, workdir, testcase=None, env=None):
    """Runs one cocotb module in workdir; returns read_results() of its results."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    runner, build = _runner(workdir)
    for path in (str(TB), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    results = workdir / f"{module}.results.xml"
    results.unlink(missing_ok=True)
    environment = {"COCOTB_ANSI_OUTPUT": "0", **(env or {})}
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build, test_dir=workdir,
                    testcase=testcase, results_xml=str(results), extra_env=environment,
                    log_file=workdir / f"{module}.log")
    except SystemExit as error:
        if not results.exists():
            raise SimulationError(f"{module}: simulator exited ({error}); see "
                                  f"{workdir}/{module}.log") from None
    return read_results(results)


def read_results(path):
    """[(name, passed, message, crashed)] from a cocotb xUnit file.

    A case that raised anything but a failed check (AssertionError) counts as crashed.
    """
    path = Path(path)
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise SimulationError(f"{path}: {error}") from None
    cases = []
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise SimulationError(f"{path}: a test case without a name")
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        if case.find("skipped") is not None:
            cases.append((name, False, "skipped", True))
        elif failure is None:
            cases.append((name, True, "", False))
        else:
            text = failure.get("message") or failure.text or ""
            lines = [line.strip() for line in text.strip().splitlines()]
            message = lines[0] if lines and lines[0] else "failed"
            kind = failure.get("type", "")
            crashed = failure.tag == "error" or kind != "AssertionError"
            cases.append((name, False, f"{kind}: {message}" if crashed else message, crashed))
    if not cases:
        raise SimulationError(f"{path}: no test cases")
    return cases


def _measure(test, params_path, workdir):
    params_path = Path(params_path).resolve()
    if not params_path.exists():
        raise SimulationError(f"{params_path}: missing")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    output = workdir / f"{test}.json"
    output.unlink(missing_ok=True)
    cases = run_module("test_runs", workdir, testcase=test,
                       env={"LOGIC_PARAMS": str(params_path), "LOGIC_OUT": str(output)})
    failed = [f"{name}: {message}" for name, passed, message, _ in cases if not passed]
    if failed:
        raise SimulationError("; ".join(failed))
    try:
        return json.loads(output.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SimulationError(f"{output}: {error}") from None


def lock_time(params_path, workdir):
    """Seconds from reset release to LOCK at 1.6 GHz, through the RTL's own search."""
    result = _measure("lock_time", params_path, workdir)
    if not result["locked"]:
        raise NoLock(float(result["lock_time"]), result["band"], result["search_fail"])
    return float(result["lock_time"])


def ramp(params_path, workdir):
    """0 to 105 C in 1 ms at 1.6 GHz with the RTL in the loop: LOCK drops, the worst |error|
    (ps) outside 100 ns after each flagged BAND_MOVE, and the number of moves."""
    result = _measure("ramp", params_path, workdir)
    return {"drops": int(result["drops"]), "error_ps": float(result["error_ps"]),
            "moves": int(result["moves"])}


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["lock_time", "ramp"])
    parser.add_argument("params")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "logic" / "runs"))
    arguments = parser.parse_args()
    os.makedirs(arguments.workdir, exist_ok=True)
    function = lock_time if arguments.what == "lock_time" else ramp
    print(json.dumps(function(arguments.params, arguments.workdir)))
