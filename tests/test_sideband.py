import math

import numpy as np
import pytest

from measure import MeasureError
from measure.sideband import common_period, gain_modulation, periodic_gain, ripple, sidebands

CARRIER = 28e9
TONE = 50e6


def bessel(order, x):
    return sum((-1) ** k / (math.factorial(k) * math.factorial(k + order)) * (x / 2) ** (2 * k + order)
               for k in range(20))


def time_grid(stop, step=0.25e-12, seed=1):
    """A slightly uneven grid, as ngspice's own time steps are."""
    rng = np.random.default_rng(seed)
    steps = step * (1 + 0.3 * (rng.random(int(stop / step)) - 0.5))
    time = np.concatenate(([0], np.cumsum(steps)))
    return time[time <= stop]


@pytest.mark.parametrize("depth", [0.02, 0.2])
def test_am_depth(depth):
    time = time_grid(25e-9)
    signal = 0.3 * (1 + depth * np.cos(2 * np.pi * TONE * time + 0.7)) * np.cos(2 * np.pi * CARRIER * time)
    found = sidebands(time, signal, CARRIER, TONE, start=2e-9)
    expected = 20 * math.log10(depth / 2)
    assert found.lower_dbc == pytest.approx(expected, abs=0.01)
    assert found.upper_dbc == pytest.approx(expected, abs=0.01)
    assert found.carrier == pytest.approx(0.3, rel=1e-3)
    assert found.window == pytest.approx(20e-9, rel=1e-12)


def test_am_ignores_dc_and_harmonics():
    time = time_grid(25e-9)
    envelope = 1 + 0.02 * np.cos(2 * np.pi * TONE * time)
    signal = 0.25 + envelope * (np.cos(2 * np.pi * CARRIER * time) + 0.3 * np.cos(4 * np.pi * CARRIER * time))
    found = sidebands(time, signal, CARRIER, TONE)
    assert found.worst_dbc == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("index", [0.02, 0.2])
def test_pure_phase_modulation(index):
    time = time_grid(25e-9)
    signal = np.cos(2 * np.pi * CARRIER * time + index * np.sin(2 * np.pi * TONE * time))
    found = sidebands(time, signal, CARRIER, TONE)
    expected = 20 * math.log10(bessel(1, index) / bessel(0, index))
    assert found.lower_dbc == pytest.approx(expected, abs=0.01)
    assert found.upper_dbc == pytest.approx(expected, abs=0.01)


def test_single_sideband_is_told_apart():
    time = time_grid(25e-9)
    signal = np.cos(2 * np.pi * CARRIER * time) + 0.01 * np.cos(2 * np.pi * (CARRIER + TONE) * time)
    found = sidebands(time, signal, CARRIER, TONE)
    assert found.upper_dbc == pytest.approx(-40.0, abs=0.01)
    assert found.lower_dbc < -80
    assert found.worst_dbc == found.upper_dbc


def test_record_shorter_than_window_fails():
    time = time_grid(15e-9)
    with pytest.raises(MeasureError, match="no whole period"):
        sidebands(time, np.cos(2 * np.pi * CARRIER * time), CARRIER, TONE)


def test_common_period():
    assert common_period(CARRIER, TONE) == pytest.approx(20e-9, rel=1e-12)
    assert common_period(CARRIER, 30e6) == pytest.approx(100e-9, rel=1e-12)
    with pytest.raises(MeasureError, match="no whole window"):
        common_period(CARRIER, CARRIER / (1000 * math.pi))


def test_gain_modulation_amplitude():
    s_mean = 10 * np.exp(0.3j)
    sideband_dbc, ripple_db = gain_modulation(s_mean * 1.02, s_mean * 0.98)
    assert sideband_dbc == pytest.approx(-40.0, abs=1e-9)
    assert ripple_db == pytest.approx(10 * math.log10(1.02 / 0.98), abs=1e-9)

    sideband_dbc, ripple_db = gain_modulation(s_mean * 1.02, s_mean * 0.98, s_mean)
    assert ripple_db == pytest.approx(-20 * math.log10(0.98), abs=1e-9)


def test_gain_modulation_order_does_not_matter():
    s_mean = 5 - 2j
    assert gain_modulation(s_mean * 0.98, s_mean * 1.02) == pytest.approx(gain_modulation(s_mean * 1.02, s_mean * 0.98))


def test_gain_modulation_phase():
    s_mean = 7 * np.exp(-1.1j)
    sideband_dbc, ripple_db = gain_modulation(s_mean * np.exp(0.02j), s_mean * np.exp(-0.02j), s_mean)
    assert sideband_dbc == pytest.approx(20 * math.log10(math.tan(0.02) / 2), abs=1e-9)
    assert ripple_db == pytest.approx(0, abs=1e-12)


def test_gain_modulation_agrees_with_waveform():
    s_mean = 6 * np.exp(0.4j)
    swing = s_mean * (0.015 + 0.01j)
    time = time_grid(25e-9)
    gain = s_mean + swing * np.cos(2 * np.pi * TONE * time)
    signal = np.real(gain * np.exp(2j * np.pi * CARRIER * time))

    sideband_dbc, _ = gain_modulation(s_mean + swing, s_mean - swing)
    found = sidebands(time, signal, CARRIER, TONE)
    assert found.lower_dbc == pytest.approx(sideband_dbc, abs=0.01)
    assert found.upper_dbc == pytest.approx(sideband_dbc, abs=0.01)


def test_current_ripple():
    time = time_grid(100e-9, step=10e-12)
    current = 4e-3 * (1 + 0.005 * np.sin(2 * np.pi * TONE * time + 0.4)) + 1e-5 * np.cos(4 * np.pi * TONE * time)
    found = ripple(time, current, TONE, start=10e-9)
    assert found.amplitude == pytest.approx(2e-5, rel=1e-3)
    assert found.mean == pytest.approx(4e-3, rel=1e-6)
    assert found.relative == pytest.approx(0.005, rel=1e-3)


def test_current_ripple_needs_a_whole_period():
    time = np.linspace(0, 15e-9, 1000)
    with pytest.raises(MeasureError, match="no whole period"):
        ripple(time, np.ones_like(time), TONE)


@pytest.mark.parametrize("depth", [0.02, 0.2])
def test_periodic_gain_am(depth):
    phases = 2 * np.pi * np.arange(8) / 8
    nominal = 10 * np.exp(0.4j)
    samples = nominal * (1 + depth * np.cos(phases + 1.1))
    sideband, ripple_db = periodic_gain(samples, nominal)
    assert sideband == pytest.approx(20 * math.log10(depth / 2), abs=1e-9)
    assert ripple_db == pytest.approx(np.max(np.abs(20 * np.log10(1 + depth * np.cos(phases + 1.1)))), abs=1e-9)


def test_periodic_gain_pm_and_offset():
    phases = 2 * np.pi * np.arange(16) / 16
    samples = 5 * np.exp(1j * 0.04 * np.sin(phases))
    sideband, ripple_db = periodic_gain(samples, 5)
    assert sideband == pytest.approx(20 * math.log10(bessel(1, 0.04) / bessel(0, 0.04)), abs=1e-6)
    assert ripple_db == pytest.approx(0, abs=1e-9)

    # a gain that is off its nominal value by 0.5 dB at every phase is a ripple, not a sideband
    sideband, ripple_db = periodic_gain(np.full(8, 5 * 10 ** (0.5 / 20)), 5)
    assert ripple_db == pytest.approx(0.5, abs=1e-9)
    assert sideband < -200


def test_periodic_gain_one_sided():
    phases = 2 * np.pi * np.arange(8) / 8
    samples = 2 * (1 + 0.01 * np.exp(1j * phases))
    sideband, _ = periodic_gain(samples, 2)
    assert sideband == pytest.approx(20 * math.log10(0.01), abs=1e-9)
    sideband, _ = periodic_gain(np.conj(samples), 2)
    assert sideband == pytest.approx(20 * math.log10(0.01), abs=1e-9)


def test_periodic_gain_bad_input():
    with pytest.raises(MeasureError):
        periodic_gain([1, 2, 3], 1)
    with pytest.raises(MeasureError):
        periodic_gain([1, 2, float("nan"), 3], 1)
    with pytest.raises(MeasureError):
        periodic_gain(np.zeros(8), 1)
