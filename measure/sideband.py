"""Sidebands of a modulated carrier, and the tone ripple of a bias current."""

from dataclasses import dataclass

import numpy as np

from .base import MeasureError, as_record, db
from .waveform import PERIOD_TOLERANCE, resample, tone, whole_periods

SAMPLES_PER_CARRIER_PERIOD = 32
MAX_MODULATION_PERIODS = 1000


@dataclass(frozen=True)
class Sidebands:
    carrier: float
    lower_dbc: float
    upper_dbc: float
    window: float

    @property
    def worst_dbc(self):
        return max(self.lower_dbc, self.upper_dbc)


def common_period(carrier, modulation):
    """Shortest span that holds whole periods of both the carrier and the modulation."""
    if carrier <= 0 or modulation <= 0 or modulation >= carrier:
        raise MeasureError(f"carrier {carrier:g} Hz and modulation {modulation:g} Hz")
    ratio = carrier / modulation
    for count in range(1, MAX_MODULATION_PERIODS + 1):
        cycles = count * ratio
        if abs(cycles - round(cycles)) <= PERIOD_TOLERANCE:
            return count / modulation
    raise MeasureError(
        f"{carrier:g} Hz and {modulation:g} Hz share no whole window within {MAX_MODULATION_PERIODS} modulation periods"
    )


def sidebands(time, signal, carrier, modulation, start=None):
    """Levels of the sidebands at carrier +- modulation against the carrier, in dBc.

    The DFT runs over the largest whole number of common periods at the end of the
    record (from start on), so carrier and sidebands fall exactly on DFT bins and a
    rectangular window leaks nothing between them.
    """
    time, signal = as_record(time, signal)
    span = common_period(carrier, modulation)
    spans, begin = whole_periods(time, span, start)
    count = round(spans * span * carrier) * SAMPLES_PER_CARRIER_PERIOD
    grid, values = resample(time, signal, begin, spans * span / count, count)

    def line(frequency):
        return abs(2 * np.mean(values * np.exp(-2j * np.pi * frequency * grid)))

    centre = line(carrier)
    if centre == 0:
        raise MeasureError("no carrier in the record")
    return Sidebands(
        carrier=float(centre),
        lower_dbc=float(db(line(carrier - modulation) / centre)),
        upper_dbc=float(db(line(carrier + modulation) / centre)),
        window=float(spans * span),
    )


def gain_modulation(s_high, s_low, s_mean=None):
    """Sideband level and S21 ripple from S21 at the two extremes of a slow modulation.

    With S21 swinging between s_high and s_low, d = (s_high - s_low) / (s_high + s_low)
    and each sideband lies at 20 log10(|d| / 2) dBc, which covers amplitude and phase
    modulation alike. The ripple is the larger deviation in dB of either extreme from
    s_mean (S21 at the mean current) when that is given, otherwise half the peak-to-peak
    change in dB. Returns (sideband_dbc, ripple_db).
    """
    s_high, s_low = complex(s_high), complex(s_low)
    total = s_high + s_low
    if total == 0 or s_high == s_low:
        raise MeasureError("S21 extremes that cancel or coincide give no sideband level")
    d = (s_high - s_low) / total
    sideband_dbc = float(db(abs(d) / 2))

    high_db, low_db = float(db(s_high)), float(db(s_low))
    if s_mean is None:
        ripple_db = abs(high_db - low_db) / 2
    else:
        mean_db = float(db(s_mean))
        ripple_db = max(abs(high_db - mean_db), abs(low_db - mean_db))
    return sideband_dbc, ripple_db


@dataclass(frozen=True)
class Ripple:
    amplitude: float
    mean: float

    @property
    def relative(self):
        return self.amplitude / abs(self.mean)


def ripple(time, current, frequency, start=None):
    """Amplitude and mean of the tone at frequency in a sampled current (or any waveform)."""
    found = tone(time, current, frequency, start)
    if found.mean == 0:
        raise MeasureError("the current's mean is zero")
    return Ripple(found.amplitude, found.mean)


def periodic_gain(samples, s_mean):
    """Sideband level and S21 ripple from S21 at equally spaced phases of one modulation period.

    samples[k] is S21 at phase 2 pi k / N of the modulation. Its first Fourier coefficients
    c(+1) and c(-1) over c(0) are the upper and lower sidebands, so amplitude and phase
    modulation of either sign are caught. The ripple is the greatest deviation in dB of any
    sample from s_mean, S21 without the modulation. Returns (sideband_dbc, ripple_db).
    """
    samples = np.asarray(samples, dtype=complex)
    if samples.ndim != 1 or len(samples) < 4:
        raise MeasureError(f"{samples.size} phase samples; at least 4 are needed")
    if not np.all(np.isfinite(samples)) or not np.isfinite(s_mean):
        raise MeasureError("a phase sample or the mean S21 is not finite")
    phases = 2 * np.pi * np.arange(len(samples)) / len(samples)
    centre = np.mean(samples)
    upper = np.mean(samples * np.exp(-1j * phases))
    lower = np.mean(samples * np.exp(1j * phases))
    if centre == 0 or s_mean == 0:
        raise MeasureError("S21 is zero, so no sideband level")
    sideband_dbc = float(db(max(abs(upper), abs(lower)) / abs(centre)))
    ripple_db = float(np.max(np.abs(db(samples) - db(s_mean))))
    return sideband_dbc, ripple_db
