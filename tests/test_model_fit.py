import math
import re
from dataclasses import fields, replace
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import model_fit
from measure.sparams import TwoPort

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.linspace(20e9, 36e9, 161)
KNOWN = model_fit.ModelParameters(
    cpin=40e-15, rin=31.5, lin=0.38e-9, cin=105e-15, rt=50.0, f0=27.6e9, q=1.4, gm=0.2, vsat=0.08,
    cb=0.25e-12, gout=0.01, cout=117e-15, lout=0.17e-9, vn2=2.4e-19, vnr2=3.2e-19, fnoise=28e9, in2=3e-21,
    tau=5.4e-9, ven=0.05, icc_on=8.8e-3, icc_off=5e-6)


def known_ip1db(p):
    swing = abs(model_fit.input_transfer(p, 28e9) * model_fit.band_pass(p, 28e9)) * p.rt
    emf = model_fit.TANH_P1DB * p.vsat / swing
    return 10 * math.log10(emf ** 2 / (8 * 50) / 1e-3)


def fitted(p=KNOWN, **changes):
    s = model_fit.response(p, FREQUENCY)
    noise = model_fit.input_noise(p, FREQUENCY)
    wakeup = p.tau * model_fit.WAKE_TIME_CONSTANTS
    arguments = dict(frequency=FREQUENCY, twoport=s, noise_frequency=FREQUENCY, inoise=noise,
                     ip1db_dbm=known_ip1db(p), wakeup_s=wakeup, icc_on=p.icc_on, icc_off=p.icc_off)
    arguments.update(changes)
    return model_fit.fit(**arguments)


def test_round_trip_recovers_every_parameter():
    p = fitted()
    for field in fields(KNOWN):
        assert getattr(p, field.name) == pytest.approx(getattr(KNOWN, field.name), rel=0.02), field.name


def test_round_trip_of_another_design():
    other = replace(KNOWN, cpin=0.0, rin=45.0, f0=29.2e9, q=2.5, gm=0.05, cb=1e-12, gout=0.02, vn2=1e-18,
                    vnr2=0.0, in2=0.0, vsat=0.2)
    p = fitted(other)
    for name in ("rin", "lin", "cin", "f0", "q", "gm", "gout", "cout", "lout", "vn2", "vsat"):
        assert getattr(p, name) == pytest.approx(getattr(other, name), rel=0.02), name
    assert p.vnr2 < 0.01 * other.vn2 and p.in2 * 1e3 < other.vn2


def test_doubled_noise_doubles_densities():
    p = fitted(inoise=2 * model_fit.input_noise(KNOWN, FREQUENCY))
    assert p.vn2 == pytest.approx(2 * KNOWN.vn2, rel=0.02)
    assert p.vnr2 == pytest.approx(2 * KNOWN.vnr2, rel=0.02)


def test_gain_twice_as_large_doubles_gm_only():
    s = model_fit.response(KNOWN, FREQUENCY)
    doubled = TwoPort(s.s11, 2 * s.s21, s.s12, s.s22)
    p = fitted(twoport=doubled, inoise=model_fit.input_noise(replace(KNOWN, in2=0.0, vnr2=0.0), FREQUENCY))
    assert p.gm == pytest.approx(2 * KNOWN.gm, rel=0.01)
    assert p.f0 == pytest.approx(KNOWN.f0, rel=0.01)


def test_tanh_compression_point():
    # 1 dB of compression of the fundamental, taken here from an FFT of one period
    samples = 1024
    wave = np.tanh(model_fit.TANH_P1DB * np.sin(2 * np.pi * np.arange(samples) / samples))
    fundamental = 2 * abs(np.fft.rfft(wave)[1]) / samples
    assert 20 * math.log10(fundamental / model_fit.TANH_P1DB) == pytest.approx(-1.0, abs=1e-3)


def test_wake_factor():
    # a first-order state 1 dB short of its final value
    assert 20 * math.log10(1 - math.exp(-model_fit.WAKE_TIME_CONSTANTS)) == pytest.approx(-1.0, abs=1e-9)


def test_stronger_compression_point_raises_vsat():
    low = fitted(ip1db_dbm=-20.0).vsat
    high = fitted(ip1db_dbm=-14.0).vsat
    assert high / low == pytest.approx(10 ** (6 / 20), rel=1e-6)


def test_gain_that_is_not_band_pass_fails():
    s = model_fit.response(KNOWN, FREQUENCY)
    rising = TwoPort(s.s11, s.s21 * (FREQUENCY / 28e9) ** 6, s.s12, s.s22)
    with pytest.raises(MeasureError, match="band-pass"):
        fitted(twoport=rising)


def test_nan_fails():
    s = model_fit.response(KNOWN, FREQUENCY)
    broken = s.s21.copy()
    broken[80] = np.nan
    with pytest.raises(MeasureError):
        fitted(twoport=TwoPort(s.s11, broken, s.s12, s.s22))


def test_sweep_that_misses_the_band_fails():
    low = FREQUENCY[FREQUENCY < 25e9]
    s = model_fit.response(KNOWN, low)
    with pytest.raises(MeasureError):
        fitted(frequency=low, twoport=s)


def test_negative_noise_fails():
    with pytest.raises(MeasureError, match="not positive"):
        fitted(inoise=-model_fit.input_noise(KNOWN, FREQUENCY))


def test_bad_wakeup_and_currents_fail():
    with pytest.raises(MeasureError):
        fitted(wakeup_s=0.0)
    with pytest.raises(MeasureError):
        fitted(icc_on=0.0)


def test_card_names_match_the_verilog_a_parameters():
    source = (ROOT / "model" / "urbix_lna.va").read_text()
    declared = re.findall(r"parameter\s+real\s+(\w+)", source)
    card = KNOWN.card()
    written = re.findall(r"(\w+)=", card)
    assert sorted(declared) == sorted(written)
    assert card.startswith(".model urbix urbix_lna ")
