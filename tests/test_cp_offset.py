"""Tests of the clamp offset bench's netlist rewrite and offset sum."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cp_offset  # noqa: E402

NETLIST = """.subckt cp VDD VSS VX VC OA OB TAIL
NM17 OA VX TAIL VSS nmos_lvt l=40n nfin=16
NM18 OB VC TAIL VSS nmos_lvt l=40n nfin=16
NM19 OA OA VDD VDD pmos_lvt l=80n nfin=4
NM170 OA VX TAIL VSS nmos_lvt l=40n nfin=64
.ends
"""


def test_shift_lands_on_the_named_device_only():
    text = cp_offset.with_shift(NETLIST, "NM17", 0.005)
    lines = text.splitlines()
    assert lines[1].endswith("nfin=16 delvtrand=0.005")
    assert "delvtrand" not in "\n".join(lines[2:])


def test_fins_of_each_device():
    assert cp_offset.fins_of(NETLIST, "NM19") == 4
    assert cp_offset.fins_of(NETLIST, "NM170") == 64


@pytest.mark.parametrize("text, device", [(NETLIST, "NM99"),
                                          (NETLIST.replace("nfin=4", "nfin=4 delvtrand=1m"), "NM19"),
                                          (NETLIST.replace("l=80n nfin=4", "l=80n"), "NM19")])
def test_refuses_a_missing_shifted_or_finless_device(text, device):
    with pytest.raises(cp_offset.BenchError):
        cp_offset.fins_of(text, device)


def test_offset_sigma_known_answer():
    parts, total = cp_offset.offset_sigma({"NM17": -1.0, "NM19": 0.5}, {"NM17": 16, "NM19": 4})
    assert parts["NM17"] == pytest.approx(0.015 / 4)
    assert parts["NM19"] == pytest.approx(0.5 * 0.015 / 2)
    assert total == pytest.approx(math.hypot(0.00375, 0.00375))


def test_offset_sigma_takes_the_gain_magnitude():
    _, first = cp_offset.offset_sigma({"NM17": -0.2, "NM19": 0.8}, {"NM17": 16, "NM19": 1})
    _, second = cp_offset.offset_sigma({"NM17": 0.2, "NM19": -0.8}, {"NM17": 16, "NM19": 1})
    assert first == pytest.approx(second) == pytest.approx(math.hypot(0.2 * 0.015 / 4, 0.8 * 0.015))


@pytest.mark.parametrize("gains, fins", [({}, {}), ({"NM17": 1.0}, {"NM18": 16}),
                                         ({"NM17": float("nan")}, {"NM17": 16}),
                                         ({"NM17": 1.0}, {"NM17": 0})])
def test_offset_sigma_refuses_bad_input(gains, fins):
    with pytest.raises(ValueError):
        cp_offset.offset_sigma(gains, fins)
