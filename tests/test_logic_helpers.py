"""Helpers of the logic bench: results, parameters, DET packing and the reset log."""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "tb"), str(ROOT)]
import harness  # noqa: E402
from ishphaselock import logic_runner  # noqa: E402
from ishphaselock.model import Sample  # noqa: E402

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

RESULTS = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="test_dll_ctrl" tests="3">
<testcase classname="test_dll_ctrl" name="cold_start/corner=tt/ghz=1.6" time="0.1"></testcase>
<testcase classname="test_dll_ctrl" name="lock_count" time="0.1">
<failure message="LOCK after 63 samples&#10;assert not [433]" type="AssertionError" />
</testcase>
<testcase classname="test_dll_ctrl" name="drift_move" time="0.1">
<failure message="temperature 120 outside 0 to 105" type="ValueError" /></testcase>
</testsuite></testsuites>
"""


def sample(**fields):
    values = dict(s4=0, s6=0, s8=0, s12=1, early=0, late=0, vc_low=0, vc_high=0, error=0.0)
    values.update(fields)
    return Sample(**values)


def test_results_passed_and_failed(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    cases = logic_runner.read_results(path)
    assert [name for name, _, _, _ in cases] == ["cold_start/corner=tt/ghz=1.6", "lock_count",
                                               "drift_move"]
    assert [passed for _, passed, _, _ in cases] == [True, False, False]
    assert [crashed for _, _, _, crashed in cases] == [False, False, True]
    assert cases[1][2] == "LOCK after 63 samples"
    assert cases[2][2] == "ValueError: temperature 120 outside 0 to 105"


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite>", "<testsuites/>"])
def test_results_missing_or_garbled(tmp_path, text):
    path = tmp_path / "results.xml"
    if text:
        path.write_text(text)
    with pytest.raises(logic_runner.SimulationError):
        logic_runner.read_results(path)


def test_rtl_parameters_and_bias_wait(tmp_path):
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text("module m #(\n  parameter int BIAS_WAIT   = 300,\n"
                   "  parameter int SETTLE = 8\n);")
    assert logic_runner.rtl_parameters(rtl) == {"BIAS_WAIT": 300, "SETTLE": 8}
    assert logic_runner.bias_wait(1.6e9, rtl) == pytest.approx(750e-9)
    assert logic_runner.bias_wait(1.0e9, rtl) == pytest.approx(1200e-9)
    rtl.write_text("module m #(parameter int SETTLE = 8);")
    with pytest.raises(logic_runner.SimulationError):
        logic_runner.rtl_parameters(rtl)


def test_project_bias_wait_covers_budget():
    assert logic_runner.bias_wait(1.6e9) > 0.64e-6


def test_pack_bit_order():
    assert harness.pack(sample(s12=0, s4=1)) == 0b000001
    assert harness.pack(sample(s12=0, s6=1)) == 0b000010
    assert harness.pack(sample(s12=0, s8=1)) == 0b000100
    assert harness.pack(sample()) == 0b001000
    assert harness.pack(sample(s12=0, early=1)) == 0b010000
    assert harness.pack(sample(s12=0, late=1)) == 0b100000


def test_in_window():
    assert harness.in_window(sample())
    assert harness.in_window(sample(s8=1))
    for field in ("s4", "s6", "early", "late", "vc_low", "vc_high"):
        assert not harness.in_window(sample(**{field: 1})), field
    assert not harness.in_window(sample(s12=0))


def test_status_fields():
    assert harness.status_fields(0b1010101) == {"lock": 1, "search_fail": 0, "hold": 1,
                                                "searching": 0, "band": 5}
    assert harness.status_fields(0b0011010) == {"lock": 0, "search_fail": 1, "hold": 0,
                                                "searching": 1, "band": 1}


def test_reset_log():
    assert logic_bench.parse_reset("checks = 2971\nunknown_outputs = 0\n") == 0
    assert logic_bench.parse_reset("checks = 10\nunknown_outputs = 3\n") == 3
    for text in ("", "checks = 10\n", "unknown_outputs = 0\n",
                 "checks = 0\nunknown_outputs = 0\n",
                 "checks = 5\nunknown_outputs = 0\nunknown_outputs = 1\n"):
        with pytest.raises(logic_bench.CannotRun):
            logic_bench.parse_reset(text)
