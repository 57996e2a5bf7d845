import math
import shutil

import numpy as np
import pytest

from helpers import BAD_TABLES, CASES, closed_form, figures, run_post, write_params, write_wrdata

CARRIER = 28e9
EDGE = 5e-9
EMF = 2e-3
FINAL_DB = 20.0


def assert_failed(result, message):
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert message in result.stderr


# sparams

def test_sparams_on_the_rc_case():
    result = run_post("sparams", CASES / "rc_sparams")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["s21_min_db", "s11_max_db", "s22_max_db", "s21_28g_db", "k_min", "delta_max",
                            "s21_peak_ghz"]

    band = np.arange(26.5e9, 29.51e9, 0.5e9)
    s = closed_form(band)
    s_all = closed_form(np.arange(1e9, 60.01e9, 0.5e9))
    assert values["s21_min_db"] == pytest.approx(20 * np.log10(np.abs(s.s21)).min(), abs=1e-5)
    assert values["s11_max_db"] == pytest.approx(20 * np.log10(np.abs(s.s11)).max(), abs=1e-5)
    assert values["s22_max_db"] == pytest.approx(20 * np.log10(np.abs(s.s22)).max(), abs=1e-5)
    assert values["s21_28g_db"] == pytest.approx(20 * np.log10(abs(closed_form(np.array([28e9])).s21[0])), abs=1e-5)
    assert values["delta_max"] == pytest.approx(np.abs(s_all.s11 * s_all.s22 - s_all.s12 * s_all.s21).max(), abs=1e-6)

    # a series-R, shunt-C section has K of exactly 1 at every frequency
    assert values["k_min"] == pytest.approx(1.0, abs=1e-5)

    # S21 falls with frequency, so the band's least is at its top edge and the peak at the sweep's start
    assert values["s21_min_db"] < values["s21_28g_db"]
    assert values["s21_peak_ghz"] == pytest.approx(1.0)


def copy_case(tmp_path, name):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


@pytest.mark.parametrize("missing", ["port1.txt", "port2.txt"])
def test_sparams_missing_file(tmp_path, missing):
    folder = copy_case(tmp_path, "rc_sparams")
    (folder / missing).unlink()
    assert_failed(run_post("sparams", folder), "missing")


def test_sparams_truncated(tmp_path):
    folder = copy_case(tmp_path, "rc_sparams")
    text = (folder / "port2.txt").read_text()
    (folder / "port2.txt").write_text(text[: len(text) - 30])
    assert_failed(run_post("sparams", folder), "truncated")


def test_sparams_wrong_name(tmp_path):
    folder = copy_case(tmp_path, "rc_sparams")
    text = (folder / "port1.txt").read_text()
    (folder / "port1.txt").write_text(text.replace("v(p2)", "v(p3)"))
    assert_failed(run_post("sparams", folder), "no vector 'v(p2)'")


def test_sparams_different_sweeps(tmp_path):
    folder = copy_case(tmp_path, "rc_sparams")
    lines = (folder / "port2.txt").read_text().splitlines(keepends=True)
    (folder / "port2.txt").write_text("".join(lines[:-1]))
    assert_failed(run_post("sparams", folder), "different frequency sweeps")


def test_sparams_short_sweep(tmp_path):
    folder = copy_case(tmp_path, "rc_sparams")
    for name in ("port1.txt", "port2.txt"):
        lines = (folder / name).read_text().splitlines(keepends=True)
        (folder / name).write_text("".join(lines[:80]))
    assert_failed(run_post("sparams", folder), "does not cover")


# noise

@pytest.mark.parametrize("loss_db, name", [(3.0, "pad3db"), (6.0, "pad6db")])
def test_noise_on_the_pad_cases(tmp_path, loss_db, name):
    shutil.copy(CASES / "pad_noise" / f"{name}.txt", tmp_path / "noise.txt")
    result = run_post("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["nf_28g_db", "nf_min_band_db", "nf_max_band_db"]
    for value in values.values():
        assert value == pytest.approx(loss_db, abs=1e-4)


@pytest.mark.parametrize("name, message", BAD_TABLES + [("wrong_name.txt", "no vector 'inoise_spectrum'")])
def test_noise_bad_files(tmp_path, name, message):
    shutil.copy(CASES / "bad" / name, tmp_path / "noise.txt")
    assert_failed(run_post("noise", tmp_path), message)


def test_noise_missing_file(tmp_path):
    assert_failed(run_post("noise", tmp_path), "missing")


def test_noise_in_volts_per_root_hertz(tmp_path):
    table = CASES / "pad_noise" / "pad3db.txt"
    lines = table.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    write_wrdata(tmp_path / "noise.txt", "frequency", [float(row[0]) for row in rows],
                 {"inoise_spectrum": [math.sqrt(float(row[1])) for row in rows]})
    assert_failed(run_post("noise", tmp_path), "sqrnoise")


# wakeup

def wakeup_folder(folder, settle=8e-9, stop=45e-9, edge=EDGE, before_db=-20.0, par=None, tail=(0.0, 1e-9)):
    step = 1e-12
    time = np.arange(0, stop + step / 2, step)
    reference = EMF / 2
    final = reference * 10 ** (FINAL_DB / 20)
    low = reference * 10 ** (before_db / 20)
    tau = settle / math.log((final - low) / (final * (1 - 10 ** (-1 / 20))))
    amplitude = np.where(time < edge, low, final - (final - low) * np.exp(-(time - edge) / tau))
    # a slow tail below the final value, as a kicked gate line leaves
    depth, tail_tau = tail
    amplitude = amplitude * np.where(time < edge, 1.0, 1 - depth * np.exp(-(time - edge) / tail_tau))
    enable = 1.5 * np.clip((time - edge) / 50e-12 + 0.5, 0, 1)
    write_wrdata(folder / "wakeup.txt", "time", time,
                 {"v(rfout)": amplitude * np.sin(2 * np.pi * CARRIER * time), "v(en)": enable})

    frequency = np.array([27e9, 28e9, 29e9])
    gain = np.array([9.0, 10 ** (FINAL_DB / 20), 9.5]) / 2
    write_wrdata(folder / "final.txt", "frequency", frequency, {"v(rfout)": gain * np.exp(-2.1j)})
    write_params(folder / "wakeup.par", **(par or {"amplitude": EMF, "frequency": CARRIER, "edge": edge}))
    return folder


def test_wakeup(tmp_path):
    result = run_post("wakeup", wakeup_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["wakeup_ns", "gain_before_db", "gain_final_db", "gain_end_db", "overshoot_db",
                            "gain_error_30ns_db"]
    assert values["wakeup_ns"] == pytest.approx(8.0, abs=0.02)
    assert values["gain_before_db"] == pytest.approx(FINAL_DB - 40, abs=0.01)
    assert values["gain_final_db"] == pytest.approx(FINAL_DB, abs=1e-6)
    assert values["gain_end_db"] == pytest.approx(FINAL_DB, abs=0.01)
    assert values["overshoot_db"] == pytest.approx(0, abs=0.01)
    assert values["gain_error_30ns_db"] == pytest.approx(0, abs=0.005)


def test_wakeup_gain_error_at_30ns(tmp_path):
    # 6% short of the final gain at the edge, decaying over 20 ns: exp(-1.5) of it is left at 30 ns
    folder = wakeup_folder(tmp_path, settle=4e-9, stop=60e-9, tail=(0.06, 20e-9))
    result = run_post("wakeup", folder)
    assert result.returncode == 0, result.stderr
    expected = 20 * math.log10(1 - 0.06 * math.exp(-1.5))
    assert figures(result.stdout)["gain_error_30ns_db"] == pytest.approx(expected, abs=0.002)


def test_wakeup_record_short_of_30ns_fails(tmp_path):
    # settled and held for 10 ns, but the record stops 25 ns after the edge
    assert_failed(run_post("wakeup", wakeup_folder(tmp_path, stop=EDGE + 25e-9)), "no carrier window is centred")


def test_wakeup_with_spice_suffixes(tmp_path):
    folder = wakeup_folder(tmp_path)
    (folder / "wakeup.par").write_text("amplitude = 2m\nfrequency = 28g\nedge = 5n\n")
    result = run_post("wakeup", folder)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["wakeup_ns"] == pytest.approx(8.0, abs=0.02)


def test_wakeup_poor_isolation_fails(tmp_path):
    assert_failed(run_post("wakeup", wakeup_folder(tmp_path, before_db=5.0)), "is not 20 dB below")


def test_wakeup_short_record_fails(tmp_path):
    assert_failed(run_post("wakeup", wakeup_folder(tmp_path, settle=25e-9, stop=35e-9)), "ns are needed")


def test_wakeup_wrong_edge_fails(tmp_path):
    folder = wakeup_folder(tmp_path, par={"amplitude": EMF, "frequency": CARRIER, "edge": 7e-9})
    assert_failed(run_post("wakeup", folder), "v(en) rises at 5.000 ns")


@pytest.mark.parametrize("missing", ["wakeup.txt", "final.txt", "wakeup.par"])
def test_wakeup_missing_file(tmp_path, missing):
    folder = wakeup_folder(tmp_path)
    (folder / missing).unlink()
    assert_failed(run_post("wakeup", folder), "missing")


def test_wakeup_missing_parameter(tmp_path):
    folder = wakeup_folder(tmp_path, par={"amplitude": EMF, "frequency": CARRIER})
    assert_failed(run_post("wakeup", folder), "missing edge")


def test_wakeup_nan(tmp_path):
    folder = wakeup_folder(tmp_path)
    text = (folder / "final.txt").read_text().splitlines(keepends=True)
    fields = text[2].split()
    fields[1] = "nan"
    text[2] = " " + "  ".join(fields) + " \n"
    (folder / "final.txt").write_text("".join(text))
    assert_failed(run_post("wakeup", folder), "nan")


# function

def function_folder(folder, gain_db=17.0, start=2e-9, stop=4e-9):
    step = 0.5e-12
    time = np.arange(0, stop + step / 2, step)
    amplitude = EMF / 2 * 10 ** (gain_db / 20)
    startup = np.where(time < 1e-9, 3.0, 1.0)
    signal = 0.7 + startup * amplitude * np.cos(2 * np.pi * CARRIER * time + 0.3)
    write_wrdata(folder / "function.txt", "time", time, {"v(rfout)": signal})
    write_params(folder / "function.par", amplitude=EMF, frequency=CARRIER, start=start)
    return folder


@pytest.mark.parametrize("gain_db", [13.0, 21.5])
def test_function(tmp_path, gain_db):
    result = run_post("function", function_folder(tmp_path, gain_db))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"gain_db": pytest.approx(gain_db, abs=0.01)}


def test_function_window_after_the_record_fails(tmp_path):
    assert_failed(run_post("function", function_folder(tmp_path, start=5e-9)), "no whole period")


def test_function_garbled(tmp_path):
    folder = function_folder(tmp_path)
    text = (folder / "function.txt").read_text()
    (folder / "function.txt").write_text(text.replace("e-", "x-", 1))
    assert_failed(run_post("function", folder), "not a number")


def test_function_complex_vector_fails(tmp_path):
    folder = function_folder(tmp_path)
    time = np.linspace(0, 4e-9, 1000)
    write_wrdata(folder / "function.txt", "time", time, {"v(rfout)": np.exp(1j * time * 1e9)})
    assert_failed(run_post("function", folder), "complex")


# the command itself

def test_unknown_bench(tmp_path):
    result = run_post("nobench", tmp_path)
    assert result.returncode == 2
    assert "usage" in result.stderr and result.stdout == ""


def test_no_run_folder(tmp_path):
    result = run_post("noise", tmp_path / "absent")
    assert_failed(result, "not a folder")


def power_up_folder(folder, settled=True):
    step = 0.5e-12
    time = np.concatenate((np.linspace(0, 1.9e-9, 200), np.arange(2e-9, 4e-9 + step / 2, step)))
    amplitude = EMF / 2 * 10 ** (17.0 / 20)
    signal = np.where(time < 2e-9, 0, amplitude * np.cos(2 * np.pi * CARRIER * time))
    # stage 2 settles later than stage 1, each as 1 - exp(-t / tau)
    first = 4e-3 * (1 - np.exp(-time / 0.1e-9))
    second = 3e-3 * (1 - np.exp(-time / 0.2e-9))
    write_wrdata(folder / "function.txt", "time", time, {"v(rfout)": signal, "ic1": first, "ic2": second})
    params = dict(amplitude=EMF, frequency=CARRIER, start=2.5e-9)
    if settled:
        params["settled"] = 1.99e-9
    write_params(folder / "function.par", **params)
    return folder


def test_function_power_up(tmp_path):
    result = run_post("function", power_up_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    # the slower stage sets it: exp(-t / 0.2 ns) falls to 1% at 0.921 ns
    assert found["powerup_us"] == pytest.approx(0.2e-9 * np.log(100) * 1e6, rel=0.01)
    assert found["gain_db"] == pytest.approx(17.0, abs=0.01)


def test_function_power_up_without_its_time_fails(tmp_path):
    assert_failed(run_post("function", power_up_folder(tmp_path, settled=False)), "settled")
