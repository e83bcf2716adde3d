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


# pump, bias and filter

WIDE = np.geomspace(1e6, 1e13, 141)


def test_sampled_fast_noise_is_independent_readings():
    # a single-pole noise at 2 GHz forgets itself within a period: 2 sigma^2 T, sigma^2 = S0 fc pi/2
    density = np.sqrt(1e-16 / (1 + (WIDE / 2e9) ** 2))
    psd = noise.sampled_psd(FREQUENCIES, WIDE, density, PERIOD)
    assert psd == pytest.approx(np.full(FREQUENCIES.size, 2 * PERIOD * 1e-16 * 2e9 * math.pi / 2),
                                rel=3e-3, abs=0)
    # a slow noise is read as it is
    slow = np.geomspace(1e6, 1e7, 11)
    low = noise.sampled_psd([2e6], slow, np.full(11, 1e-8), PERIOD)
    assert low[0] == pytest.approx(1e-16, rel=1e-6, abs=0)


def test_mean_over_a_period_keeps_slow_noise_and_drops_the_clock_rate():
    psd = noise.sampled_psd(FREQUENCIES, WIDE, np.full(WIDE.size, 1e-8), PERIOD, average=PERIOD)
    # the mean over T of white noise is independent from one period to the next: S / T
    assert psd == pytest.approx(np.full(FREQUENCIES.size, 2 * PERIOD * 0.5e-16 / PERIOD),
                                rel=2e-3, abs=0)


def test_charge_through_a_window_known_answers():
    white = 1e-23
    psd = noise.charge_psd(FREQUENCIES, WIDE, np.full(WIDE.size, math.sqrt(white)), 20e-12, PERIOD)
    assert psd == pytest.approx(np.full(FREQUENCIES.size, PERIOD * 20e-12 * white), rel=2e-3, abs=0)
    # twice the window, twice the charge variance
    double = noise.charge_psd(FREQUENCIES, WIDE, np.full(WIDE.size, math.sqrt(white)), 40e-12,
                              PERIOD)
    assert double == pytest.approx(2 * psd, rel=2e-3, abs=0)
    # flicker, slow against the period: S(f) window^2
    slow_grid = np.geomspace(1e6, 1e8, 21)
    flicker = np.sqrt(1e-17 / slow_grid)
    slow = noise.charge_psd([1e6, 4e6], slow_grid, flicker, 20e-12, PERIOD)
    assert slow == pytest.approx(1e-17 / np.array([1e6, 4e6]) * (20e-12) ** 2, rel=0.01, abs=0)


def test_sampled_psd_refuses_bad_input():
    grid = np.geomspace(1e6, 2e10, 44)
    flat = np.full(grid.size, 1e-8)
    with pytest.raises(ValueError):
        noise.sampled_psd(FREQUENCIES, grid, flat[:10], PERIOD)
    with pytest.raises(ValueError):
        noise.sampled_psd(FREQUENCIES, grid[::-1], flat, PERIOD)
    with pytest.raises(ValueError):
        noise.sampled_psd(FREQUENCIES, grid, np.full(grid.size, np.nan), PERIOD)
    with pytest.raises(ValueError):
        noise.sampled_psd([1e5, 1e6], grid, flat, PERIOD)
    with pytest.raises(ValueError):
        noise.sampled_psd([1e6, 1e9], grid, flat, PERIOD)
    with pytest.raises(ValueError):
        noise.charge_psd(FREQUENCIES, grid, flat, 700e-12, PERIOD)


GAIN, CAPACITANCE = 7.0, 1.0e-12
ICP = 27e-6
LOOP_A = ICP * PERIOD * GAIN / CAPACITANCE


def test_vc_charge_transfer_known_points():
    low = noise.vc_charge_transfer(1e3, LOOP_A, PERIOD, GAIN, CAPACITANCE)
    assert low == pytest.approx(1 / ICP ** 2, rel=1e-4, abs=0)
    top = noise.vc_charge_transfer(0.5 / PERIOD, LOOP_A, PERIOD, GAIN, CAPACITANCE)
    assert top == pytest.approx((GAIN * PERIOD / CAPACITANCE / (2 - LOOP_A)) ** 2, rel=1e-9, abs=0)
    # the lag leaves its DC gain alone and holds back the fast part
    lagged = noise.vc_charge_transfer(1e3, LOOP_A, PERIOD, GAIN, CAPACITANCE, 0.5, 0.7)
    assert lagged == pytest.approx(low, rel=1e-3, abs=0)
    fast_share = 0.5
    top_lag = noise.vc_charge_transfer(0.5 / PERIOD, LOOP_A, PERIOD, GAIN, CAPACITANCE, fast_share, 0.7)
    follow = fast_share - (1 - fast_share) * 0.3 / 1.7
    assert top_lag == pytest.approx((GAIN * PERIOD / CAPACITANCE * follow / (-2 + LOOP_A * follow)) ** 2,
                                    rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        noise.vc_charge_transfer(1e6, LOOP_A, PERIOD, GAIN, 0.0)
    with pytest.raises(ValueError):
        noise.vc_charge_transfer(1e6, 2.5, PERIOD, GAIN, CAPACITANCE)
    with pytest.raises(ValueError):
        noise.vc_charge_transfer(1e6, LOOP_A, PERIOD, GAIN, CAPACITANCE, 0.0, 0.5)


def test_common_transfer_is_the_line_path_without_lag():
    for frequency in (1e6, 50e6, 800e6):
        assert noise.common_transfer(frequency, 0.1, PERIOD) == pytest.approx(
            noise.line_transfer(frequency, 0.1, PERIOD), rel=1e-9, abs=0)
    assert noise.common_transfer(1e5, 0.1, PERIOD, 0.5, 0.7) < 1e-4


def loop_params(c_lf, fast_share, lag, window=None):
    from ishphaselock.model import BANDS, Params
    vc = np.linspace(0.2, 0.5, 13)
    delay = [[[PERIOD * 1.2 ** (band - 3) * math.exp(-GAIN * (v - 0.35)) for v in vc]
              for band in range(BANDS)] for _ in range(3)]
    return Params({"generated": "tests/test_noise.py", "corner": "tt", "run": "loop", "vdd": 0.7,
                   "vlo": 0.294, "vhi": 0.406, "vmid": 0.35, "temp": 25.0, "c_lf": c_lf,
                   "vc": vc.tolist(), "temps": [0, 50, 105], "delay": delay,
                   "i_up": [ICP] * 13, "i_dn": [ICP] * 13, "q_cycle": 0.0,
                   "pfd_min_pulse": 20e-12, "early_ratio": 16 / 17, "late_ratio": 16 / 15,
                   "s8_skew": 0.0, "bias_startup": 300e-9, "c_vc": 0.0,
                   "delay_fast_share": fast_share, "delay_lag": lag,
                   **({} if window is None else {"window_cap": window[0],
                                                 "window_lag": window[1]})})


def simulated_error_variance(params, charges=None, delays=None):
    """The loop model locked in band 3, with a charge added to VC and a delay error added to
    the line every period."""
    from ishphaselock.model import Loop

    class Disturbed(Loop):
        step = 0

        def charge(self, error):
            return super().charge(error) + (charges[self.step] if charges is not None else 0.0)

        def delay(self):
            extra = delays[self.step] if delays is not None else 0.0
            return super().delay() + extra

        def run_period(self):
            error = super().run_period()
            self.step += 1
            return error

    loop = Disturbed(params, PERIOD)
    loop.band = 3
    loop.pump_en = True
    loop.run_periods(2)
    loop.step = 0
    count = (charges if charges is not None else delays).size - 2
    errors = np.array(loop.run_periods(count))
    return float(np.var(errors[500:]))


def predicted_variance(transfer, sigma):
    grid = np.linspace(0, 0.5 / PERIOD, 20001)[1:]
    return float(np.trapezoid(transfer(grid) * 2 * PERIOD * sigma ** 2, grid))


@pytest.mark.parametrize("fast_share, lag", [(1.0, PERIOD / 100), (0.5, 1.8e-9)])
def test_vc_charge_transfer_matches_the_loop_model(fast_share, lag):
    params = loop_params(CAPACITANCE, fast_share, lag)
    a = params.loop_gain(3, params.vmid, 25, PERIOD)
    pole = params.lag_pole(PERIOD)
    sigma = 2e-18
    charges = np.random.default_rng(1).normal(0, sigma, 40000)
    simulated = simulated_error_variance(params, charges=charges)

    def transfer(frequency, capacitance=CAPACITANCE):
        return noise.vc_charge_transfer(frequency, a, PERIOD, params.gain(3, params.vmid, 25),
                                        capacitance, fast_share, pole)

    assert simulated == pytest.approx(predicted_variance(transfer, sigma), rel=0.05, abs=0)
    # C counted twice is caught
    doubled = predicted_variance(lambda f: transfer(f, 2 * CAPACITANCE), sigma)
    assert not simulated == pytest.approx(doubled, rel=0.3, abs=0)


WINDOW = (0.5e-12, 3e-9)


def window_terms(params):
    return (params.window_cap / (params.c_lf + params.c_vc),
            math.exp(-PERIOD / params.window_lag))


def sine_amplitude(params, frequency, charge=None, delay=None):
    steps = np.arange(12000)
    wave = np.sin(2 * math.pi * frequency * PERIOD * steps)
    variance = simulated_error_variance(params, charges=None if charge is None else charge * wave,
                                        delays=None if delay is None else delay * wave)
    return math.sqrt(2 * variance)


@pytest.mark.parametrize("window", [None, WINDOW])
def test_common_transfer_matches_the_loop_model(window):
    # a slow sine on the line's delay comes out at tap 16 scaled by |H|, well below the bandwidth
    params = loop_params(CAPACITANCE, 0.5, 1.8e-9, window)
    a = params.loop_gain(3, params.vmid, 25, PERIOD)
    pole = params.lag_pole(PERIOD)
    terms = None if window is None else window_terms(params)
    frequency = 0.5 / PERIOD / 160
    amplitude = sine_amplitude(params, frequency, delay=0.5e-12)
    predicted = 0.5e-12 * math.sqrt(noise.common_transfer(frequency, a, PERIOD, 0.5, pole, terms))
    assert amplitude == pytest.approx(predicted, rel=0.03, abs=0)
    # the loop's gain taken twice is caught
    doubled = 0.5e-12 * math.sqrt(noise.common_transfer(frequency, 2 * a, PERIOD, 0.5, pole, terms))
    assert not amplitude == pytest.approx(doubled, rel=0.3, abs=0)


def test_window_filters_in_the_vc_charge_transfer():
    # a charge on VC near the bandwidth, where the filters (3 ns) still follow VC and add to C
    params = loop_params(CAPACITANCE, 0.5, 1.8e-9, WINDOW)
    a = params.loop_gain(3, params.vmid, 25, PERIOD)
    pole = params.lag_pole(PERIOD)
    frequency = 25e6
    amplitude = sine_amplitude(params, frequency, charge=1e-18)
    gain = params.gain(3, params.vmid, 25)
    with_filters = 1e-18 * math.sqrt(noise.vc_charge_transfer(
        frequency, a, PERIOD, gain, CAPACITANCE, 0.5, pole, window_terms(params)))
    without = 1e-18 * math.sqrt(noise.vc_charge_transfer(frequency, a, PERIOD, gain, CAPACITANCE,
                                                         0.5, pole))
    assert amplitude == pytest.approx(with_filters, rel=0.03, abs=0)
    assert not amplitude == pytest.approx(without, rel=0.05, abs=0)
    with pytest.raises(ValueError):
        noise.vc_charge_transfer(frequency, a, PERIOD, gain, CAPACITANCE, 0.5, pole, (-0.1, 0.9))


# the bench's reading of the pump and bias decks

def fake_decks(monkeypatch, garble=None, drop=None, shift=None, mismatch=1e-8):
    grid = np.geomspace(1e6, 1e11, 51)
    levels = {"on": 4e-12, "off": 1e-13, "clamp": 3e-8, "vcp": 7e-9, "vbnx": 5e-9, "vbpx": 5e-9}

    def run_deck(name, workdir, params=None, control=None, may_fail=()):
        for part, level in levels.items():
            path = workdir / f"{name}_{part}.txt"
            if part not in {"noise_pump": ("on", "off", "clamp")}.get(name, model.BIAS_LINES):
                continue
            if part == drop:
                continue
            frequencies = grid * (1.01 if part == shift else 1.0)
            np.savetxt(path, np.column_stack([frequencies, np.full(grid.size, level)]))
            if part == garble:
                path.write_text("1e6 4e-12\n1e7 garbled\n")
        if name == "noise_pump":
            return f"pump_mismatch_a = {mismatch:g}\nclamp_offset_v = 1e-4\n"
        return "vcp_level_v = 0.35\nvcp_room_v = 0.35\n"

    monkeypatch.setattr(model, "run_deck", run_deck)
    return grid, levels


def test_run_bias_noise_reads_every_spectrum(monkeypatch, tmp_path):
    grid, levels = fake_decks(monkeypatch)
    frequencies, spectra = model.run_bias_noise(tmp_path, 2, 0.35, 1e-12)
    assert frequencies == pytest.approx(grid, rel=1e-9, abs=0)
    assert set(spectra) == set(levels)
    assert spectra["clamp"] == pytest.approx(np.full(grid.size, 3e-8), rel=1e-9, abs=0)


@pytest.mark.parametrize("fault", [{"garble": "off"}, {"drop": "vbnx"}, {"shift": "vcp"}])
def test_run_bias_noise_refuses_missing_or_garbled_spectra(monkeypatch, tmp_path, fault):
    fake_decks(monkeypatch, **fault)
    with pytest.raises(model.BenchError):
        model.run_bias_noise(tmp_path, 2, 0.35, 1e-12)


def test_run_bias_noise_fails_the_design_on_an_unbalanced_pump(monkeypatch, tmp_path):
    fake_decks(monkeypatch, mismatch=2.2e-5)
    with pytest.raises(model.DesignFailure, match="differ by 2.2e-05 A"):
        model.run_bias_noise(tmp_path, 2, 0.35, 1e-12)


@pytest.mark.parametrize("found, failure", [
    ({"pump_mismatch_a": 1.9e-6, "clamp_offset_v": 9e-3}, None),
    ({"pump_mismatch_a": 2.1e-6, "clamp_offset_v": 1e-3}, model.DesignFailure),
    ({"pump_mismatch_a": 1e-8, "clamp_offset_v": 11e-3}, model.DesignFailure),
    ({"pump_mismatch_a": 1e-8}, model.BenchError)])
def test_pump_lock_point(found, failure):
    if failure is None:
        model.pump_lock_point(found)
    else:
        with pytest.raises(failure):
            model.pump_lock_point(found)


@pytest.mark.parametrize("level, failure", [(0.35, None), (0.05, model.DesignFailure),
                                            (0.65, model.DesignFailure), (None, model.BenchError)])
def test_vcp_room(level, failure):
    found = {} if level is None else {"vcp_level_v": level, "vcp_room_v": 0.7 - level}
    if failure is None:
        model.vcp_room(found)
    else:
        with pytest.raises(failure):
            model.vcp_room(found)


def test_pump_bias_psd_scales_with_its_inputs(monkeypatch, tmp_path):
    fake_decks(monkeypatch)
    frequencies, spectra = model.run_bias_noise(tmp_path, 2, 0.35, 1e-12)
    params = loop_params(CAPACITANCE, 1.0, PERIOD / 100)
    a = params.loop_gain(3, params.vmid, 25, PERIOD)
    gains = {"vcp": 1.6e-9, "vbnx": 0.25e-9, "vbpx": 0.25e-9}
    parts = model.pump_bias_psd(params, 3, params.vmid, a, (20e-12, 20e-12), 40e-15, gains,
                                frequencies, spectra)
    doubled = model.pump_bias_psd(params, 3, params.vmid, a, (20e-12, 20e-12), 80e-15,
                                  {line: 2 * gain for line, gain in gains.items()},
                                  frequencies, spectra)
    for name in ("clamp",) + model.BIAS_LINES:
        assert doubled[name] == pytest.approx(4 * parts[name], rel=1e-9, abs=0)
    assert doubled["pump"] == pytest.approx(parts["pump"], rel=1e-9, abs=0)
    # well below the bandwidth VC's charge shows as charge over the pump current
    clamp = 40e-15 ** 2 * 2 * PERIOD * (3e-8) ** 2 * 1e11
    assert parts["clamp"][0] == pytest.approx(clamp / ICP ** 2, rel=0.05, abs=0)


def test_pair_delay_reads_the_settled_cycle():
    edges = {"v(t1)": model.WINDOW_CYCLE * PERIOD + 100e-12 + PERIOD * np.arange(-4, 2),
             "v(t3)": model.WINDOW_CYCLE * PERIOD + 180e-12 + PERIOD * np.arange(-4, 2)}
    record = ramp_record({name: value[value > 0] for name, value in edges.items()},
                         (model.WINDOW_CYCLE + 2) * PERIOD)
    assert model.pair_delay(record, 1.0) == pytest.approx(80e-12, rel=1e-3, abs=0)
    record["v(t3)"] = np.zeros_like(record["v(t3)"])
    with pytest.raises(model.BenchError):
        model.pair_delay(record, 1.0)
