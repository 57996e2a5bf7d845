"""The package's error and small numeric helpers."""

import numpy as np


class MeasureError(Exception):
    """Input that cannot give a trustworthy figure."""


def db(value):
    """20 log10 of a magnitude, for voltage ratios and S-parameters."""
    magnitude = np.abs(np.asarray(value))
    if np.any(magnitude == 0):
        raise MeasureError("cannot take dB of zero")
    return 20 * np.log10(magnitude)


def require_finite(name, values):
    values = np.asarray(values)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds NaN or Inf")
    return values


def as_record(time, signal):
    """Check a sampled waveform and return it as float arrays."""
    time = require_finite("time", np.asarray(time, dtype=float))
    signal = require_finite("signal", np.asarray(signal, dtype=float))
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError(f"time and signal differ in shape ({time.shape} and {signal.shape})")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    return time, signal
