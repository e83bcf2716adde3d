"""Tests of the window comparators' slow-load fit on records with known answers."""
import math

import numpy as np
import pytest

from ishphaselock.window_load import CLOCK_PERIOD, period_means, slow_charge, start_charge

AT = 5e-9


def record(cap, lag, step, settled=0.0, ripple=50e-9, stop=200e-9, dt=10e-12):
    """A filter's current after a step at AT, with a kick at every clock edge that nets zero
    over a clock period."""
    time = np.arange(0.0, stop, dt)
    current = np.where(time >= AT, step * cap / lag * np.exp(-(time - AT) / lag), 0.0) + settled
    current += ripple * np.sin(2 * math.pi * (time - 0.2e-9) / CLOCK_PERIOD)
    return time, current


@pytest.mark.parametrize("step", [16e-3, -16e-3])
@pytest.mark.parametrize("cap, lag", [(245e-15, 56e-9), (120e-15, 30e-9)])
def test_slow_charge_recovers_cap_and_lag(step, cap, lag):
    time, current = record(cap, lag, step, settled=0.1e-9)
    found_cap, found_lag, settled = slow_charge(time, current, AT, step)
    assert found_cap == pytest.approx(cap, rel=0.01)
    assert found_lag == pytest.approx(lag, rel=0.01)
    assert settled == pytest.approx(0.1e-9, abs=0.05e-9)


def test_slow_charge_tells_the_two_corners_apart():
    """Unequal filters in both orders: each fit keeps its own figures."""
    slow = slow_charge(*record(245e-15, 56e-9, 16e-3), AT, 16e-3)
    fast = slow_charge(*record(190e-15, 32e-9, 16e-3), AT, 16e-3)
    assert slow[0] > 1.2 * fast[0] and slow[1] > 1.6 * fast[1]
    assert fast[0] == pytest.approx(190e-15, rel=0.01)


def test_slow_charge_refuses_the_wrong_sign():
    time, current = record(245e-15, 56e-9, 16e-3)
    with pytest.raises(ValueError, match="towards the step"):
        slow_charge(time, current, AT, -16e-3)


@pytest.mark.parametrize("case", ["short", "nan", "backwards", "zero step", "unequal", "late"])
def test_slow_charge_refuses_bad_input(case):
    time, current = record(245e-15, 56e-9, 16e-3)
    step, at = 16e-3, AT
    if case == "short":
        time, current = time[:1500], current[:1500]
    elif case == "nan":
        current[100] = float("nan")
    elif case == "backwards":
        time[50] = time[49]
    elif case == "zero step":
        step = 0.0
    elif case == "unequal":
        current = current[:-1]
    elif case == "late":
        at = time[-1]
    with pytest.raises(ValueError):
        slow_charge(time, current, at, step)


def test_period_means_average_out_the_kick():
    time, current = record(0.0, 1e-9, 16e-3, settled=3e-9, ripple=200e-9)
    centres, means = period_means(time, current, 1e-9)
    assert np.all(np.abs(means - 3e-9) < 0.05e-9)
    assert np.diff(centres) == pytest.approx(np.full(centres.size - 1, CLOCK_PERIOD))


def test_start_charge_adds_the_part_still_to_come():
    lag, charge = 56e-9, 3.7e-15
    time = np.arange(0.0, 200e-9, 10e-12)
    current = charge / lag * np.exp(-time / lag)
    assert start_charge(time, current, lag) == pytest.approx(charge, rel=0.01)
    assert start_charge(time, 2 * current, lag) == pytest.approx(2 * charge, rel=0.01)
    with pytest.raises(ValueError):
        start_charge(time, current, 0.0)
    with pytest.raises(ValueError):
        start_charge(time[:10], current[:10], lag)
