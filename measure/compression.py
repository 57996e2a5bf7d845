"""Gain compression from a sweep of available input power."""

import numpy as np

from .base import MeasureError, require_finite

COMPRESSION_DB = 1.0


def input_p1db(power_dbm, gain_db):
    """Input power at which the gain first falls 1 dB below its value at the lowest power.

    The crossing is interpolated linearly between the two points around it. A sweep that
    never compresses by 1 dB gives no figure.
    """
    power = require_finite("input power", np.asarray(power_dbm, dtype=float))
    gain = require_finite("gain", np.asarray(gain_db, dtype=float))
    if power.ndim != 1 or power.shape != gain.shape:
        raise MeasureError("input power and gain differ in shape")
    if power.size < 3:
        raise MeasureError("a compression sweep needs at least three points")
    if np.any(np.diff(power) <= 0):
        raise MeasureError("input power does not rise from point to point")

    target = gain[0] - COMPRESSION_DB
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise MeasureError(f"the gain never falls {COMPRESSION_DB} dB below {gain[0]:.3f} dB "
                           f"up to {power[-1]:g} dBm")
    k = below[0]
    fraction = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    return float(power[k - 1] + fraction * (power[k] - power[k - 1]))
