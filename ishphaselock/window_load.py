"""Slow charge the window comparators' input filters draw from VC, from benches/vc_window_load.sp."""
import math
from pathlib import Path

import numpy as np
from scipy import optimize

from ishphaselock import decks, measure, spice

CLOCK_PERIOD = 2.5e-9       # CLK_DIV4 at a 1.6 GHz core clock
STEP = 16e-3
STEP_AT = 5e-9
RECORD = 115e-9             # two filter time constants at ss after the step
SKIP = 2                    # comparator periods after the step left out of the fit
VECTORS = ["i(vstep)", "i(vheld)"]


def _cumulative(time, current):
    return np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))


def _checked(time, current):
    time = measure._increasing(measure._vector(time, "time", 3), "time")
    current = measure._vector(current, "current", 3)
    if time.size != current.size:
        raise ValueError(f"{time.size} times but {current.size} currents")
    return time, current


def period_means(time, current, begin, period=CLOCK_PERIOD):
    """(centres, mean currents) over the whole clock periods from begin to the record's end."""
    time, current = _checked(time, current)
    if not time[0] <= begin < time[-1] - period:
        raise ValueError(f"begin {begin:g} s leaves no whole period in {time[0]:g} to {time[-1]:g} s")
    count = int((time[-1] - begin) // period)
    starts = begin + period * np.arange(count)
    charge = _cumulative(time, current)
    means = (np.interp(starts + period, time, charge) - np.interp(starts, time, charge)) / period
    return starts + period / 2, means


def slow_charge(time, current, at, step, period=CLOCK_PERIOD, skip=SKIP):
    """(cap, lag, settled) of the charge a VC step of `step` volts at `at` draws.

    current is the current into the cells from VC (A, positive while they charge). Its means
    over whole clock periods from `skip` periods after the step are fitted with
    settled + step (cap / lag) exp(-(t - at) / lag), so cap (F) is the charge the filters
    take per volt and lag (s) their time constant.
    """
    if step == 0 or not math.isfinite(step):
        raise ValueError(f"step {step!r} must be a non-zero number")
    centres, means = period_means(time, current, at + 0.12 * period, period)
    keep = centres - at > skip * period
    if np.count_nonzero(keep) < 8:
        raise ValueError(f"{np.count_nonzero(keep)} clock periods after the step, need 8")
    since, values = centres[keep] - at, means[keep]
    if values[0] / step <= 0:
        raise ValueError("no charge towards the step after it: not a filter's response")

    def curve(x, amplitude, lag, settled):
        return amplitude * np.exp(-x / lag) + settled

    guess = (values[0], since[-1] / 3, 0.0)
    try:
        (amplitude, lag, settled), _ = optimize.curve_fit(curve, since, values, p0=guess,
                                                          maxfev=4000)
    except RuntimeError as error:
        raise ValueError(f"slow charge: fit failed ({error})") from None
    if not lag > 0 or lag > 10 * since[-1]:
        raise ValueError(f"slow charge: lag {lag:g} s outside the record of {since[-1]:g} s")
    return float(amplitude * lag / step), float(lag), float(settled)


def start_charge(time, current, lag, period=CLOCK_PERIOD):
    """Charge a held cell draws from VC once clocked from its operating point (C): the record's,
    and the last clock period's mean current times lag for what is still to come."""
    time, current = _checked(time, current)
    if not lag > 0:
        raise ValueError(f"lag {lag!r} must be positive")
    if time[-1] - time[0] < period:
        raise ValueError("start charge: record shorter than a clock period")
    charge = _cumulative(time, current)
    last = (charge[-1] - np.interp(time[-1] - period, time, charge)) / period
    return float(charge[-1] + last * lag)


def measure_load(corner, workdir, vc0=None, step=STEP):
    """Filter charge per volt and its lag at the corner, and the charge a start from the
    operating point takes, from one run of benches/vc_window_load.sp."""
    vc0 = corner.vdd / 2 if vc0 is None else vc0
    workdir = decks.prepare(corner, Path(workdir),
                            {"vc0": vc0, "vc_step": step, "step_at": STEP_AT,
                             "stop": STEP_AT + RECORD})
    decks.run("vc_window_load.sp", workdir, "vc_window_load")
    data = measure.read_wrdata(workdir / "vc_window_load.txt", VECTORS)
    if data["time"][-1] < 0.999 * (STEP_AT + RECORD):
        raise spice.SpiceError(f"vc_window_load: transient stopped at {data['time'][-1]:g} s")
    # ngspice gives a source's current into its positive node, so the cells' share is minus that
    stepped, held = -data["i(vstep)"], -data["i(vheld)"]
    cap, lag, settled = slow_charge(data["time"], stepped - held, STEP_AT, step)
    return {"window_cap": cap, "window_lag": lag, "window_settled": settled,
            "window_start_charge": start_charge(data["time"], held, lag)}
