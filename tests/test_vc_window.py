"""Tests of the VC window bench's mismatch draw and measurements."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import vc_window  # noqa: E402
from ishphaselock import corners  # noqa: E402
from ishphaselock.spice import SpiceError  # noqa: E402

CELL = """* two devices and a capacitor
.subckt vc_window VDD VSS CLK VC VLO VHI VC_LOW VC_HIGH
C1 VCI_LO VSS {100f*cscale}
NM2 X1_LO VRI_LO TAIL_LO VSS nmos_lvt l=20n nfin=256
NM6 O1_LO O2_LO VDD VDD pmos_lvt l=20n nfin=4
.ends
.subckt other A B
NM1 A B 0 0 nmos_lvt l=20n nfin=2
.ends
"""


def trip_log(trip_lo=0.2930, trip_hi=0.4100, bracketed_lo="1 1", undecided_hi="0"):
    return (f"vlo = 0.2940\nvhi = 0.4060\nout = 1.0\ntrip_lo = {trip_lo}\n"
            f"bracketed_lo = {bracketed_lo}\nundecided_lo = 0\ntrip_hi = {trip_hi}\n"
            f"bracketed_hi = 1 1\nundecided_hi = {undecided_hi}\n")


def kick_log(lo=1e-4, mid=2e-4, hi=3e-4, power=5e-6):
    text = ""
    for at, kick in (("lo", lo), ("mid", mid), ("hi", hi)):
        text += f"kick_{at} = {kick}\ngate_kick_{at} = {kick * 100}\npower_{at} = {power if at == 'mid' else 1e-3}\n"
    return text


# mismatch parameters on the cell

def test_mismatch_cell_marks_every_transistor_of_the_cell_only():
    text, devices = vc_window.mismatch_cell(CELL)
    assert devices == [("nm2", 256), ("nm6", 4)]
    assert "NM2 X1_LO VRI_LO TAIL_LO VSS nmos_lvt l=20n nfin=256 delvtrand={dv_nm2}" in text
    assert "nfin=4 delvtrand={dv_nm6}" in text
    assert "C1 VCI_LO VSS {100f*cscale}\n" in text
    assert "NM1" not in text


@pytest.mark.parametrize("netlist", [
    CELL.replace("vc_window", "vc_windows"),
    ".subckt vc_window A\nC1 A 0 1f\n.ends\n",
    CELL.replace("nfin=4", "nfin=4 delvtrand=0.01"),
])
def test_mismatch_cell_refuses_a_wrong_netlist(netlist):
    with pytest.raises(SpiceError):
        vc_window.mismatch_cell(netlist)


def test_draw_is_fixed_and_scales_with_fins():
    devices = [("one", 1), ("many", 4)]
    assert vc_window.draw(None, devices) == {"one": 0.0, "many": 0.0}
    assert vc_window.draw(3, devices) == vc_window.draw(3, devices)
    assert vc_window.draw(3, devices) != vc_window.draw(4, devices)
    draws = [vc_window.draw(seed, devices) for seed in range(1, 2001)]
    assert np.std([entry["one"] for entry in draws]) == pytest.approx(15e-3, rel=0.06)
    assert np.std([entry["many"] for entry in draws]) == pytest.approx(7.5e-3, rel=0.06)


def test_param_lines():
    assert vc_window.param_lines({"nm2": 1.5e-3}) == ".param dv_nm2=1.500000e-03\n"


# trip points and kick from the logs

def test_trip_offsets_against_each_reference():
    offsets = vc_window.trip_offsets(trip_log())
    assert offsets["lo"] == pytest.approx(-1.0e-3, abs=1e-9)
    assert offsets["hi"] == pytest.approx(+4.0e-3, abs=1e-9)


@pytest.mark.parametrize("log", [
    trip_log(bracketed_lo="0 1"),
    trip_log(undecided_hi="2"),
    trip_log(trip_hi=""),
    trip_log(trip_lo="0.29x"),
    trip_log().replace("vhi = 0.4060\n", ""),
    "",
])
def test_trip_offsets_refuse_a_bad_log(log):
    with pytest.raises(SpiceError):
        vc_window.trip_offsets(log)


@pytest.mark.parametrize("order", [(1e-4, 2e-4, 3e-4), (3e-4, 2e-4, 1e-4), (1e-4, 3e-4, 2e-4)])
def test_kick_figures_take_the_largest_kick(order):
    found = vc_window.kick_figures(kick_log(*order))
    assert found["kick"] == pytest.approx(3e-4)
    assert found["gate_kick"] == pytest.approx(3e-2)
    assert found["power"] == pytest.approx(5e-6)


@pytest.mark.parametrize("log", [kick_log(power=-1e-6), kick_log().replace("kick_hi", "kick_high"),
                                 kick_log().replace("power_mid = 5e-06", "power_mid = nan"), ""])
def test_kick_figures_refuse_a_bad_log(log):
    with pytest.raises(SpiceError):
        vc_window.kick_figures(log)


# pull-in

def seeded(lo, hi):
    return [{"lo": a * 1e-3, "hi": b * 1e-3} for a, b in zip(lo, hi)]


def test_summarize_known_spread():
    # sample sigma of (-2, 0, 2, 4) mV is 2.582 mV
    figures = vc_window.summarize({"lo": -0.5e-3, "hi": 0.1e-3}, seeded([-2, 0, 2, 4], [1, 1, 1, 1]), 0.3e-3)
    assert figures["offset_lo_sigma_mv"] == pytest.approx(2.582, abs=1e-3)
    assert figures["offset_lo_mean_mv"] == pytest.approx(1.0)
    assert figures["offset_lo_worst_mv"] == pytest.approx(4.0)
    assert figures["offset_lo_nominal_mv"] == pytest.approx(-0.5)
    assert figures["pull_in_lo_mv"] == pytest.approx(0.5 + 3 * 2.582 + 0.3, abs=1e-3)
    assert figures["offset_hi_sigma_mv"] == pytest.approx(0.0)
    assert figures["pull_in_hi_mv"] == pytest.approx(0.1 + 0.3)
    assert figures["pull_in_mv"] == figures["pull_in_lo_mv"]


def test_summarize_takes_the_worse_comparator_either_way():
    wide, narrow = [-3, 0, 3], [-1, 0, 1]
    zero = {"lo": 0.0, "hi": 0.0}
    first = vc_window.summarize(zero, seeded(wide, narrow), 0.0)
    second = vc_window.summarize(zero, seeded(narrow, wide), 0.0)
    assert first["pull_in_mv"] == pytest.approx(9.0)
    assert second["pull_in_mv"] == pytest.approx(9.0)
    assert first["offset_lo_worst_mv"] == pytest.approx(-3.0)


def test_summarize_needs_two_seeds():
    with pytest.raises(ValueError):
        vc_window.summarize({"lo": 0.0, "hi": 0.0}, seeded([1], [1]), 0.0)


# corners by name

def test_crossing_corners():
    cold = corners.corner("ss_cold")
    assert (cold.process, cold.vdd, cold.temp, cold.rscale, cold.cscale) == ("ss", 0.665, 0.0, 1.15, 1.15)
    high = corners.corner("ff_rc_high")
    assert (high.process, high.vdd, high.temp, high.rscale) == ("ff", 0.735, 0.0, 1.15)
    low = corners.corner("ss_rc_low")
    assert (low.process, low.temp, low.cscale) == ("ss", 105.0, 0.85)
    assert corners.corner("ff_hot_low").vdd == 0.665
    assert corners.corner("tt").vdd == 0.70
    with pytest.raises(Exception):
        corners.corner("nokit")


# steady-state shift

def steady_log(lo, hi, deltas=(-0.75e-3, -0.25e-3, 0.25e-3, 0.75e-3)):
    return "".join(f"steady_lo_at = {delta} {low}\nsteady_hi_at = {delta} {high}\n"
                   for delta, low, high in zip(deltas, lo, hi))


def test_steady_shifts_interpolate_each_comparator_its_own_way():
    # VC_LOW reads low less often as VC rises, VC_HIGH reads high more often
    shifts = vc_window.steady_shifts(steady_log(lo=(1.0, 0.75, 0.25, 0.0), hi=(0.0, 0.0, 0.5, 1.0)))
    assert shifts["lo"] == pytest.approx(0.0, abs=1e-9)
    assert shifts["hi"] == pytest.approx(0.25e-3)
    shifts = vc_window.steady_shifts(steady_log(lo=(1.0, 1.0, 0.8, 0.0), hi=(0.0, 0.4, 0.9, 1.0)))
    assert shifts["lo"] == pytest.approx(0.25e-3 + 0.3 / 0.8 * 0.5e-3)
    assert shifts["hi"] == pytest.approx(-0.25e-3 + 0.1 / 0.5 * 0.5e-3)


def test_steady_shifts_take_the_rows_in_any_order():
    text = steady_log(lo=(1.0, 0.75, 0.25, 0.0), hi=(0.0, 0.0, 0.5, 1.0))
    assert vc_window.steady_shifts("\n".join(reversed(text.splitlines()))) == vc_window.steady_shifts(text)


@pytest.mark.parametrize("log", [
    steady_log(lo=(0.4, 0.3, 0.2, 0.0), hi=(0.0, 0.0, 0.5, 1.0)),
    steady_log(lo=(1.0, 0.75, 0.25, 0.0), hi=(0.0, 0.1, 0.2, 0.3)),
    steady_log(lo=(1.0, 0.75, 0.25, 0.0), hi=(0.0, 0.0, 0.5, 1.0)).replace("0.00075 1.0", "0.00075"),
    steady_log(lo=(1.0,), hi=(0.0,)),
    "",
])
def test_steady_shifts_refuse_a_bad_log(log):
    with pytest.raises(SpiceError):
        vc_window.steady_shifts(log)


def test_summarize_adds_the_steady_shift():
    figures = vc_window.summarize({"lo": -0.1e-3, "hi": 0.1e-3}, seeded([-1, 1], [-1, 1]), 0.0,
                                  {"lo": -0.4e-3, "hi": -0.4e-3})
    assert figures["offset_lo_nominal_mv"] == pytest.approx(-0.5)
    assert figures["offset_hi_nominal_mv"] == pytest.approx(-0.3)
    assert figures["offset_hi_steady_shift_mv"] == pytest.approx(-0.4)
    assert figures["pull_in_mv"] == pytest.approx(0.5 + 3 * 1.41421, abs=1e-4)


def test_trip_points_keep_the_reference():
    points = vc_window.trip_points(trip_log())
    assert points["lo"] == (pytest.approx(0.2930), pytest.approx(0.2940))
    assert points["hi"] == (pytest.approx(0.4100), pytest.approx(0.4060))


def test_expected_sigma_from_gains():
    # a unit-gain pair of 2 fins: sqrt(2) * 15 mV / sqrt(2) = 15 mV
    assert vc_window.expected_sigma({"input": 1.0}, {"input": 2}) == pytest.approx(15e-3)
    # a second pair at a fifth of the gain and 8 fins adds 1.5 mV in quadrature
    both = vc_window.expected_sigma({"input": 1.0, "latch": -0.2}, {"input": 2, "latch": 8})
    assert both == pytest.approx(np.hypot(15e-3, 1.5e-3))
