import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ishphaselock import noise  # noqa: E402
import model  # noqa: E402

PERIOD = 625e-12
FREQUENCIES = np.geomspace(1e6, 800e6, 57)
SPECTRUM_GRID = np.geomspace(1e6, 1e10, 21)


# integration

def test_white_spectrum_integrates_to_its_rms():
    density = 1e-30
    rms = noise.integrate(FREQUENCIES, np.full(FREQUENCIES.size, density))
    assert rms == pytest.approx(math.sqrt(density * (800e6 - 1e6)), rel=1e-3)


def test_integrate_needs_the_band():
    with pytest.raises(ValueError):
        noise.integrate(np.geomspace(1e7, 800e6, 10), np.ones(10))
    with pytest.raises(ValueError):
        noise.integrate(FREQUENCIES, np.full(FREQUENCIES.size, np.nan))
    with pytest.raises(ValueError):
        noise.integrate(FREQUENCIES, np.ones(3))


# impulse sensitivity

def test_isf_sign_and_charge():
    reference = np.array([1e-9, 2e-9])
    kicked = reference + np.array([1e-12, -0.5e-12])
    gamma = noise.isf(kicked, reference, 0.05e-15)
    assert gamma == pytest.approx([2e4, -1e4])
    assert noise.isf(kicked, reference, 0.1e-15) == pytest.approx([1e4, -0.5e4])


def test_isf_rejects_bad_input():
    with pytest.raises(ValueError):
        noise.isf([1.0, 2.0], [1.0], 1e-16)
    with pytest.raises(ValueError):
        noise.isf([1.0], [1.0], 0.0)
    with pytest.raises(ValueError):
        noise.isf(["a"], [1.0], 1e-16)


# device noise

def test_split_spectrum_finds_white_and_flicker():
    white, flicker = 4e-24, 4e-17
    density = np.sqrt(white + flicker / SPECTRUM_GRID)
    found = noise.split_spectrum(SPECTRUM_GRID, density)
    assert found[0] == pytest.approx(white, rel=0.01)
    assert found[1] == pytest.approx(flicker, rel=0.01)


def test_split_spectrum_rejects_garbage():
    with pytest.raises(ValueError):
        noise.split_spectrum(SPECTRUM_GRID, np.ones(5))
    with pytest.raises(ValueError):
        noise.split_spectrum(SPECTRUM_GRID[:5], np.ones(5))
    with pytest.raises(ValueError):
        noise.split_spectrum(SPECTRUM_GRID, np.full(SPECTRUM_GRID.size, np.nan))


def test_white_edge_jitter_over_the_whole_band():
    # Gamma and S flat over 40 ps: per-edge variance (1/2) Gamma^2 S W, spread to 800 MHz
    times = np.linspace(0, 40e-12, 9)
    gamma, white = 2e4, 4e-24
    psd = noise.edge_psd(FREQUENCIES, times, np.full(9, gamma), np.full(9, white), np.zeros(9), PERIOD)
    expected = 0.5 * gamma ** 2 * white * 40e-12
    assert noise.integrate(FREQUENCIES, psd) ** 2 == pytest.approx(expected * 799 / 800, rel=1e-3)


def test_flicker_follows_the_signed_isf():
    times = np.linspace(0, 40e-12, 9)
    flicker = np.full(9, 1e-16)
    same = noise.edge_psd(FREQUENCIES, times, np.full(9, 2e4), np.zeros(9), flicker, PERIOD)
    assert same[0] == pytest.approx((2e4 * 40e-12 * 1e-8) ** 2 / 1e6, rel=1e-6)
    assert same[0] / same[-1] == pytest.approx(800, rel=1e-6)
    opposed = noise.edge_psd(FREQUENCIES, times, np.array([2e4] * 4 + [0] + [-2e4] * 4),
                             np.zeros(9), flicker, PERIOD)
    assert np.all(opposed < 1e-6 * same)


# loop shaping

def test_line_noise_is_high_passed_and_detector_noise_low_passed():
    a = 0.1
    assert noise.line_transfer(1e6, a, PERIOD) < 0.01
    assert noise.line_transfer(800e6, a, PERIOD) == pytest.approx((2 / (2 - a)) ** 2, rel=1e-6)
    assert noise.detector_transfer(1e6, a, PERIOD) == pytest.approx(1, rel=0.01)
    assert noise.detector_transfer(800e6, a, PERIOD) == pytest.approx((a / (2 - a)) ** 2, rel=1e-6)
    assert noise.input_transfer(1e6, a, PERIOD) == pytest.approx(1, rel=1e-3)
    assert noise.input_transfer(800e6, a, PERIOD) == pytest.approx(((2 + a) / (2 - a)) ** 2, rel=1e-6)


def test_tap16_counts_and_paths():
    flat = np.full(FREQUENCIES.size, 1e-30)
    out = noise.tap16_psd(FREQUENCIES, {"phase": (flat, 1, "output"), "cells": (flat, 16, "line"),
                                        "detectors": (flat, 2, "detector")}, 0.1, PERIOD)
    assert out["phase"] == pytest.approx(flat)
    assert out["cells"][-1] == pytest.approx(16e-30 * (2 / 1.9) ** 2, rel=1e-6)
    assert out["detectors"][0] == pytest.approx(2e-30, rel=0.01)
    with pytest.raises(ValueError):
        noise.tap16_psd(FREQUENCIES, {"x": (flat, 1, "sideways")}, 0.1, PERIOD)
    with pytest.raises(ValueError):
        noise.tap16_psd(FREQUENCIES, {"x": (flat, 1, "line")}, 2.5, PERIOD)


def test_phase_noise_in_dbc():
    value = noise.phase_noise_dbc([1e-30], 1.6e9)[0]
    assert value == pytest.approx(10 * math.log10((2 * math.pi * 1.6e9) ** 2 * 1e-30 / 2))


# the bench's reading of the kick run

def ramp_record(edges_by_signal, stop):
    """Rising and falling ramps of 10 ps, one rise a cycle at the given times."""
    time = np.arange(0, stop, 0.5e-12)
    record = {"time": time}
    for signal, edges in edges_by_signal.items():
        wave = np.zeros_like(time)
        for edge in edges:
            rise = np.clip((time - edge) / 10e-12 + 0.5, 0, 1)
            fall = np.clip((time - edge - PERIOD / 2) / 10e-12 + 0.5, 0, 1)
            wave = np.maximum(wave, rise - fall)
        record[signal] = wave
    return record


def test_sensitivities_remove_drift_and_upstream_shift():
    kicks = 4
    cycles = np.arange(model.NOISE_SETTLE + model.CYCLES_PER_KICK * kicks + 1)
    drift = -0.05e-12 * cycles
    base = {"v(t1)": 100e-12, "v(t3)": 180e-12, "v(p3)": 200e-12, "v(q1)": 120e-12}
    edges = {signal: cycles * PERIOD + offset + drift for signal, offset in base.items()}

    # a cell output kick of cycle 1 late by 0.8 ps at t3, and an input buffer kick on both
    first = model.NOISE_SETTLE + model.CYCLES_PER_KICK
    for signal in edges:
        edges[signal][first] += 0.2e-12
    edges["v(t3)"][first + 1] -= 0.8e-12
    edges["v(p3)"][first + 1] -= 0.8e-12
    record = ramp_record(edges, cycles[-1] * PERIOD)
    windows = {block: (first * PERIOD, 1e-12) for block in model.BLOCK_NODES}
    saved = model.NOISE_KICKS
    model.NOISE_KICKS = kicks
    try:
        gammas, floor = model.sensitivities(record, windows, 1.0, 1.0)
    finally:
        model.NOISE_KICKS = saved
    charge = model.KICK_CHARGE
    assert gammas["inbuf"]["mid"][1] == pytest.approx(0.2e-12 / charge["inbuf", "mid"], rel=0.02)
    assert gammas["cell"]["mid"][1] == pytest.approx(0, abs=0.02 * 0.2e-12 / charge["cell", "mid"])
    assert gammas["cell"]["out"][1] == pytest.approx(-0.8e-12 / charge["cell", "out"], rel=0.02)
    assert gammas["phase"]["out"][1] == pytest.approx(0, abs=0.02 * 0.8e-12 / charge["phase", "out"])
    assert np.allclose(gammas["cell"]["out"][[0, 2, 3]], 0, atol=0.02 * 0.8e-12 / charge["cell", "out"])
    assert floor < 0.01e-12


def test_cycle_edges_needs_one_edge_a_cycle():
    record = ramp_record({"v(t1)": [100e-12, 100e-12 + 2 * PERIOD]}, 3 * PERIOD)
    assert model.cycle_edges(record, "v(t1)", 0.5, "rise", [0])[0] == pytest.approx(100e-12, abs=1e-14)
    with pytest.raises(model.BenchError):
        model.cycle_edges(record, "v(t1)", 0.5, "rise", [1])


def write_spectra(folder, points, rows=21):
    grid = np.geomspace(1e6, 1e10, rows)
    for block in model.BLOCK_NODES:
        for node in ("mid", "out"):
            table = np.column_stack([np.tile(grid, points), np.full(points * rows, 2e-12)])
            np.savetxt(folder / f"noise_{block}_{node}.txt", table)
    return grid


def test_read_spectra(tmp_path):
    grid = write_spectra(tmp_path, 3)
    frequencies, spectra = model.read_spectra(tmp_path, 3)
    assert frequencies == pytest.approx(grid)
    assert spectra["cell", "out"].shape == (3, 21)


def test_read_spectra_rejects_missing_and_short_files(tmp_path):
    write_spectra(tmp_path, 3)
    with pytest.raises(model.BenchError):
        model.read_spectra(tmp_path, 4)
    (tmp_path / "noise_phase_mid.txt").write_text("1e6 2e-12\n1e7 garbled\n")
    with pytest.raises(model.BenchError):
        model.read_spectra(tmp_path, 3)
    (tmp_path / "noise_phase_mid.txt").unlink()
    with pytest.raises(model.BenchError):
        model.read_spectra(tmp_path, 3)
