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


# pump, bias and filter

def _check_lag(fast_share, pole):
    if not 0 < fast_share <= 1 or not 0 <= pole < 1:
        raise ValueError(f"fast share {fast_share} or lag pole {pole} out of range")


def _loop_terms(frequency, a, period, fast_share, pole, window):
    """(z, G, z - 1, the loop's denominator) of the loop model.

    G is the delay's response to VC, its fast share at once and the rest through the lag
    pole. window is (C_w/C, pole) of the window comparators' filters, which follow VC and take
    charge from it; they turn VC's integrator z - 1 into (z - 1) K with
    K = 1 + (C_w/C) (1 - pole) / (z - pole).
    """
    _check_gain(a)
    _check_lag(fast_share, pole)
    z = np.exp(2j * math.pi * np.asarray(frequency, dtype=float) * period)
    follow = fast_share + (1 - fast_share) * (1 - pole) / (z - pole)
    integrator = z - 1
    if window is not None:
        share, window_pole = window
        if not share >= 0 or not 0 <= window_pole < 1:
            raise ValueError(f"window share {share} or pole {window_pole} out of range")
        integrator = integrator * (1 + share * (1 - window_pole) / (z - window_pole))
    return z, follow, integrator, integrator + a * follow


def vc_charge_transfer(frequency, a, period, gain, capacitance, fast_share=1.0, pole=0.0,
                       window=None):
    """|H|^2 (s^2/C^2) from charge put on VC once a period to tap 16's error.

    VC integrates the charge on C, the line's delay follows VC with gain s through G(z), and
    the loop takes the error back: H = (s T / C) G / (z - 1 + a G). Below the loop's
    bandwidth H tends to 1/Icp, because the loop then balances the charge with the pump's.
    """
    if not (gain > 0 and capacitance > 0):
        raise ValueError(f"gain {gain!r} and capacitance {capacitance!r} must be positive")
    _, follow, _, loop = _loop_terms(frequency, a, period, fast_share, pole, window)
    return np.abs(gain * period / capacitance * follow / loop) ** 2


def common_transfer(frequency, a, period, fast_share=1.0, pole=0.0, window=None):
    """|H|^2 from a delay error common to the whole line (a bias line's noise) to tap 16.

    H = (z - 1) / (z - 1 + a G), a high-pass; with G = 1 it is line_transfer.
    """
    _, _, integrator, loop = _loop_terms(frequency, a, period, fast_share, pole, window)
    return np.abs(integrator / loop) ** 2


def _spectrum(spectrum_frequencies, density):
    grid = _vector(spectrum_frequencies, "spectrum frequencies")
    density = _vector(density, "density", grid.size)
    if grid.size < 2 or np.any(grid <= 0) or np.any(np.diff(grid) <= 0):
        raise ValueError("spectrum frequencies: need two or more, positive and ascending")
    if np.any(density < 0):
        raise ValueError("density: negative")
    return grid, density


def sampled_psd(frequencies, spectrum_frequencies, density, period, average=0.0):
    """One-sided PSD of a noise read once a period, folded from its measured density.

    Each reading is the noise's mean over `average` seconds (0 for its value at an instant).
    Every component at |f - n/T| lands at f, weighted by the mean's response
    sinc(pi nu average)^2, and the density counts as zero outside its measured span. A density
    in X/sqrt(Hz) gives X^2/Hz, in the per-edge convention of edge_psd (2 sigma^2 T when the
    readings are independent).
    """
    frequencies = _vector(frequencies, "frequencies")
    grid, density = _spectrum(spectrum_frequencies, density)
    if not (period > 0 and average >= 0):
        raise ValueError(f"period {period!r} must be positive and average {average!r} not negative")
    if frequencies[0] < grid[0] or frequencies[-1] > 0.5 / period:
        raise ValueError(f"frequencies must lie within {grid[0]:g} Hz and half the clock rate")
    log_power = np.log(np.maximum(density, 1e-300) ** 2)
    count = int(math.ceil(grid[-1] * period)) + 1
    total = np.zeros_like(frequencies)
    for n in range(-count, count + 1):
        offset = np.abs(frequencies - n / period)
        inside = (offset >= grid[0]) & (offset <= grid[-1])
        power = np.where(inside, np.exp(np.interp(np.log(np.maximum(offset, grid[0])),
                                                  np.log(grid), log_power)), 0.0)
        total += power * np.sinc(offset * average) ** 2
    return total


def charge_psd(frequencies, spectrum_frequencies, density, window, period):
    """One-sided PSD (C^2/Hz) of the charge a noise current (A/sqrt(Hz)) puts on a node
    through a switch closed for `window` seconds once a period.

    For a white current W it tends to T window W, and for slow noise to S(f) window^2.
    """
    if not 0 < window <= period:
        raise ValueError(f"window {window!r} must lie within the period")
    return window ** 2 * sampled_psd(frequencies, spectrum_frequencies, density, period, window)


def charge_share(time, current, offset, starts, kicked, period):
    """Charge per volt (F) that a pulse moves into a held node for an offset at its start.

    A cycle's charge is the current's integral from a quarter period before its pulse to a
    quarter period before the next. Each kicked cycle k is compared, in charge and in offset,
    with the straight line through the clean cycles k - 1 and k + 2, and the result is the
    least-squares slope over the kicks.
    """
    time = _vector(time, "time")
    current = _vector(current, "current", time.size)
    offset = _vector(offset, "offset", time.size)
    starts = _vector(starts, "starts")
    kicked = np.asarray(kicked, dtype=int)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time: need two or more ascending points")
    if not period > 0 or kicked.size == 0:
        raise ValueError("charge_share: need a period and at least one kick")
    if kicked.min() < 1 or kicked.max() + 2 >= starts.size:
        raise ValueError("charge_share: every kick needs a clean cycle before and two after")
    if starts[0] - period / 4 < time[0] or starts[-1] + 3 * period / 4 > time[-1]:
        raise ValueError(f"charge_share: record {time[0]:g} to {time[-1]:g} s does not hold "
                         "every cycle")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    begin = starts - period / 4
    charges = np.interp(begin + period, time, cumulative) - np.interp(begin, time, cumulative)
    offsets = np.interp(starts, time, offset)

    def kick(values):
        before, after = values[kicked - 1], values[kicked + 2]
        return values[kicked] - (before + (after - before) / 3)

    moved, charge = kick(offsets), kick(charges)
    if not np.sum(moved ** 2) > 0:
        raise ValueError("charge_share: the kicks did not move the offset")
    return float(np.sum(charge * moved) / np.sum(moved ** 2))
