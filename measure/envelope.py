"""Carrier envelope, cycle by cycle, and the wake-up time after an enable edge."""

import math
from dataclasses import dataclass

import numpy as np

from .base import MeasureError, as_record
from .waveform import SAMPLES_PER_PERIOD, resample


@dataclass
class Envelope:
    time: np.ndarray
    amplitude: np.ndarray
    window: float


@dataclass(frozen=True)
class WakeUp:
    time: float
    settled: float
    gain_before_db: float
    gain_end_db: float
    overshoot_db: float
    final_db: float


def envelope(time, signal, frequency, periods=1, start=None, samples_per_period=SAMPLES_PER_PERIOD):
    """Carrier amplitude by I/Q demodulation over a sliding window of whole periods.

    The record is resampled uniformly at samples_per_period points per carrier period.
    Each output point is the window's centre, so the envelope starts and ends half a
    window inside the record. A window of whole periods removes any DC and every
    harmonic of the carrier.
    """
    centres, phasor = baseband(time, signal, frequency, periods, start, samples_per_period)
    return Envelope(centres, np.abs(phasor), periods / frequency)


def baseband(time, signal, frequency, periods=1, start=None, samples_per_period=SAMPLES_PER_PERIOD):
    """Complex carrier phasor (amplitude and phase against cos(2 pi f t)) over a sliding window
    of whole periods, at each window's centre, as envelope() takes it."""
    time, signal = as_record(time, signal)
    if frequency <= 0 or periods < 1:
        raise MeasureError(f"carrier {frequency:g} Hz over {periods} periods")
    begin = time[0] if start is None else max(start, time[0])
    step = 1 / (frequency * samples_per_period)
    count = math.floor((time[-1] - begin) / step) + 1
    width = periods * samples_per_period
    if count < width:
        raise MeasureError(f"the record holds less than {periods} carrier period(s)")
    grid, values = resample(time, signal, begin, step, count)

    mixed = values * np.exp(-2j * np.pi * frequency * grid)
    running = np.concatenate(([0], np.cumsum(mixed)))
    average = (running[width:] - running[:-width]) / width
    centres = grid[: count - width + 1] + (width - 1) * step / 2
    return centres, 2 * average


def gain_db(amplitude, reference):
    """Gain in dB of an envelope against a reference amplitude."""
    amplitude = np.asarray(amplitude, dtype=float)
    if reference <= 0:
        raise MeasureError(f"reference amplitude {reference:g}")
    if np.any(amplitude <= 0):
        raise MeasureError("the envelope is zero somewhere, so its gain has no dB value")
    return 20 * np.log10(amplitude / reference)


def gain_at(time, signal, frequency, reference, at, periods=1):
    """Gain in dB of the carrier envelope at one time, interpolated between window centres."""
    trace = envelope(time, signal, frequency, periods)
    if not trace.time[0] <= at <= trace.time[-1]:
        raise MeasureError(
            f"no carrier window is centred at {at:.6g} s, the envelope runs from {trace.time[0]:.6g} to {trace.time[-1]:.6g} s"
        )
    return float(np.interp(at, trace.time, gain_db(trace.amplitude, reference)))


def wake_up(time, signal, frequency, reference, edge, final_db, hold, tolerance_db=1.0, periods=1):
    """Time from the edge after which the gain stays within tolerance_db of final_db.

    The gain is the carrier envelope over the reference amplitude. It must stay inside
    the window until the record ends and for at least hold seconds, otherwise the run
    cannot show that it settled and this raises. gain_before_db is the greatest gain of
    the windows that end before the edge, and overshoot_db is the greatest gain after the
    edge less final_db.
    """
    trace = envelope(time, signal, frequency, periods)
    gain = gain_db(trace.amplitude, reference)
    half = trace.window / 2

    before = trace.time + half <= edge
    if not before.any():
        raise MeasureError(f"no whole carrier window before the edge at {edge:.6g} s")
    after = np.flatnonzero(trace.time >= edge)
    if after.size == 0:
        raise MeasureError(f"the record ends before the edge at {edge:.6g} s")

    # settling
    inside = np.abs(gain[after] - final_db) <= tolerance_db
    if not inside.any():
        raise MeasureError(f"the gain never comes within {tolerance_db:g} dB of {final_db:.3f} dB")
    if not inside[-1]:
        raise MeasureError(f"the gain is outside {final_db:.3f} +- {tolerance_db:g} dB when the record ends")
    outside = np.flatnonzero(~inside)
    first = after[outside[-1] + 1] if outside.size else after[0]
    settled = trace.time[first]
    held = trace.time[-1] - settled
    if held < hold:
        raise MeasureError(
            f"the record ends {held * 1e9:.3f} ns after the gain settled, {hold * 1e9:.3f} ns are needed"
        )

    return WakeUp(
        time=float(settled - edge),
        settled=float(settled),
        gain_before_db=float(gain[before].max()),
        gain_end_db=float(gain[-1]),
        overshoot_db=float(gain[after].max() - final_db),
        final_db=float(final_db),
    )
