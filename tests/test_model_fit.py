import math
import re
from dataclasses import fields, replace
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import model_fit
from measure.compression import input_p1db
from measure.sparams import TwoPort

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.linspace(20e9, 36e9, 161)
KNOWN = model_fit.ModelParameters(
    cpin=40e-15, rin=31.5, lin=0.38e-9, cin=105e-15, rt=50.0, f0=27.6e9, q=1.4, gm=0.2, vsat=0.0635,
    soft=0.1, vsoft=0.0268, cb=0.25e-12, gout=0.01, cout=117e-15, lout=0.17e-9, vn2=2.4e-19, vnr2=3.2e-19,
    fnoise=28e9, in2=3e-21, tau=5.4e-9, ven=0.05, icc_on=8.8e-3, icc_off=5e-6, idrive=9.7e-3, rdrive=1.12e-3,
    taudrive=model_fit.DRIVE_TAU)
POWERS_DBM = np.array([-40, -30, -26, -22, -20, -19, -18, -17, -16, -14, -12], dtype=float)


def known_sweep(p, powers=POWERS_DBM):
    """The power sweep that the model's own limiter and drive current give."""
    swing = model_fit.swing_per_emf(p) * np.array([model_fit.source_amplitude(power) for power in powers])
    gain = 18.0 + 20 * np.log10(model_fit.limiter_gain(swing, p.soft, p.vsoft, p.vsat))
    icc = p.icc_on + model_fit.drive_current(model_fit.limiter_power(swing, p.soft, p.vsoft, p.vsat), p.idrive,
                                             p.rdrive)
    return model_fit.Sweep(np.array(powers), gain, icc)


def fitted(p=KNOWN, **changes):
    s = model_fit.response(p, FREQUENCY)
    noise = model_fit.input_noise(p, FREQUENCY)
    wakeup = p.tau * model_fit.WAKE_TIME_CONSTANTS
    arguments = dict(frequency=FREQUENCY, twoport=s, noise_frequency=FREQUENCY, inoise=noise,
                     sweep=known_sweep(p), wakeup_s=wakeup, icc_on=p.icc_on, icc_off=p.icc_off)
    arguments.update(changes)
    return model_fit.fit(**arguments)


# The limiter's parameters come back only as far as the fit's aim allows: the IP3 that the sweep's
# cubic term implies, which for the model's own limiter lies a little off its two-tone IP3.
LIMITER = ("soft", "vsoft", "vsat", "idrive", "rdrive")


def assert_same_sweep(p, q):
    fitted_sweep, known = known_sweep(p), known_sweep(q)
    judged = known.gain_db[0] - known.gain_db <= model_fit.SHAPE_LIMIT_DB
    assert fitted_sweep.gain_db[judged] == pytest.approx(known.gain_db[judged], abs=0.1)
    assert input_p1db(fitted_sweep.power_dbm, fitted_sweep.gain_db) == pytest.approx(
        input_p1db(known.power_dbm, known.gain_db), abs=0.02)
    assert fitted_sweep.icc == pytest.approx(known.icc, rel=0.02)


def test_round_trip_recovers_every_parameter():
    p = fitted()
    for field in fields(KNOWN):
        if field.name not in LIMITER:
            assert getattr(p, field.name) == pytest.approx(getattr(KNOWN, field.name), rel=0.02), field.name
    assert_same_sweep(p, KNOWN)


def test_round_trip_of_another_design():
    other = replace(KNOWN, cpin=0.0, rin=45.0, f0=29.2e9, q=2.5, gm=0.05, cb=1e-12, gout=0.02, vn2=1e-18,
                    vnr2=0.0, in2=0.0)
    # a limiter that compresses 3 dB later than KNOWN's
    scale = model_fit.swing_per_emf(other) / model_fit.swing_per_emf(KNOWN) * 10 ** (3 / 20)
    other = replace(other, vsoft=KNOWN.vsoft * scale, vsat=KNOWN.vsat * scale)
    p = fitted(other)
    assert_same_sweep(p, other)
    for name in ("rin", "lin", "cin", "f0", "q", "gm", "gout", "cout", "lout", "vn2"):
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


def test_clip_compression_point():
    # the clip alone, 1 dB down where an FFT of one period says so
    samples = 1024
    amplitude = 0.05
    wave = model_fit.compressed(amplitude * np.sin(2 * np.pi * np.arange(samples) / samples), 0.0, 1.0, 0.06)
    fundamental = 2 * abs(np.fft.rfft(wave)[1]) / samples
    assert 20 * math.log10(model_fit.limiter_gain(amplitude, 0.0, 1.0, 0.06)[0]) == pytest.approx(
        20 * math.log10(fundamental / amplitude), abs=1e-3)


def test_fitted_limiter_keeps_the_p1db_and_the_ip3_of_the_cubic_term():
    # a sweep of the model's own family at another soft share, read back through the fit
    sweep = known_sweep(replace(KNOWN, soft=0.2, vsoft=0.035))
    p = fitted(sweep=sweep)
    again = known_sweep(p)
    assert input_p1db(again.power_dbm, again.gain_db) == pytest.approx(input_p1db(sweep.power_dbm, sweep.gain_db),
                                                                       abs=0.02)
    tone = model_fit.swing_per_emf(p) * model_fit.source_amplitude(-30)
    assert model_fit.limiter_ip3(-30, tone, p.soft, p.vsoft, p.vsat) == pytest.approx(
        model_fit.ip3_of_cubic(model_fit.cubic_term(sweep.power_dbm, sweep.gain_db)), abs=model_fit.IP3_TOLERANCE_DB)


def test_limiter_ip3_of_a_pure_cubic_loss():
    # with no clip in reach the loss is soft (v/vsoft)^2 at low drive, so IIP3 is where
    # (3/4) soft (A/vsoft)^2 reaches one, A being the swing a tone
    soft, vsoft = 0.1, 1.0
    expected_swing = math.sqrt(4 / 3 / soft) * vsoft
    tone = 0.01 * expected_swing
    found = model_fit.limiter_ip3(-40, tone, soft, vsoft, 1e3)
    assert found == pytest.approx(-40 + 20 * math.log10(expected_swing / tone), abs=0.01)


def test_cubic_term_of_known_loss():
    # 0.12 dB from -40 to -30 dBm: the level at -40 dBm has lost a tenth of what -30 dBm has
    c = model_fit.cubic_term(np.array([-40.0, -30.0]), np.array([18.0, 17.88]))
    loss = (1 - 10 ** (-0.12 / 20)) / 0.9
    assert model_fit.ip3_of_cubic(c) == pytest.approx(-30 - 10 * math.log10(loss), abs=0.01)


def test_wake_factor():
    # a first-order state 1 dB short of its final value
    assert 20 * math.log10(1 - math.exp(-model_fit.WAKE_TIME_CONSTANTS)) == pytest.approx(-1.0, abs=1e-9)


def test_sweep_3_db_later_moves_the_p1db_and_ip3_3_db():
    sweep = known_sweep(KNOWN)
    later = model_fit.Sweep(sweep.power_dbm + 3, sweep.gain_db, sweep.icc)
    results = []
    for given in (sweep, later):
        p = fitted(sweep=given)
        own = known_sweep(p, given.power_dbm)
        tone = model_fit.swing_per_emf(p) * model_fit.source_amplitude(-30)
        results.append((input_p1db(own.power_dbm, own.gain_db), model_fit.limiter_ip3(-30, tone, p.soft, p.vsoft,
                                                                                      p.vsat)))
    assert results[1][0] - results[0][0] == pytest.approx(3, abs=0.1)
    assert results[1][1] - results[0][1] == pytest.approx(3, abs=0.1)


def test_doubled_current_rise_doubles_idrive():
    sweep = known_sweep(KNOWN)
    doubled = model_fit.Sweep(sweep.power_dbm, sweep.gain_db, 2 * sweep.icc - sweep.icc[0])
    assert fitted(sweep=doubled).idrive == pytest.approx(2 * fitted(sweep=sweep).idrive, rel=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda s: model_fit.Sweep(s.power_dbm, s.gain_db, s.icc[::-1].copy()), "does not rise"),
    (lambda s: model_fit.Sweep(s.power_dbm, np.where(s.power_dbm < -25, s.gain_db[0] + 0.01, s.gain_db), s.icc),
     "does not fall at low drive"),
    (lambda s: model_fit.Sweep(s.power_dbm, s.gain_db[:-1], s.icc), "differ in shape"),
    (lambda s: model_fit.Sweep(s.power_dbm, np.where(s.power_dbm == -20, np.nan, s.gain_db), s.icc), "NaN"),
])
def test_bad_sweeps_fail(change, message):
    with pytest.raises(MeasureError, match=message):
        fitted(sweep=change(known_sweep(KNOWN)))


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
