"""Worst values over a band of a frequency sweep, and values between its points."""

from dataclasses import dataclass

import numpy as np

from .base import MeasureError, require_finite

# Band edges are widened by this fraction so that a point ngspice printed as 2.65000000e+10
# still counts as lying on the 26.5 GHz edge.
EDGE_TOLERANCE = 1e-9


@dataclass(frozen=True)
class Worst:
    value: float
    frequency: float
    index: int
    sample: int


def band_mask(frequency, low=None, high=None):
    frequency = np.asarray(frequency, dtype=float)
    mask = np.ones(frequency.shape, dtype=bool)
    if low is not None:
        mask &= frequency >= low * (1 - EDGE_TOLERANCE)
    if high is not None:
        mask &= frequency <= high * (1 + EDGE_TOLERANCE)
    return mask


def _band_text(low, high):
    low = "the start" if low is None else f"{low:g} Hz"
    high = "the end" if high is None else f"{high:g} Hz"
    return f"from {low} to {high}"


def _pick(values, frequency, low, high, greatest):
    frequency = require_finite("frequency", np.asarray(frequency, dtype=float))
    values = np.asarray(values, dtype=float)
    if values.ndim == 1:
        values = values[np.newaxis, :]
    if values.ndim != 2 or values.shape[1] != frequency.size:
        raise MeasureError(f"values of shape {values.shape} do not match {frequency.size} frequency points")
    if values.shape[0] == 0:
        raise MeasureError("no samples to pick from")

    mask = band_mask(frequency, low, high)
    if not mask.any():
        raise MeasureError(f"no frequency points in the band {_band_text(low, high)}")
    columns = np.flatnonzero(mask)
    inside = require_finite("values in the band", values[:, columns])

    flat = np.argmax(inside) if greatest else np.argmin(inside)
    sample, column = np.unravel_index(flat, inside.shape)
    index = int(columns[column])
    return Worst(float(inside[sample, column]), float(frequency[index]), index, int(sample))


def least(values, frequency, low=None, high=None):
    """Least value over the points from low to high (Hz), edges included.

    values is one sweep or an array of samples by frequency. Where two points tie,
    the one in the lowest sample, then at the lowest frequency, is returned.
    """
    return _pick(values, frequency, low, high, greatest=False)


def greatest(values, frequency, low=None, high=None):
    """Greatest value over the points from low to high (Hz), edges included."""
    return _pick(values, frequency, low, high, greatest=True)


def value_at(frequency, values, target):
    """Linear interpolation of a real sweep at target; outside the sweep is an error."""
    frequency = require_finite("frequency", np.asarray(frequency, dtype=float))
    values = require_finite("values", np.asarray(values, dtype=float))
    if frequency.size == 0 or values.shape != frequency.shape:
        raise MeasureError("no sweep to interpolate")
    low = frequency[0] * (1 - EDGE_TOLERANCE)
    high = frequency[-1] * (1 + EDGE_TOLERANCE)
    if not low <= target <= high:
        raise MeasureError(f"{target:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    if frequency.size == 1:
        return float(values[0])
    return float(np.interp(target, frequency, values))
