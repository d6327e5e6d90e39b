"""Model parameters from block simulations: readers, fits and figures of the transistor runs."""

import math

import numpy as np
from scipy.optimize import least_squares


class FitError(ValueError):
    pass


def read(path, first="time"):
    """Columns of a file written by wrdata with wr_singlescale and wr_vecnames, by vector name."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from None
    names = lines[0].split()
    if not names or names[0] != first:
        raise FitError(f"{path}: the first column is not {first}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise FitError(f"{path}:{number}: {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}:{number}: a field is not a number") from None
    if len(rows) < 2:
        raise FitError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise FitError(f"{path}: a value is not finite, or {first} does not rise")
    return {name: table[:, index] for index, name in enumerate(names)}


def column(waves, name):
    if name not in waves:
        raise FitError(f"no column {name}")
    return waves[name]


# carrier amplifier

def band_pass(frequency, gain_db, corner_low, corner_high):
    """Gain magnitude of a high-pass corner and two equal poles."""
    ratio_low = frequency / corner_low
    ratio_high = frequency / corner_high
    return 10 ** (gain_db / 20) * ratio_low / np.sqrt(1 + ratio_low ** 2) / (1 + ratio_high ** 2)


def fit_band_pass(frequency, magnitude, low, high):
    """Least-squares fit in dB of band_pass over the frequencies from low to high."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 6:
        raise FitError(f"fewer than six points from {low:g} to {high:g} Hz")
    if np.any(magnitude[inside] <= 0):
        raise FitError("a gain magnitude is not positive")
    f, measured = frequency[inside], 20 * np.log10(magnitude[inside])

    def residual(x):
        return 20 * np.log10(band_pass(f, x[0], 10 ** x[1], 10 ** x[2])) - measured

    # both corners are held inside the sweep, a decade either side of the fitted span
    bounds = ([-np.inf, math.log10(low) - 1, math.log10(low)], [np.inf, math.log10(high), math.log10(high) + 1])
    start = [measured.max(), math.log10(low), math.log10(high)]
    result = least_squares(residual, start, bounds=bounds)
    if not result.success:
        raise FitError(f"band-pass fit failed: {result.message}")
    gain_db, corner_low, corner_high = result.x[0], 10 ** result.x[1], 10 ** result.x[2]
    return {"gain_db": gain_db, "corner_low": corner_low, "corner_high": corner_high,
            "rms_error_db": float(np.sqrt(np.mean(result.fun ** 2)))}


def gain_at(frequency, magnitude, at):
    """Gain in dB at one frequency, interpolated in log frequency."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if not frequency[0] <= at <= frequency[-1]:
        raise FitError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(math.log10(at), np.log10(frequency), 20 * np.log10(magnitude)))


def worst_error(model_db, transistor_db):
    """Largest absolute difference over pairs of gains, one pair a range."""
    if not model_db or len(model_db) != len(transistor_db):
        raise FitError("no gains, or unequal counts of model and transistor gains")
    return max(abs(m - t) for m, t in zip(model_db, transistor_db))


# envelope detector

def window(time, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise FitError(f"the window {start:g} to {stop:g} s lies outside the run")
    return (time >= start) & (time <= stop)


def average(time, signal, start, stop):
    inside = window(time, start, stop)
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def carrier_amplitude(time, signal, start, stop):
    """Peak of a carrier as pi/2 times its mean rectified value, the measure the detector model uses."""
    inside = window(time, start, stop)
    centred = signal[inside] - average(time, signal, start, stop)
    return float(math.pi / 2 * np.trapezoid(np.abs(centred), time[inside]) / (time[inside][-1] - time[inside][0]))


def conversion(amplitude, square, cube, fourth, top):
    """ENV - REF for a carrier amplitude: a polynomial from the square term up to the top of the fitted
    amplitudes, and its tangent above the top."""
    amplitude = np.asarray(amplitude, float)

    def polynomial(a):
        return a ** 2 * (square + cube * a + fourth * a ** 2)

    slope = 2 * square * top + 3 * cube * top ** 2 + 4 * fourth * top ** 3
    return np.where(amplitude < top, polynomial(amplitude), polynomial(top) + slope * (amplitude - top))


def fit_conversion(amplitudes, steps):
    """Least squares on the relative error, so that the small steps near the sensitivity weigh as much as the large."""
    amplitudes, steps = np.asarray(amplitudes, float), np.asarray(steps, float)
    if len(amplitudes) < 4 or len(amplitudes) != len(steps):
        raise FitError("the conversion needs four or more amplitude and step pairs")
    if np.any(amplitudes <= 0) or np.any(np.diff(amplitudes) <= 0) or np.any(steps <= 0):
        raise FitError("amplitudes and steps must be positive, and amplitudes rising")
    powers = np.vstack([amplitudes ** 2, amplitudes ** 3, amplitudes ** 4]).T
    coefficients = np.linalg.lstsq(powers / steps[:, None], np.ones_like(steps), rcond=None)[0]
    square, cube, fourth = (float(c) for c in coefficients)
    top = float(amplitudes[-1])

    # the step must rise with the amplitude over the whole span
    span = np.linspace(0, top, 200)[1:]
    if np.any(2 * square * span + 3 * cube * span ** 2 + 4 * fourth * span ** 3 <= 0):
        raise FitError("the fitted conversion does not rise over the fitted amplitudes")
    relative = conversion(amplitudes, square, cube, fourth, top) / steps - 1
    return {"conversion_square": square, "conversion_cube": cube, "conversion_fourth": fourth,
            "amplitude_top": top, "worst_relative_error": float(np.max(np.abs(relative)))}


def crossing(time, signal, level, start, rising=True):
    """First time after start at which signal passes level upward (rising) or downward, interpolated."""
    after = time >= start
    t, s = time[after], signal[after]
    above = s > level
    found = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising))[0]
    if not len(found):
        raise FitError(f"the signal does not {'rise' if rising else 'fall'} through {level:g} after {start:g} s")
    i = found[0]
    return float(t[i] + (level - s[i]) * (t[i + 1] - t[i]) / (s[i + 1] - s[i]))


def time_constant(time, signal, start, initial, final):
    """First-order time constant from the 10 % and 90 % points of a step from initial to final after start."""
    rising = final > initial
    early = crossing(time, signal, initial + 0.1 * (final - initial), start, rising)
    late = crossing(time, signal, initial + 0.9 * (final - initial), early, rising)
    return (late - early) / math.log(9)


# slicer

def delay_time_constant(delay):
    """Time constant of a first-order lag that reaches half way in delay."""
    if delay <= 0:
        raise FitError(f"a delay of {delay:g} s is not positive")
    return delay / math.log(2)


def fit_settling(time, signal, start, stop):
    """Final value and time constant of a first-order settling from start, by least squares."""
    inside = window(time, start, stop)
    t, s = time[inside] - start, signal[inside]
    initial = s[0]

    def residual(x):
        return (x[0] + (initial - x[0]) * np.exp(-t / 10 ** x[1]) - s) / max(np.ptp(s), 1e-9)

    result = least_squares(residual, [s[-1], math.log10((stop - start) / 2)])
    if not result.success:
        raise FitError(f"settling fit failed: {result.message}")
    return float(result.x[0]), float(10 ** result.x[1])
