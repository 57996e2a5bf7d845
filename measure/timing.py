"""Time-domain figures: supply modulation of a carrier, gain steps, enable cycles and settling."""

from dataclasses import dataclass

import numpy as np

from .base import MeasureError, as_record, db
from .envelope import baseband
from .sideband import sidebands
from .waveform import resample

# A gain step is over once the gain stays within this fraction of the step's peak.
STEP_END_FRACTION = 0.1
# The settled level of each half period is the mean of its last part, this fraction of it.
SETTLED_FRACTION = 0.3


@dataclass(frozen=True)
class Modulation:
    upper_dbc: float
    lower_dbc: float
    gain_change_db: float
    phase_deg: float

    @property
    def worst_dbc(self):
        return max(self.upper_dbc, self.lower_dbc)


@dataclass(frozen=True)
class Step:
    edge: float
    step_db: float
    duration: float
    spike_db: float


@dataclass(frozen=True)
class Cycle:
    rise: float
    fall: float
    end_error: float
    overshoot: float


def modulation(time, signal, carrier, tone, start=None):
    """Sidebands at carrier +- tone, and the gain and phase swing of the carrier, over the
    largest whole number of common periods at the end of the record.

    The gain change and the phase are half the peak-to-peak swing of the carrier phasor's
    magnitude (dB) and angle (degrees) over the same span.
    """
    lines = sidebands(time, signal, carrier, tone, start)
    centres, phasor = baseband(time, signal, carrier, start=time[-1] - lines.window)
    if np.any(phasor == 0):
        raise MeasureError("the carrier vanishes inside the window")
    gain = db(phasor)
    phase = np.degrees(np.unwrap(np.angle(phasor)))
    return Modulation(lines.upper_dbc, lines.lower_dbc, float(np.ptp(gain) / 2), float(np.ptp(phase) / 2))


def difference(time, signal, other_time, other, step):
    """One record less another, both resampled onto a shared uniform grid of the given step."""
    time, signal = as_record(time, signal)
    other_time, other = as_record(other_time, other)
    begin, end = max(time[0], other_time[0]), min(time[-1], other_time[-1])
    if end - begin < 2 * step:
        raise MeasureError("the two records share no span")
    count = int(np.floor((end - begin) / step)) + 1
    grid, values = resample(time, signal, begin, step, count)
    _, others = resample(other_time, other, begin, step, count)
    return grid, values - others


def crossings(time, signal, level):
    """Times where a signal crosses level going up, and going down, interpolated between samples."""
    time, signal = as_record(time, signal)
    above = signal >= level
    up = np.flatnonzero(~above[:-1] & above[1:])
    down = np.flatnonzero(above[:-1] & ~above[1:])

    def at(index):
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        return time[index] + fraction * (time[index + 1] - time[index])

    return [float(at(i)) for i in up], [float(at(i)) for i in down]


def edges(time, signal, count):
    """Midpoint crossings of a two-level signal, which must switch exactly count times.
    Returns (rising, falling)."""
    time, signal = as_record(time, signal)
    low, high = signal.min(), signal.max()
    if high - low < 1e-3:
        raise MeasureError("the signal never switches")
    rising, falling = crossings(time, signal, (low + high) / 2)
    if len(rising) + len(falling) != count:
        raise MeasureError(f"{len(rising)} rising and {len(falling)} falling edges, {count} edges expected")
    return rising, falling


def gain_steps(time, gain, edges_at, guard=0.0, skip=0.0):
    """The gain's excursion after each edge against the level it settles to before the next.

    gain is sampled at time (dB). Each edge's span runs to guard before the next edge, or to the
    record's end, so that a window that already sees the next edge stays out of it. The settled
    level is the mean over the span's last SETTLED_FRACTION. The first skip seconds after the
    edge hold its fast transient, whose signed greatest deviation is the spike. After them, the
    signed greatest deviation is the step, and its duration runs from the edge until the
    deviation stays under STEP_END_FRACTION of the step.
    """
    time, gain = as_record(time, gain)
    edges_at = sorted(edges_at)
    if not edges_at:
        raise MeasureError("no edges")
    steps = []
    for number, edge in enumerate(edges_at):
        stop = edges_at[number + 1] - guard if number + 1 < len(edges_at) else time[-1]
        inside = (time >= edge) & (time < stop)
        if stop <= edge + skip or np.count_nonzero(inside) < 10:
            raise MeasureError(f"too few samples after the edge at {edge:.6g} s")
        span_time, deviation = time[inside], gain[inside]
        settled_from = stop - SETTLED_FRACTION * (stop - edge)
        deviation = deviation - deviation[span_time >= settled_from].mean()
        fast = span_time < edge + skip
        slow = ~fast
        if not slow.any():
            raise MeasureError(f"nothing left after the first {skip:g} s from the edge at {edge:.6g} s")
        spike = float(deviation[fast][np.argmax(np.abs(deviation[fast]))]) if fast.any() else 0.0
        step = float(deviation[slow][np.argmax(np.abs(deviation[slow]))])
        if step == 0:
            raise MeasureError(f"no gain step after the edge at {edge:.6g} s")
        outside = np.flatnonzero(slow & (np.abs(deviation) > STEP_END_FRACTION * abs(step)))
        last = outside[-1]
        if span_time[last] >= settled_from:
            raise MeasureError(f"the gain has not settled before {stop:.6g} s")
        steps.append(Step(float(edge), step, float(span_time[last + 1] - edge), spike))
    return steps


def level(time, signal, stop, span):
    """Mean of a signal over [stop - span, stop], by the trapezoid rule on its own samples."""
    time, signal = as_record(time, signal)
    start = stop - span
    if span <= 0 or start < time[0] or stop > time[-1]:
        raise MeasureError(f"no record from {start:.6g} to {stop:.6g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / (2 * span))


def cycles(time, current, rising, falling, final, span, gap):
    """Each on-period's end value against final (a fraction, negative when short), and the
    peak in the on-period over that end value (the overshoot). The end value is the mean over
    the span that ends gap before the falling edge."""
    time, current = as_record(time, current)
    if final <= 0:
        raise MeasureError(f"final value {final:g}")
    if not rising or len(falling) != len(rising) or any(fall <= rise for rise, fall in zip(rising, falling)):
        raise MeasureError(f"rising edges {rising} and falling edges {falling} make no on-periods")
    found = []
    for rise, fall in zip(rising, falling):
        end = level(time, current, fall - gap, span)
        if end <= 0:
            raise MeasureError(f"no current at the end of the on-period from {rise:.6g} s")
        inside = (time >= rise) & (time <= fall)
        found.append(Cycle(rise, fall, end / final - 1, float(current[inside].max()) / end - 1))
    return found


def farthest(values):
    """The value farthest from zero, with its sign; the first of equals."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick from")
    return float(values[np.argmax(np.abs(values))])


def creep(values):
    """Mean change from one cycle to the next, by least squares."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{values.size} cycles give no creep")
    return float(np.polyfit(np.arange(values.size), values, 1)[0])


def below(time, signal, start, threshold):
    """Time after start from which the signal stays under threshold to the record's end."""
    time, signal = as_record(time, signal)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"{start:g} s lies outside the record")
    keep = time >= start
    time, signal = time[keep], signal[keep]
    if signal[-1] >= threshold:
        raise MeasureError(f"the signal is {signal[-1]:.6g} at the record's end, not under {threshold:.6g}")
    over = np.flatnonzero(signal >= threshold)
    if over.size == 0:
        return 0.0
    last = over[-1]
    fraction = (signal[last] - threshold) / (signal[last] - signal[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def excursions(time, values, start, final):
    """Greatest and least departure of values from final after start, each with its sign."""
    time, values = as_record(time, values)
    after = time >= start
    if not after.any():
        raise MeasureError(f"nothing after {start:g} s")
    deviation = values[after] - final
    return float(deviation.max()), float(deviation.min())


def recovery(time, values, start, final, tolerance):
    """Time after start from which values stay within tolerance of final to the record's end."""
    time, values = as_record(time, values)
    return below(time, np.abs(values - final), start, tolerance)
