"""Third-order intermodulation of two equal tones, and the input IP3 that it gives."""

import math
from dataclasses import dataclass

import numpy as np

from .base import MeasureError, as_record
from .waveform import SAMPLES_PER_PERIOD, resample

# A window within this fraction of a whole number of periods counts as that number.
PERIOD_TOLERANCE = 1e-6
TONE_SPREAD_DB = 6.0

# the tone power whose IP3 stands for the amplifier's
IP3_LEVEL_DBM = -30


@dataclass(frozen=True)
class Products:
    low: float
    high: float
    im3_low: float
    im3_high: float

    def im3_dbc(self):
        """The worse side's third-order product against its own tone, in dBc."""
        return max(20 * math.log10(self.im3_low / self.low), 20 * math.log10(self.im3_high / self.high))


def products(time, signal, low, high, window):
    """Amplitudes of both tones and both third-order products over the record's last window.

    The window must hold a whole number of periods of all four, so that each projection
    drops the other three and their harmonics exactly.
    """
    time, signal = as_record(time, signal)
    if not 0 < low < high:
        raise MeasureError(f"tones at {low:g} and {high:g} Hz")
    frequencies = {"low": low, "high": high, "im3_low": 2 * low - high, "im3_high": 2 * high - low}
    if frequencies["im3_low"] <= 0:
        raise MeasureError(f"the lower third-order product of {low:g} and {high:g} Hz is not above zero")
    for name, frequency in frequencies.items():
        periods = window * frequency
        if window <= 0 or abs(periods - round(periods)) > PERIOD_TOLERANCE * periods:
            raise MeasureError(f"a window of {window:.6g} s holds {periods:.6f} periods of {frequency:g} Hz")
    start = time[-1] - window
    if start < time[0] - PERIOD_TOLERANCE * window:
        raise MeasureError(f"the record from {time[0]:.6g} to {time[-1]:.6g} s is shorter than {window:.6g} s")
    start = max(start, time[0])

    step = 1 / (2 * high * SAMPLES_PER_PERIOD)
    count = round(window / step)
    grid, values = resample(time, signal, start, window / count, count)
    found = {name: float(abs(2 * np.mean(values * np.exp(-2j * np.pi * frequency * grid))))
             for name, frequency in frequencies.items()}
    if found["im3_low"] == 0 or found["im3_high"] == 0:
        raise MeasureError("a third-order product is exactly zero, so the record holds no intermodulation")
    # equal tones at the input come out within a few dB of each other in band
    spread = abs(20 * math.log10(max(found["low"], 1e-300) / max(found["high"], 1e-300)))
    if spread > TONE_SPREAD_DB:
        raise MeasureError(f"the tones at the output differ by {spread:.1f} dB")
    return Products(**found)


def input_ip3(power_dbm, im3_dbc):
    """Input IP3 from one tone's available power and the IM3 it gave, both in dB terms."""
    if not math.isfinite(power_dbm) or not math.isfinite(im3_dbc):
        raise MeasureError(f"tone power {power_dbm} dBm and IM3 {im3_dbc} dBc")
    if im3_dbc >= 0:
        raise MeasureError(f"IM3 of {im3_dbc:.2f} dBc is not below the tones")
    return power_dbm - im3_dbc / 2

