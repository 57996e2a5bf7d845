"""Uniform resampling of transient records and tones over whole periods."""

import math
from dataclasses import dataclass

import numpy as np

from .base import MeasureError, as_record

SAMPLES_PER_PERIOD = 64

# A span within this fraction of a whole number of periods counts as that number.
PERIOD_TOLERANCE = 1e-6


@dataclass(frozen=True)
class Tone:
    amplitude: float
    phase: float
    mean: float
    periods: int
    start: float
    stop: float


def resample(time, signal, start, step, count):
    """The record at start + k step for k = 0 .. count - 1, by cubic Hermite interpolation.

    We use cubic rather than linear interpolation because a linear one shrinks a 28 GHz
    carrier sampled every 1 ps by 0.02 dB, which would bias every gain and the wake-up time.
    The slopes are those of the parabola through each point and its neighbours.
    """
    grid = start + step * np.arange(count)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError("resampling grid runs outside the record")

    width = np.diff(time)
    secant = np.diff(signal) / width
    slope = np.empty_like(signal)
    slope[1:-1] = (width[1:] * secant[:-1] + width[:-1] * secant[1:]) / (width[:-1] + width[1:])
    slope[0], slope[-1] = secant[0], secant[-1]

    i = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, time.size - 2)
    h = width[i]
    t = (grid - time[i]) / h
    values = ((2 * t**3 - 3 * t**2 + 1) * signal[i] + (t**3 - 2 * t**2 + t) * h * slope[i]
              + (3 * t**2 - 2 * t**3) * signal[i + 1] + (t**3 - t**2) * h * slope[i + 1])
    return grid, values


def whole_periods(time, period, start=None):
    """The largest whole number of periods that ends at the record's end and begins at or after start."""
    begin = time[0] if start is None else max(start, time[0])
    span = time[-1] - begin
    count = math.floor(span / period + PERIOD_TOLERANCE)
    if count < 1:
        raise MeasureError(f"the record from {begin:.6g} s to {time[-1]:.6g} s holds no whole period of {period:.6g} s")
    return count, max(time[-1] - count * period, time[0])


def tone(time, signal, frequency, start=None, samples_per_period=SAMPLES_PER_PERIOD):
    """Amplitude, phase (cosine, against t = 0) and mean of a tone at a known frequency.

    The record is resampled over the largest whole number of periods at its end, so the
    mean and every harmonic of the tone drop out of the projection.
    """
    time, signal = as_record(time, signal)
    if frequency <= 0:
        raise MeasureError(f"tone frequency {frequency:g} Hz")
    period = 1 / frequency
    periods, begin = whole_periods(time, period, start)
    count = periods * samples_per_period
    grid, values = resample(time, signal, begin, period / samples_per_period, count)

    projection = 2 * np.mean(values * np.exp(-2j * np.pi * frequency * grid))
    return Tone(float(abs(projection)), float(np.angle(projection)), float(np.mean(values)),
                periods, float(begin), float(time[-1]))


def running_mean(time, signal, frequency, start=None):
    """Mean over one carrier period, at each window's centre, from start (or the record's start) on."""
    time, signal = as_record(time, signal)
    begin = time[0] if start is None else start
    step = 1 / (frequency * SAMPLES_PER_PERIOD)
    count = math.floor((time[-1] - begin) / step) + 1
    if count < SAMPLES_PER_PERIOD:
        raise MeasureError("the record holds less than one carrier period")
    grid, values = resample(time, signal, begin, step, count)
    running = np.concatenate(([0], np.cumsum(values)))
    mean = (running[SAMPLES_PER_PERIOD:] - running[:-SAMPLES_PER_PERIOD]) / SAMPLES_PER_PERIOD
    return grid[: count - SAMPLES_PER_PERIOD + 1] + (SAMPLES_PER_PERIOD - 1) * step / 2, mean


def overshoot(time, signal, frequency, start, final_span):
    """Peak of a signal's one-period running mean after start, over its mean in the last final_span.

    The running mean over one carrier period takes the carrier's own swing out of a bias
    current, so what is left is the current's settling. Returns the overshoot as a fraction
    (0.05 for 5%); a response that never rises above its final value gives zero or less.
    """
    time, signal = as_record(time, signal)
    if frequency <= 0 or final_span <= 0 or start >= time[-1] - final_span:
        raise MeasureError(f"no room for a final value after {start:g} s in a record ending at {time[-1]:g} s")
    centres, mean = running_mean(time, signal, frequency, start)
    final = np.mean(mean[centres >= time[-1] - final_span])
    if final == 0:
        raise MeasureError("the final value is zero")
    return float(np.max(mean) / final - 1)


def settle_time(time, signal, at, tolerance):
    """Time after which a signal stays within tolerance (a fraction) of its value at `at`.

    Only the record up to `at` is read. Returns the last crossing of the tolerance band,
    interpolated between samples, or the record's start if the signal never leaves it.
    """
    time, signal = as_record(time, signal)
    if not time[0] < at <= time[-1] or tolerance <= 0:
        raise MeasureError(f"settling at {at:g} s in a record from {time[0]:g} to {time[-1]:g} s")
    final = float(np.interp(at, time, signal))
    if final == 0:
        raise MeasureError("the settled value is zero")
    keep = time <= at
    time, error = time[keep], np.abs(signal[keep] - final) - tolerance * abs(final)
    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError(f"the signal is outside its band at {at:g} s")
    fraction = error[last] / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))
