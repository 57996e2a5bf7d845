import numpy as np
import pytest

from benches.supply import SETTLE, STOP, TONE_HZ, BenchError, nodesets, ripples
from helpers import write_wrdata
from measure import MeasureError


def ripple_table(path, names=("ic1", "ic2", "vbe3", "vcb1", "vcb2")):
    time = np.arange(0, STOP + 0.1e-9, 0.2e-9)
    phase = 2 * np.pi * TONE_HZ * time
    vectors = {"ic1": 3.7e-3 + 18e-6 * np.cos(phase + 0.4), "ic2": 3.0e-3 + 6e-6 * np.sin(phase),
               "vbe3": 0.84 + 55e-6 * np.cos(phase - 1.1), "vcb1": 1.2 + 2.5e-3 * np.sin(phase + 0.3),
               "vcb2": 1.25 + 5e-3 * np.cos(phase)}
    # a start-up step before the settling time, which the tones must ignore
    vectors = {name: np.where(time < SETTLE / 2, 0.0, values) for name, values in vectors.items()}
    write_wrdata(path, "time", time, {name: vectors[name] for name in names})
    return path


def test_ripples_known_tones(tmp_path):
    found = ripples(ripple_table(tmp_path / "ripple.txt"))
    assert found["ic1"].amplitude == pytest.approx(18e-6, rel=1e-3)
    assert found["ic1"].mean == pytest.approx(3.7e-3, rel=1e-4)
    assert found["ic2"].amplitude == pytest.approx(6e-6, rel=1e-3)
    assert found["vbe3"].amplitude * 1000 == pytest.approx(0.055, rel=1e-3)
    assert found["vcb1"].amplitude * 1000 == pytest.approx(2.5, rel=1e-3)
    assert found["vcb2"].amplitude * 1000 == pytest.approx(5.0, rel=1e-3)


def test_ripples_without_q3_base_fails(tmp_path):
    with pytest.raises(MeasureError, match="no vector 'vbe3'"):
        ripples(ripple_table(tmp_path / "ripple.txt", names=("ic1", "ic2", "vcb1", "vcb2")))


def test_ripples_garbled_fails(tmp_path):
    path = ripple_table(tmp_path / "ripple.txt")
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError, match="not a number"):
        ripples(path)


def test_ripples_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        ripples(tmp_path / "ripple.txt")


OPERATING_POINT = """Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
b1 = 7.785932916963e-01
xcore.xm1_qc = 8.117000000000e-01
vsup#branch = -1.012000000000e-02
"""


def test_nodesets_from_the_operating_point():
    assert nodesets(OPERATING_POINT).splitlines() == [".nodeset v(b1)=7.785932916963e-01",
                                                      ".nodeset v(xcore.xm1_qc)=8.117000000000e-01"]


@pytest.mark.parametrize("old, new, words", [
    ("8.117000000000e-01", "-nan", "-nan"),
    ("8.117000000000e-01", "8.117x-01", "not a number"),
])
def test_nodesets_from_a_failed_or_garbled_point_fail(old, new, words):
    with pytest.raises(BenchError, match=words):
        nodesets(OPERATING_POINT.replace(old, new))


def test_nodesets_without_voltages_fail():
    with pytest.raises(BenchError, match="no node voltage"):
        nodesets("Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\nvsup#branch = -1.0e-02\n")
