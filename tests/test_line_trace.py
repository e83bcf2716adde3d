"""Tests of the open line's traced delay on edge lists with known answers."""
import pytest

from ishphaselock.open_line import traced_delay

PS = 1e-12
T = 625 * PS


def line(cell, first_lost_after=None, start=20 * PS, edges=3):
    """Rising edges of 17 taps for a line of equal cells; the first pulse may die in the line."""
    taps = []
    for tap in range(17):
        times = [start + k * T + tap * cell for k in range(edges)]
        if first_lost_after is not None and tap > first_lost_after:
            times = times[1:]
        taps.append(times)
    return taps


def test_equal_cells():
    assert traced_delay(line(30 * PS), T / 2) == pytest.approx(16 * 30 * PS, rel=1e-9)


def test_unequal_cells_both_orders():
    taps = line(30 * PS)
    slow = [list(edges) for edges in taps]
    for tap in range(9, 17):
        slow[tap] = [time + (tap - 8) * 10 * PS for time in slow[tap]]
    assert traced_delay(slow, T / 2) == pytest.approx(16 * 30 * PS + 80 * PS, rel=1e-9)
    fast = [list(edges) for edges in taps]
    for tap in range(9, 17):
        fast[tap] = [time - (tap - 8) * 10 * PS for time in fast[tap]]
    assert traced_delay(fast, T / 2) == pytest.approx(16 * 30 * PS - 80 * PS, rel=1e-9)


def test_lost_first_pulse_is_traced_not_counted():
    # a delay over T: counting edges would read a whole period short
    taps = line(50 * PS, first_lost_after=8)
    assert traced_delay(taps, T / 2) == pytest.approx(16 * 50 * PS, rel=1e-9)


def test_edge_from_rest_refused():
    taps = line(30 * PS, edges=1)
    with pytest.raises(ValueError):
        traced_delay(taps, T / 2)


def test_gap_in_chain_refused():
    taps = line(30 * PS)
    taps[7] = []
    with pytest.raises(ValueError):
        traced_delay(taps, T / 2)


def test_garbled_edge_refused():
    taps = line(30 * PS)
    taps[16] = [float("nan")]
    with pytest.raises(ValueError):
        traced_delay(taps, T / 2)
