import math

import numpy as np
import pytest

from measure import MeasureError
from measure.envelope import envelope, gain_db, wake_up
from measure.waveform import tone

CARRIER = 28e9
EDGE = 5e-9
REFERENCE = 1e-3
FINAL_DB = 20.0
FINAL = REFERENCE * 10 ** (FINAL_DB / 20)
HOLD = 10e-9


def time_grid(stop, step=0.25e-12, seed=2):
    rng = np.random.default_rng(seed)
    steps = step * (1 + 0.3 * (rng.random(int(stop / step)) - 0.5))
    time = np.concatenate(([0], np.cumsum(steps)))
    return time[time <= stop]


def carrier(time, amplitude):
    return amplitude * np.cos(2 * np.pi * CARRIER * time + 0.9)


def settle(time, amplitude, **options):
    return wake_up(time, carrier(time, amplitude), CARRIER, REFERENCE, EDGE, FINAL_DB, HOLD, **options)


def test_envelope_of_a_steady_carrier():
    time = time_grid(2e-9)
    signal = 0.4 + carrier(time, 0.05) + 0.02 * np.cos(4 * np.pi * CARRIER * time)
    trace = envelope(time, signal, CARRIER)
    np.testing.assert_allclose(trace.amplitude, 0.05, rtol=1e-3)
    assert trace.window == pytest.approx(1 / CARRIER)
    assert trace.time[0] == pytest.approx(0.5 / CARRIER, rel=0.05)


def test_envelope_follows_a_step():
    time = time_grid(2e-9)
    step = 1e-9
    trace = envelope(time, carrier(time, np.where(time < step, 0.01, 0.03)), CARRIER)
    early = trace.time + trace.window / 2 < step
    late = trace.time - trace.window / 2 > step
    np.testing.assert_allclose(trace.amplitude[early], 0.01, rtol=2e-3)
    np.testing.assert_allclose(trace.amplitude[late], 0.03, rtol=2e-3)


def test_gain_db():
    assert gain_db(np.array([2e-3]), 1e-3)[0] == pytest.approx(20 * math.log10(2))
    with pytest.raises(MeasureError, match="zero"):
        gain_db(np.array([0.0, 1.0]), 1.0)


def test_step_wake_up():
    time = time_grid(40e-9)
    on = EDGE + 7e-9
    result = settle(time, np.where(time < on, 0.1 * REFERENCE, FINAL))

    # a centred one-period window reaches -1 dB when 89% of it lies after the step
    assert result.time == pytest.approx(7e-9 + 0.39 / CARRIER, abs=0.1 / CARRIER)
    assert result.gain_before_db == pytest.approx(-20.0, abs=0.01)
    assert result.gain_end_db == pytest.approx(FINAL_DB, abs=0.01)
    assert result.overshoot_db == pytest.approx(0.0, abs=0.01)


def test_gain_before_is_the_greatest():
    time = time_grid(40e-9)
    leak = np.where((time > 1e-9) & (time < 2e-9), 0.3 * REFERENCE, 0.01 * REFERENCE)
    result = settle(time, np.where(time < EDGE, leak, FINAL))
    assert result.gain_before_db == pytest.approx(20 * math.log10(0.3), abs=0.01)


def test_exponential_wake_up():
    time = time_grid(40e-9)
    tau = 4e-9
    start = 0.01
    rise = np.clip((time - EDGE) / tau, 0, None)
    result = settle(time, FINAL * (1 - (1 - start) * np.exp(-rise)))
    expected = tau * math.log((1 - start) / (1 - 10 ** (-1 / 20)))
    assert result.time == pytest.approx(expected, abs=20e-12)
    assert result.gain_before_db == pytest.approx(FINAL_DB - 40, abs=0.01)


def test_late_overshoot_sets_the_time():
    time = time_grid(40e-9)
    rise = np.clip((time - EDGE) / 1e-9, 0, None)
    amplitude = FINAL * (1 - 0.99 * np.exp(-rise))
    bump = (time > 9e-9 + EDGE) & (time < 15e-9 + EDGE)
    bump_db = 1.5 * np.sin(np.pi * (time - 9e-9 - EDGE) / 6e-9) ** 2
    amplitude = np.where(bump, amplitude * 10 ** (bump_db / 20), amplitude)
    result = settle(time, amplitude)

    leaves = 15e-9 - 6e-9 * math.asin(math.sqrt(2 / 3)) / math.pi
    assert result.time == pytest.approx(leaves, abs=20e-12)
    assert result.overshoot_db == pytest.approx(1.5, abs=0.01)


def test_wider_tolerance_ignores_the_overshoot():
    time = time_grid(40e-9)
    rise = np.clip((time - EDGE) / 1e-9, 0, None)
    amplitude = FINAL * (1 - 0.99 * np.exp(-rise))
    bump = (time > 9e-9 + EDGE) & (time < 15e-9 + EDGE)
    amplitude = np.where(bump, amplitude * 10 ** (1.5 / 20), amplitude)
    result = settle(time, amplitude, tolerance_db=2.0)
    assert result.time == pytest.approx(1e-9 * math.log(0.99 / (1 - 10 ** (-2 / 20))), abs=20e-12)


def test_record_ending_too_early_fails():
    time = time_grid(EDGE + 15e-9)
    rise = np.clip((time - EDGE) / 4e-9, 0, None)
    with pytest.raises(MeasureError, match="ns are needed"):
        settle(time, FINAL * (1 - 0.99 * np.exp(-rise)))


def test_gain_that_never_arrives_fails():
    time = time_grid(40e-9)
    with pytest.raises(MeasureError, match="never"):
        settle(time, np.where(time < EDGE, 0.1 * REFERENCE, FINAL / 3))


def test_gain_leaving_at_the_end_fails():
    time = time_grid(40e-9)
    with pytest.raises(MeasureError, match="when the record ends"):
        settle(time, np.where((time > EDGE + 2e-9) & (time < 38e-9), FINAL, 0.1 * REFERENCE))


def test_edge_outside_the_record_fails():
    time = time_grid(20e-9)
    with pytest.raises(MeasureError, match="ends before the edge"):
        wake_up(time, carrier(time, FINAL), CARRIER, REFERENCE, 30e-9, FINAL_DB, HOLD)
    with pytest.raises(MeasureError, match="before the edge"):
        wake_up(time, carrier(time, FINAL), CARRIER, REFERENCE, 1e-12, FINAL_DB, HOLD)


def test_tone_over_whole_periods():
    time = time_grid(3e-9)
    found = tone(time, 0.1 + carrier(time, 0.02), CARRIER, start=1e-9)
    assert found.amplitude == pytest.approx(0.02, rel=1e-3)
    assert found.mean == pytest.approx(0.1, rel=1e-3)
    assert found.phase == pytest.approx(0.9, abs=1e-3)
    assert found.periods == math.floor((time[-1] - 1e-9) * CARRIER)


def test_overshoot_of_a_bias_current_under_a_carrier():
    from measure.waveform import overshoot

    time = np.linspace(0, 40e-9, 200001)
    settle = np.where(time > 5e-9, 1 - np.exp(-(time - 5e-9) / 2e-9) * np.cos(2 * np.pi * 0.15e9 * (time - 5e-9)), 0)
    current = 4e-3 * settle + 2e-3 * np.sin(2 * np.pi * 28e9 * time)
    peak = overshoot(time, current, 28e9, 5e-9, 3e-9)
    expected = np.max(settle[time > 5e-9]) - 1
    assert expected > 0.1
    assert peak == pytest.approx(expected, abs=0.003)

    # a current that only rises towards its final value has no overshoot
    assert overshoot(time, 4e-3 * (1 - np.exp(-time / 2e-9)), 28e9, 1e-9, 3e-9) <= 1e-6

    with pytest.raises(MeasureError):
        overshoot(time, current, 28e9, 39e-9, 3e-9)


def test_settle_time_of_a_power_up():
    from measure.waveform import settle_time

    time = np.linspace(0, 20e-6, 20001)
    current = 4e-3 * (1 - np.exp(-time / 2e-6))
    # within 1% once exp(-t / tau) < 0.01, measured against the value at 20 us
    expected = -2e-6 * np.log(0.01 + np.exp(-10) * 0.99)
    assert settle_time(time, current, 20e-6, 0.01) == pytest.approx(expected, rel=1e-3)

    # an overshoot that comes back late sets the time, not the first entry
    bump = current + 0.2e-3 * np.exp(-((time - 12e-6) / 0.3e-6) ** 2)
    assert settle_time(time, bump, 20e-6, 0.01) > 12e-6

    with pytest.raises(MeasureError):
        settle_time(time, current, 25e-6, 0.01)
