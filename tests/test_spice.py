import numpy as np
import pytest

from helpers import BAD_TABLES, CASES, write_wrdata
from measure import MeasureError
from measure.spice import read_params, read_wrdata, spice_number

BAD = CASES / "bad"


def test_complex_pairs_and_scale():
    table = read_wrdata(CASES / "rc_sparams" / "port1.txt", "frequency", ["v(p1)", "v(p2)"])
    assert table.scale_name == "frequency"
    assert table.scale.size == 119
    assert table.scale[0] == 1e9 and table.scale[-1] == 60e9
    assert np.iscomplexobj(table["v(p1)"])

    # first row as printed by ngspice
    assert table["v(p1)"][0] == pytest.approx(6.66593591e-01 - 3.48912800e-03j, rel=1e-12)
    assert table["v(p2)"][0] == pytest.approx(3.33187181e-01 - 6.97825600e-03j, rel=1e-12)


def test_real_vector_and_any_case(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_wrdata(tmp_path / "tran.txt", "time", time, {"v(rfout)": np.sin(time * 1e9), "v(en)": time * 1e9})
    table = read_wrdata(tmp_path / "tran.txt", "TIME", ["V(RFOUT)"])
    assert not np.iscomplexobj(table["v(rfout)"])
    assert table["V(En)"] == pytest.approx(time * 1e9, rel=1e-8, abs=1e-12)
    assert "v(en)" in table and "v(x)" not in table


@pytest.mark.parametrize("name, message", BAD_TABLES)
def test_bad_tables_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(BAD / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_wrdata(tmp_path / "absent.txt")


def test_absent_vector_fails():
    with pytest.raises(MeasureError, match="inoise_spectrum"):
        read_wrdata(BAD / "wrong_name.txt", "frequency", ["inoise_spectrum"])
    table = read_wrdata(BAD / "wrong_name.txt")
    with pytest.raises(MeasureError, match="onoise_spectrum"):
        table["inoise_spectrum"]


def test_wrong_scale_fails():
    with pytest.raises(MeasureError, match="expected 'time'"):
        read_wrdata(CASES / "rc_sparams" / "port1.txt", "time")


def test_binary_file_fails(tmp_path):
    (tmp_path / "raw.txt").write_bytes(b" frequency v(p1)\n\xff\xfe\x00\x01\n")
    with pytest.raises(MeasureError, match="not a text file"):
        read_wrdata(tmp_path / "raw.txt")


def test_row_too_long_fails(tmp_path):
    (tmp_path / "long.txt").write_text(" time v(a)\n 0 1\n 1 2 3\n 2 3\n")
    with pytest.raises(MeasureError, match="line 3 has 3 columns"):
        read_wrdata(tmp_path / "long.txt")


def test_python_only_number_forms_fail(tmp_path):
    (tmp_path / "under.txt").write_text(" time v(a)\n 0 1_000\n 1 2\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_wrdata(tmp_path / "under.txt")


@pytest.mark.parametrize(
    "text, value",
    [("28e9", 28e9), ("28g", 28e9), ("28GHz", 28e9), ("6.32m", 6.32e-3), ("1meg", 1e6),
     ("50p", 50e-12), ("-3.5n", -3.5e-9), ("2.5e-9s", 2.5e-9), ("0.1", 0.1)],
)
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-15)


@pytest.mark.parametrize("text", ["abc", "1..2", "", "nan", "1e400"])
def test_bad_spice_numbers_fail(text):
    with pytest.raises(MeasureError):
        spice_number(text)


def test_params(tmp_path):
    path = tmp_path / "wakeup.par"
    path.write_text("* written by the deck\namplitude = 6.32e-3\n\nfrequency = 28g\nedge=5.025n\n")
    assert read_params(path, ["amplitude", "frequency", "edge"]) == pytest.approx(
        {"amplitude": 6.32e-3, "frequency": 28e9, "edge": 5.025e-9}, rel=1e-15
    )


@pytest.mark.parametrize(
    "text, message",
    [
        ("amplitude = 1\nfrequency = 28e9\n", "missing edge"),
        ("amplitude = 1\nfrequency = 28e9\nedge 5e-9\n", "not 'name = value'"),
        ("amplitude = 1\nfrequency = 28e9\nedge = 5e-9\nedge = 6e-9\n", "given twice"),
        ("amplitude = one\nfrequency = 28e9\nedge = 5e-9\n", "not a number"),
        ("", "missing amplitude"),
    ],
)
def test_bad_params_fail(tmp_path, text, message):
    path = tmp_path / "wakeup.par"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_params(path, ["amplitude", "frequency", "edge"])


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_params(tmp_path / "function.par", ["amplitude"])


def test_repeated_time_keeps_last_row():
    table = read_wrdata(CASES / "time_repeated.txt", "time", ["v(rfout)"])
    assert list(table.scale) == [0, 1e-12, 2e-12]
    assert list(table["v(rfout)"]) == [1e-3, 2.5e-3, 3e-3]


def test_time_running_backwards_fails():
    with pytest.raises(MeasureError, match="runs backwards"):
        read_wrdata(BAD / "time_backwards.txt")
