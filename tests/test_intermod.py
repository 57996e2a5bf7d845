import math

import numpy as np
import pytest

from helpers import figures, run_post, write_wrdata
from measure import MeasureError, model_fit
from measure.intermod import input_ip3, products

LOW = 27.75e9
HIGH = 28.25e9
WINDOW = 4e-9
TIME = np.arange(0, 8e-9 + 1e-16, 1e-12)


def tones(amplitude, im3_low=0.0, im3_high=0.0):
    """Both tones, both third-order products, a DC offset and a second harmonic."""
    return (amplitude * np.sin(2 * np.pi * LOW * TIME + 0.2) + amplitude * np.sin(2 * np.pi * HIGH * TIME - 0.7)
            + im3_low * np.cos(2 * np.pi * (2 * LOW - HIGH) * TIME) + im3_high * np.sin(2 * np.pi * (2 * HIGH - LOW) * TIME)
            + 0.05 + 0.1 * amplitude * np.sin(4 * np.pi * LOW * TIME))


def test_known_products():
    found = products(TIME, tones(0.3, 3e-3, 1e-3), LOW, HIGH, WINDOW)
    assert found.low == pytest.approx(0.3, rel=1e-4)
    assert found.high == pytest.approx(0.3, rel=1e-4)
    assert found.im3_low == pytest.approx(3e-3, rel=1e-3)
    assert found.im3_high == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.parametrize("low, high", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_worse_side_is_taken(low, high):
    found = products(TIME, tones(0.3, low, high), LOW, HIGH, WINDOW)
    assert found.im3_dbc() == pytest.approx(20 * math.log10(3e-3 / 0.3), abs=0.01)


def test_input_ip3_of_known_im3():
    assert input_ip3(-30.0, -37.2) == pytest.approx(-11.4)
    assert input_ip3(-35.0, -40.0) == pytest.approx(-15.0)


def test_cubic_stage_gives_its_intercept_and_its_compression_agrees():
    # y = x - a3 x^3 driven from the source EMF: IIP3 where (3/4) a3 A^2 = 1
    a3 = 20.0
    expected = 10 * math.log10(4 / (3 * a3) / (8 * 50) / 1e-3)
    results = []
    for power in (-35.0, -30.0):
        amplitude = model_fit.source_amplitude(power)
        x = amplitude * (np.sin(2 * np.pi * LOW * TIME) + np.sin(2 * np.pi * HIGH * TIME))
        found = products(TIME, x - a3 * x ** 3, LOW, HIGH, WINDOW)
        results.append(input_ip3(power, found.im3_dbc()))
    assert results == pytest.approx([expected, expected], abs=0.2)

    # the same stage's single-tone compression gives the same intercept through the cubic term
    powers = np.array([-40.0, -30.0, -26.0])
    amplitude = np.array([model_fit.source_amplitude(power) for power in powers])
    gains = 20 * np.log10(1 - 0.75 * a3 * amplitude ** 2)
    assert model_fit.ip3_of_cubic(model_fit.cubic_term(powers, gains)) == pytest.approx(expected, abs=0.05)


def test_stronger_distortion_lowers_the_intercept():
    weak = input_ip3(-30, products(TIME, tones(0.3, 1e-3, 1e-3), LOW, HIGH, WINDOW).im3_dbc())
    strong = input_ip3(-30, products(TIME, tones(0.3, 2e-3, 2e-3), LOW, HIGH, WINDOW).im3_dbc())
    assert weak - strong == pytest.approx(10 * math.log10(2), abs=0.01)


def test_window_of_broken_periods_fails():
    with pytest.raises(MeasureError, match="periods"):
        products(TIME, tones(0.3, 1e-3), LOW, HIGH, 3e-9)


def test_record_shorter_than_window_fails():
    short = TIME < 3e-9
    with pytest.raises(MeasureError, match="shorter"):
        products(TIME[short], tones(0.3, 1e-3)[short], LOW, HIGH, WINDOW)


def test_missing_tone_fails():
    lone = 0.3 * np.sin(2 * np.pi * LOW * TIME) + 1e-3 * np.sin(2 * np.pi * (2 * LOW - HIGH) * TIME)
    with pytest.raises(MeasureError, match="differ"):
        products(TIME, lone, LOW, HIGH, WINDOW)


def test_products_above_the_tones_fail():
    with pytest.raises(MeasureError, match="not below"):
        input_ip3(-30, products(TIME, tones(0.01, 0.02, 0.02), LOW, HIGH, WINDOW).im3_dbc())


def test_nan_fails():
    signal = tones(0.3, 1e-3)
    signal[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        products(TIME, signal, LOW, HIGH, WINDOW)


# the two_tone bench's post, on files laid out as its deck writes them

GAIN_DB = 18.0
IIP3_DBM = -11.4


def write_run(folder, levels=(35, 30, 25), iip3=IIP3_DBM):
    lines = [f"low = {LOW:g}", f"high = {HIGH:g}", f"window = {WINDOW:g}"]
    time = np.arange(18e-9, 22e-9 + 1e-16, 1e-12)
    for below in levels:
        emf = model_fit.source_amplitude(-below)
        output = emf / 2 * 10 ** (GAIN_DB / 20)
        im3 = output * 10 ** ((-below - iip3) / 10)
        signal = (output * np.sin(2 * np.pi * LOW * time) + output * np.sin(2 * np.pi * HIGH * time)
                  + im3 * np.sin(2 * np.pi * (2 * LOW - HIGH) * time) + 0.7 * im3 * np.sin(2 * np.pi * (2 * HIGH - LOW) * time))
        write_wrdata(folder / f"two_tone_{below}.txt", "time", time, {"v(rfout)": signal})
        lines.append(f"emf_{below} = {emf:.9e}")
    (folder / "two_tone.par").write_text("\n".join(lines) + "\n")


def test_post_on_a_known_intercept(tmp_path):
    write_run(tmp_path)
    result = run_post("two_tone", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.01)
    assert values["iip3_m35dbm_dbm"] == pytest.approx(IIP3_DBM, abs=0.01)
    assert values["im3_m30dbm_dbc"] == pytest.approx(2 * (-30 - IIP3_DBM), abs=0.01)
    assert values["gain_m25dbm_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert values["im3_slope_db_per_db"] == pytest.approx(3.0, abs=0.01)


def test_post_missing_level_file(tmp_path):
    write_run(tmp_path)
    (tmp_path / "two_tone_30.txt").unlink()
    result = run_post("two_tone", tmp_path)
    assert result.returncode != 0 and "=" not in result.stdout
    assert "two_tone_30.txt" in result.stderr


def test_post_garbled_par(tmp_path):
    write_run(tmp_path)
    with open(tmp_path / "two_tone.par", "a") as handle:
        handle.write("emf_20 = loud\n")
    result = run_post("two_tone", tmp_path)
    assert result.returncode != 0 and "=" not in result.stdout
    assert "not a number" in result.stderr


@pytest.mark.parametrize("levels, message", [((30,), "two tone levels"), ((35, 25), "-30 dBm")])
def test_post_needs_two_levels_and_the_reference(tmp_path, levels, message):
    write_run(tmp_path, levels)
    result = run_post("two_tone", tmp_path)
    assert result.returncode != 0 and "=" not in result.stdout
    assert message in result.stderr
