"""Tests of the PFD bench's pulse reading and of its decks' stimulus against the bench."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pfd  # noqa: E402
from ishphaselock import spice  # noqa: E402

PS = 1e-12
VDD = 0.7


def trapezoids(spans, stop=1200 * PS, ramp=10 * PS):
    """Pulses high (at VDD/2) from each rise to each fall, on a 0.5 ps grid."""
    time = np.arange(0.0, stop, 0.5 * PS)
    wave = np.zeros_like(time)
    for rise, fall in spans:
        up = np.clip((time - rise) / ramp + 0.5, 0.0, 1.0)
        down = np.clip((time - fall) / ramp + 0.5, 0.0, 1.0) if fall is not None else 0.0
        wave += VDD * (up - down)
    return {"time": time, "UP": wave}


def test_pulses_pairs_each_rise_with_its_fall():
    wave = trapezoids([(100 * PS, 130 * PS), (400 * PS, 455 * PS), (900 * PS, None)])
    pairs = pfd.pulses(wave, "UP", VDD)
    assert len(pairs) == 3
    assert [rise / PS for rise, _ in pairs] == pytest.approx([100, 400, 900], abs=1e-3)
    assert [(fall - rise) / PS for rise, fall in pairs[:2]] == pytest.approx([30, 55], abs=1e-3)
    assert pairs[2][1] == np.inf


def test_nearest_edge():
    edges = np.array([100, 725, 1350]) * PS
    assert pfd.nearest(edges, 700 * PS) == 725 * PS
    assert pfd.nearest(edges, 400 * PS) == 100 * PS
    with pytest.raises(spice.SpiceError):
        pfd.nearest(np.array([]), 700 * PS)


def test_decks_carry_the_benches_stimulus():
    reset = (ROOT / "benches" / "pfd_reset.sp").read_text()
    edges = sorted({int(k) for k in re.findall(r"\{fb(\d+)-edge/2\}", reset)})
    assert edges == list(range(pfd.RESET_CYCLES))
    release = (ROOT / "benches" / "pfd_release.sp").read_text()
    steps = sorted({int(j) for j in re.findall(r"\{en_rise\((\d+)\)-edge/2\}", release)})
    assert steps == list(range(pfd.STEPS))
