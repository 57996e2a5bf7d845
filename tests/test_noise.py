import numpy as np
import pytest

from helpers import CASES
from measure import MeasureError
from measure.noise import BOLTZMANN, T0, noise_figure_db, noise_figure_db_noisy_source, source_noise
from measure.spice import read_wrdata

RS = 50.0


def t_pad(loss_db):
    ratio = 10 ** (loss_db / 20)
    return RS * (ratio - 1) / (ratio + 1), 2 * RS * ratio / (ratio ** 2 - 1)


def pad_inoise(loss_db, noisy_source):
    """Input-referred noise of a T pad between a 50 ohm source and a noiseless 50 ohm load, by nodal analysis."""
    series, shunt = t_pad(loss_db)

    # nodes: 0 input, 1 middle, 2 output
    resistors = [(0, 1, series), (1, None, shunt), (1, 2, series), (2, None, RS), (0, None, RS)]
    admittance = np.zeros((3, 3))
    for a, b, value in resistors:
        admittance[a, a] += 1 / value
        if b is not None:
            admittance[b, b] += 1 / value
            admittance[a, b] -= 1 / value
            admittance[b, a] -= 1 / value
    impedance = np.linalg.inv(admittance)
    gain = impedance[2, 0] / RS

    noisy = resistors[:3] + ([resistors[4]] if noisy_source else [])
    output = 0.0
    for a, b, value in noisy:
        transfer = impedance[2, a] - (impedance[2, b] if b is not None else 0)
        output += 4 * BOLTZMANN * T0 / value * transfer ** 2
    return output / gain ** 2


def test_source_noise():
    assert source_noise(50) == pytest.approx(8.00776e-19, rel=1e-5)


@pytest.mark.parametrize("loss_db", [3.0, 6.0])
def test_pad_analytic(loss_db):
    assert noise_figure_db(pad_inoise(loss_db, False)) == pytest.approx(loss_db, abs=1e-9)
    assert noise_figure_db_noisy_source(pad_inoise(loss_db, True)) == pytest.approx(loss_db, abs=1e-9)


@pytest.mark.parametrize("loss_db, name", [(3.0, "pad3db"), (6.0, "pad6db")])
def test_pad_from_ngspice(loss_db, name):
    quiet = read_wrdata(CASES / "pad_noise" / f"{name}.txt", "frequency", ["inoise_spectrum"])
    noisy = read_wrdata(CASES / "pad_noise" / f"{name}_noisy_source.txt", "frequency", ["inoise_spectrum"])
    assert quiet.scale.size == 60
    np.testing.assert_allclose(noise_figure_db(quiet["inoise_spectrum"]), loss_db, atol=1e-4)
    np.testing.assert_allclose(noise_figure_db_noisy_source(noisy["inoise_spectrum"]), loss_db, atol=1e-4)


def test_noiseless_amplifier_is_zero_db():
    assert noise_figure_db(np.zeros(2)) == pytest.approx([0, 0], abs=1e-15)


def test_volts_per_root_hertz_fails():
    root = np.sqrt(pad_inoise(3.0, False))
    with pytest.raises(MeasureError, match="sqrnoise"):
        noise_figure_db(np.array([root]))


def test_negative_noise_fails():
    with pytest.raises(MeasureError, match="negative"):
        noise_figure_db(np.array([1e-18, -1e-20]))


def test_nan_noise_fails():
    with pytest.raises(MeasureError, match="NaN"):
        noise_figure_db(np.array([1e-18, np.nan]))


def test_quiet_source_data_in_noisy_formula_fails():
    with pytest.raises(MeasureError, match="below"):
        noise_figure_db_noisy_source(np.array([pad_inoise(3.0, False)]))
