"""Random jitter at tap 16: impulse sensitivities times device noise, shaped by the sampled loop."""
import cmath
import math

import numpy as np

BAND = (1e6, 800e6)     # Hz, integration band of the random-jitter row
WHITE_FROM = 1e9        # Hz, the white floor is the mean density above this


def _vector(values, name, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not an array of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: not a non-empty vector")
    if length is not None and array.size != length:
        raise ValueError(f"{name}: {array.size} values, expected {length}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: non-finite value")
    return array


def isf(kicked, reference, charge):
    """Impulse sensitivity Gamma = (t_kicked - t_reference) / q, in s/C.

    Positive charge that makes the edge late gives a positive Gamma.
    """
    kicked = _vector(kicked, "kicked")
    reference = _vector(reference, "reference", kicked.size)
    if not (math.isfinite(charge) and charge > 0):
        raise ValueError(f"kick charge {charge!r} must be positive")
    return (kicked - reference) / charge


def split_spectrum(frequencies, density):
    """(white, flicker) of a noise current: S(f) = white + flicker / f, in A^2/Hz and A^2.

    density is the one-sided amplitude spectrum in A/sqrt(Hz), as ngspice's inoise_spectrum.
    """
    frequencies = _vector(frequencies, "frequencies")
    density = _vector(density, "density", frequencies.size)
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies: must be positive and ascending")
    if np.any(density < 0):
        raise ValueError("density: negative")
    high = frequencies >= WHITE_FROM
    low = frequencies <= 10 * frequencies[0]
    if not np.any(high) or frequencies[0] > BAND[0]:
        raise ValueError(f"spectrum must span {BAND[0]:g} Hz to {WHITE_FROM:g} Hz")
    power = density ** 2
    white = float(np.mean(power[high]))
    flicker = float(max(0.0, np.median((power[low] - white) * frequencies[low])))
    return white, flicker


def edge_psd(frequencies, times, gamma, white, flicker, period):
    """One-sided PSD (s^2/Hz) of the per-edge time error from one node's noise current.

    White current noise gives independent errors every edge, of variance (1/2) int Gamma^2 S dt,
    spread flat up to half the edge rate. Flicker noise is slow against the period, so the
    edge sees it through int Gamma sqrt(S) dt, as a DC gain.
    """
    frequencies = _vector(frequencies, "frequencies")
    times = _vector(times, "times")
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise ValueError("times: need two or more ascending points")
    gamma = _vector(gamma, "gamma", times.size)
    white = _vector(white, "white", times.size)
    flicker = _vector(flicker, "flicker", times.size)
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("white, flicker: negative density")
    if not period > 0 or np.any(frequencies <= 0):
        raise ValueError("period and frequencies must be positive")
    white_part = period * np.trapezoid(gamma ** 2 * white, times)
    flicker_part = np.trapezoid(gamma * np.sqrt(flicker), times) ** 2
    return white_part + flicker_part / frequencies


def _z(frequency, period):
    return cmath.exp(2j * math.pi * frequency * period)


def line_transfer(frequency, a, period):
    """|H|^2 from a cell's delay error to tap 16: (1 - 1/z) / (1 - (1 - a)/z), a high-pass."""
    z = _z(frequency, period)
    return abs((1 - 1 / z) / (1 - (1 - a) / z)) ** 2


def input_transfer(frequency, a, period):
    """|H|^2 from an error ahead of tap 0 (input buffer, dummy) to tap 16.

    It moves tap 0 and tap 16 together, and the PFD sees only its change from one period to
    the next, so H = (z (1 + a) - 1) / (z - 1 + a): one at low frequency, (2 + a)/(2 - a) at
    half the clock rate.
    """
    z = _z(frequency, period)
    return abs((z * (1 + a) - 1) / (z - 1 + a)) ** 2


def detector_transfer(frequency, a, period):
    """|H|^2 from one detector buffer's error to tap 16: a / (z - 1 + a), a low-pass."""
    z = _z(frequency, period)
    return abs(a / (z - 1 + a)) ** 2


def _check_gain(a):
    if not 0 < a < 2:
        raise ValueError(f"loop gain a = {a} outside 0 < a < 2")


def tap16_psd(frequencies, sources, a, period):
    """PSD at tap 16 of each group, {name: array}, from per-edge PSDs of one instance each.

    sources maps a group to (psd, count, path), with path 'line', 'input', 'detector' or
    'output' (the phase buffer, added after tap 16 as it is).
    """
    _check_gain(a)
    frequencies = _vector(frequencies, "frequencies")
    shapes = {"line": line_transfer, "input": input_transfer, "detector": detector_transfer,
              "output": lambda f, a, period: 1.0}
    result = {}
    for name, (psd, count, path) in sources.items():
        psd = _vector(psd, f"{name} psd", frequencies.size)
        if path not in shapes:
            raise ValueError(f"{name}: unknown path {path!r}")
        if int(count) != count or count < 1:
            raise ValueError(f"{name}: count {count!r} must be a positive whole number")
        gain = np.array([shapes[path](f, a, period) for f in frequencies])
        result[name] = count * gain * psd
    return result


def integrate(frequencies, psd, band=BAND):
    """rms (s) of a one-sided PSD (s^2/Hz) over band, trapezoids on a log grid of 400 points."""
    frequencies = _vector(frequencies, "frequencies")
    psd = _vector(psd, "psd", frequencies.size)
    low, high = band
    if np.any(psd < 0):
        raise ValueError("psd: negative")
    if not frequencies[0] <= low < high <= frequencies[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz outside the spectrum")
    grid = np.geomspace(low, high, 400)
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(psd, 1e-300))))
    return float(math.sqrt(np.trapezoid(values, grid)))


def phase_noise_dbc(psd, clock):
    """L(f) in dBc/Hz of a time-error PSD (s^2/Hz) on a clock of this frequency."""
    psd = np.asarray(psd, dtype=float)
    return 10 * np.log10((2 * math.pi * clock) ** 2 * psd / 2)
