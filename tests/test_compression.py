import numpy as np
import pytest

from helpers import figures, run_post, write_wrdata
from measure import MeasureError
from measure.compression import input_p1db

CARRIER = 28e9
GAIN_DB = 20.0


def soft_limit(power_dbm, saturation_dbm):
    """Gain of an amplifier whose output follows tanh, for a sine at each input power."""
    amplitude_in = np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))
    linear = 10 ** (GAIN_DB / 20) * amplitude_in
    limit = np.sqrt(8 * 50 * 1e-3 * 10 ** (saturation_dbm / 10))
    # the fundamental of tanh(x sin) over x sin, from a fine numerical projection
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    ratio = np.array([2 * np.mean(limit * np.tanh(value * np.sin(phase) / limit) * np.sin(phase)) / value
                      for value in np.atleast_1d(linear)])
    return GAIN_DB + 20 * np.log10(ratio)


def test_interpolates_the_crossing():
    power = [-40, -30, -20, -10]
    gain = [20.0, 19.9, 19.4, 18.4]
    assert input_p1db(power, gain) == pytest.approx(-20 + 10 * (19.4 - 19.0) / (19.4 - 18.4))


def test_tanh_limiter():
    fine = np.arange(-40, 0.001, 0.01)
    coarse = np.arange(-40, 0.001, 1.0)
    found = []
    for saturation in (0.0, 6.0):
        gain = soft_limit(fine, saturation)
        exact = fine[np.argmax(gain <= gain[0] - 1)]
        found.append(input_p1db(coarse, soft_limit(coarse, saturation)))
        assert found[-1] == pytest.approx(exact, abs=0.05)
    # a limiter 6 dB higher compresses about 6 dB later
    assert found[1] - found[0] == pytest.approx(6, abs=0.2)


def test_first_crossing_is_taken():
    assert input_p1db([-30, -25, -20, -15], [20.0, 18.5, 20.2, 17.0]) == pytest.approx(-30 + 5 * 1 / 1.5)


@pytest.mark.parametrize("power, gain, message", [
    ([-30, -20, -10], [20.0, 19.8, 19.5], "never falls"),
    ([-30, -10, -20], [20.0, 19.8, 18.0], "does not rise"),
    ([-30, -20], [20.0, 18.0], "three points"),
    ([-30, -20, -10], [20.0, np.nan, 18.0], "NaN"),
    ([-30, -20, -10], [20.0, 18.0], "shape"),
])
def test_bad_sweeps(power, gain, message):
    with pytest.raises(MeasureError, match=message):
        input_p1db(power, gain)


def write_sweep(folder, saturation_dbm, below=(40, 30, 25, 20, 15, 10, 5)):
    lines = ["frequency = 28e9"]
    time = np.arange(18e-9, 20e-9 + 1e-15, 1e-12)
    for loss in below:
        emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (-loss / 10))
        gain = soft_limit([-loss], saturation_dbm)[0]
        amplitude = emf / 2 * 10 ** (gain / 20)
        write_wrdata(folder / f"p1db_{loss}.txt", "time", time,
                     {"v(rfout)": amplitude * np.sin(2 * np.pi * CARRIER * time + 0.3) + 0.01})
        lines.append(f"emf_{loss} = {emf:.9e}")
    (folder / "p1db.par").write_text("\n".join(lines) + "\n")


def test_post_on_a_limiter(tmp_path):
    write_sweep(tmp_path, 0.0)
    result = run_post("p1db", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    power = np.array([-40, -30, -25, -20, -15, -10, -5])
    assert values["ip1db_dbm"] == pytest.approx(input_p1db(power, soft_limit(power, 0.0)), abs=0.01)
    assert values["gain_small_db"] == pytest.approx(soft_limit([-40], 0.0)[0], abs=0.01)
    assert values["compression_20dbm_db"] == pytest.approx(
        soft_limit([-40], 0.0)[0] - soft_limit([-20], 0.0)[0], abs=0.01)
    assert values["gain_m10dbm_db"] == pytest.approx(soft_limit([-10], 0.0)[0], abs=0.01)


def test_post_missing_point(tmp_path):
    write_sweep(tmp_path, 0.0)
    (tmp_path / "p1db_20.txt").unlink()
    result = run_post("p1db", tmp_path)
    assert result.returncode != 0 and "=" not in result.stdout
    assert "p1db_20.txt" in result.stderr


def test_post_garbled_par(tmp_path):
    write_sweep(tmp_path, 0.0)
    with open(tmp_path / "p1db.par", "a") as handle:
        handle.write("emf_3 = loud\n")
    result = run_post("p1db", tmp_path)
    assert result.returncode != 0 and "=" not in result.stdout
    assert "not a number" in result.stderr


def test_post_without_compression_fails(tmp_path):
    write_sweep(tmp_path, 20.0)
    result = run_post("p1db", tmp_path)
    assert result.returncode != 0 and "=" not in result.stdout
    assert "never falls" in result.stderr
