import math

import numpy as np
import pytest

from benches import model as bench
from measure import MeasureError, model_fit
from measure.spice import read_wrdata


def test_power_steps_hold_each_level_and_read_its_end():
    pairs, windows = bench.power_steps((-40, -20, -10))
    assert pairs[0] == (0.0, pytest.approx(6.3246e-3, rel=1e-4))
    assert [value for _, value in pairs[-2:]] == [pytest.approx(model_fit.source_amplitude(-10))] * 2
    ends = [end for _, end in windows]
    assert ends == pytest.approx([bench.FIRST, bench.FIRST + bench.STEP, bench.FIRST + 2 * bench.STEP])
    assert all(end - begin == pytest.approx(bench.WINDOW) for begin, end in windows)
    assert pairs[-1][0] == pytest.approx(ends[-1])


def write_wakeup(path, tau, edge=bench.EDGE, stop=bench.WAKE_STOP, gain_db=18.0, icc_off=4e-6):
    time = np.arange(0, stop, 1e-12)
    on = np.where(time > edge, 1 - np.exp(-(time - edge) / tau), 0.0)
    on = np.maximum(on, 1e-3)
    amplitude = bench.SMALL_EMF / 2 * 10 ** (gain_db / 20) * on
    carrier = amplitude * np.sin(2 * np.pi * bench.CARRIER * time)
    enable = np.where(time > edge, 1.5, 0.0)
    icc = icc_off + 8e-3 * on
    lines = ["time v(p2) v(en) icc"] + [f"{t:.6e} {v:.6e} {e:.6e} {i:.6e}" for t, v, e, i in
                                        zip(time, carrier, enable, icc)]
    path.write_text("\n".join(lines) + "\n")
    return read_wrdata(path, "time", ["v(p2)", "v(en)", "icc"])


def test_first_order_wake_up_gives_its_time_constant(tmp_path):
    tau = 4e-9
    record = write_wakeup(tmp_path / "wakeup.txt", tau)
    found = bench.wake_time(record, 18.0)
    assert found / model_fit.WAKE_TIME_CONSTANTS == pytest.approx(tau, rel=0.02)


def test_slower_wake_up_reads_longer(tmp_path):
    fast = bench.wake_time(write_wakeup(tmp_path / "fast.txt", 3e-9), 18.0)
    slow = bench.wake_time(write_wakeup(tmp_path / "slow.txt", 6e-9), 18.0)
    assert slow / fast == pytest.approx(2.0, rel=0.05)


def test_off_current_comes_from_before_the_edge(tmp_path):
    record = write_wakeup(tmp_path / "wakeup.txt", 4e-9, icc_off=7e-6)
    assert bench.off_current(record) == pytest.approx(7e-6 + 8e-3 * 1e-3, rel=1e-6)


def test_wake_up_that_never_settles_fails(tmp_path):
    record = write_wakeup(tmp_path / "wakeup.txt", 20e-9)
    with pytest.raises(MeasureError):
        bench.wake_time(record, 18.0)


def test_compile_without_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.shutil, "which", lambda name: None)
    with pytest.raises(bench.BenchError, match="openvaf"):
        bench.compile_model(tmp_path)


def test_wake_constant_is_the_textbook_value():
    assert model_fit.WAKE_TIME_CONSTANTS == pytest.approx(math.log(1 / (1 - 10 ** -0.05)))


def test_sweep_levels_read_gain_and_mean_current_of_each_level(tmp_path):
    powers = (-40, -20, -10)
    pairs, windows = bench.power_steps(powers)
    time = np.arange(0, pairs[-1][0] + 1e-16, 1e-12)
    gains = (18.0, 17.0, 15.0)
    currents = (8e-3, 11e-3, 16e-3)
    signal = np.zeros_like(time)
    icc = np.zeros_like(time)
    for power, gain, current, (begin, end) in zip(powers, gains, currents, windows):
        inside = (time > end - bench.STEP) & (time <= end + 1e-15)
        amplitude = model_fit.source_amplitude(power) / 2 * 10 ** (gain / 20)
        signal[inside] = amplitude * np.sin(2 * np.pi * bench.CARRIER * time[inside] + 0.4)
        # the supply current carries a ripple at twice the carrier, which the mean drops
        icc[inside] = current + 2e-3 * np.sin(4 * np.pi * bench.CARRIER * time[inside])
    path = tmp_path / "power.txt"
    path.write_text("time v(p2) icc\n" + "\n".join(f"{t:.6e} {v:.9e} {i:.9e}" for t, v, i in zip(time, signal, icc))
                    + "\n")
    swept = bench.sweep_levels(read_wrdata(path, "time", ["v(p2)", "icc"]), powers, windows)
    assert swept.gain_db == pytest.approx(gains, abs=0.01)
    assert swept.icc == pytest.approx(currents, rel=1e-3)


def test_sweep_without_supply_current_fails(tmp_path):
    path = tmp_path / "power.txt"
    path.write_text("time v(p2)\n0 0\n1e-12 1e-3\n")
    with pytest.raises(MeasureError, match="icc"):
        bench.sweep_levels(read_wrdata(path, "time", ["v(p2)"]), (-40,), [(0, 1e-12)])
