import math

import numpy as np
import pytest

from helpers import figures, run_post, write_params, write_wrdata
from measure import MeasureError
from measure.timing import (below, creep, crossings, cycles, difference, edges, excursions, farthest, gain_steps, level,
                            modulation, recovery)

CARRIER = 28e9
TONE = 50e6


def time_grid(start, stop, step=1e-12, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * (1 + 0.3 * (rng.random(int((stop - start) / step) + 10) - 0.5))
    time = start + np.concatenate(([0], np.cumsum(steps)))
    return np.append(time[time < stop - 0.1 * step], stop)


def am_pm(time, am, pm_deg, phase=0.0):
    """Carrier with amplitude modulation am (a fraction) and phase modulation pm_deg, both at TONE."""
    tone = 2 * np.pi * TONE * time + phase
    return 0.05 * (1 + am * np.cos(tone)) * np.cos(2 * np.pi * CARRIER * time + np.radians(pm_deg) * np.cos(tone))


# supply modulation

def test_pure_am_gives_equal_sidebands():
    time = time_grid(0, 20e-9)
    found = modulation(time, am_pm(time, 0.01, 0.0), CARRIER, TONE)
    # m/2 on each side
    assert found.upper_dbc == pytest.approx(20 * math.log10(0.005), abs=0.05)
    assert found.lower_dbc == pytest.approx(20 * math.log10(0.005), abs=0.05)
    assert found.gain_change_db == pytest.approx(20 * math.log10(1.01 / 0.99) / 2, rel=0.02)
    assert found.phase_deg == pytest.approx(0.0, abs=0.002)


def test_pure_pm_gives_its_swing():
    time = time_grid(0, 20e-9)
    found = modulation(time, am_pm(time, 0.0, 0.74), CARRIER, TONE)
    beta = math.radians(0.74)
    assert found.phase_deg == pytest.approx(0.74, rel=0.02)
    assert found.gain_change_db == pytest.approx(0.0, abs=0.002)
    assert found.upper_dbc == pytest.approx(20 * math.log10(beta / 2), abs=0.05)


def test_am_and_pm_together_make_unequal_sidebands():
    # in quadrature the two add on one side and cancel in part on the other; the sign of the
    # tone's phase decides which
    time = time_grid(0, 20e-9)
    beta = math.radians(0.5)
    one = modulation(time, _quadrature(time, beta, 1), CARRIER, TONE)
    other = modulation(time, _quadrature(time, beta, -1), CARRIER, TONE)
    assert one.upper_dbc > one.lower_dbc + 20
    assert other.lower_dbc > other.upper_dbc + 20
    assert one.worst_dbc == one.upper_dbc
    assert other.worst_dbc == other.lower_dbc
    assert one.upper_dbc == pytest.approx(20 * math.log10(beta), abs=0.1)


def _quadrature(time, beta, sign):
    tone = 2 * np.pi * TONE * time
    return 0.05 * (1 + beta * np.cos(tone)) * np.cos(2 * np.pi * CARRIER * time + sign * beta * np.sin(tone))


def test_modulation_needs_a_whole_period():
    time = time_grid(0, 15e-9)
    with pytest.raises(MeasureError, match="whole period"):
        modulation(time, am_pm(time, 0.01, 0.0), CARRIER, TONE)


def test_modulation_refuses_a_garbled_record():
    time = time_grid(0, 20e-9)
    signal = am_pm(time, 0.01, 0.0)
    signal[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        modulation(time, signal, CARRIER, TONE)


# edges and gain steps

def square(time, period=10e-9, low=0.0, high=1.0, first=1e-9):
    phase = np.mod(time - first, period)
    return np.where(phase < period / 2, high, low)


def test_edges_count_and_place():
    time = np.linspace(0, 20e-9, 20001)
    rising, falling = edges(time, square(time), 4)
    assert rising == pytest.approx([1e-9, 11e-9], abs=2e-12)
    assert falling == pytest.approx([6e-9, 16e-9], abs=2e-12)
    with pytest.raises(MeasureError, match="3 edges expected"):
        edges(time, square(time), 3)
    with pytest.raises(MeasureError, match="never switches"):
        edges(time, np.full_like(time, 1.2), 2)


def test_crossings_interpolate():
    up, down = crossings(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 0.0]), 0.25)
    assert up == pytest.approx([0.25])
    assert down == pytest.approx([1.75])


def test_gain_steps_after_each_edge():
    # +0.16 dB after the rising edge and -0.16 dB after the falling one, decaying with 0.3 ns
    time = np.linspace(0, 10e-9, 10001)
    rise, fall, tau = 0.5e-9, 5.5e-9, 0.3e-9
    gain = 18.0 + np.where((time >= rise) & (time < fall), 0.16 * np.exp(-(time - rise) / tau), 0.0)
    gain += np.where(time >= fall, -0.16 * np.exp(-(time - fall) / tau), 0.0)
    steps = gain_steps(time, gain, [fall, rise])
    assert [step.edge for step in steps] == pytest.approx([rise, fall])
    assert steps[0].step_db == pytest.approx(0.16, abs=1e-3)
    assert steps[1].step_db == pytest.approx(-0.16, abs=1e-3)
    # the step falls to a tenth of its peak after tau ln 10
    assert steps[0].duration == pytest.approx(tau * math.log(10), rel=0.02)
    assert steps[1].duration == pytest.approx(tau * math.log(10), rel=0.02)


def test_gain_steps_refuse_an_unsettled_span():
    time = np.linspace(0, 10e-9, 10001)
    gain = 18.0 + 0.1 * np.sin(2 * np.pi * time / 3e-9)
    with pytest.raises(MeasureError, match="not settled"):
        gain_steps(time, gain, [0.5e-9])
    with pytest.raises(MeasureError, match="no edges"):
        gain_steps(time, gain, [])


def test_gain_steps_keep_out_of_the_next_edge():
    # the gain starts to move 0.1 ns before the next edge's midpoint, as the carrier window sees it
    time = np.linspace(0, 10e-9, 10001)
    rise, fall = 0.5e-9, 5.5e-9
    gain = 18.0 + np.where((time >= rise) & (time < fall - 0.1e-9), 0.16 * np.exp(-(time - rise) / 0.3e-9), 0.0)
    early = fall - 0.1e-9
    gain += np.where(time >= early, -0.16 * np.exp(-(time - early) / 0.3e-9), 0.0)
    with pytest.raises(MeasureError, match="not settled"):
        gain_steps(time, gain, [rise, fall])
    assert gain_steps(time, gain, [rise, fall], guard=0.2e-9)[0].step_db == pytest.approx(0.16, abs=1e-3)


# enable cycles

def tdd_trace(time, rises, on, final, deficits, kick=0.1, tau=3e-9):
    """Stage current: zero while off, and in each on-period a step to final (1 + deficit) with an
    overshoot kick that decays with tau."""
    current = np.zeros_like(time)
    for rise, deficit in zip(rises, deficits):
        inside = (time >= rise) & (time < rise + on)
        settled = final * (1 + deficit)
        current[inside] = settled * (1 + kick * np.exp(-(time[inside] - rise) / tau) * (time[inside] - rise) / tau * math.e)
    return current


def test_cycles_end_error_and_overshoot():
    time = np.linspace(0, 2e-6, 400001)
    rises = [20e-9 + 400e-9 * k for k in range(5)]
    falls = [rise + 200e-9 for rise in rises]
    deficits = [-0.025, -0.024, -0.023, -0.022, -0.021]
    found = cycles(time, tdd_trace(time, rises, 200e-9, 3.9e-3, deficits), rises, falls, 3.9e-3, 2e-9, 1e-9)
    assert [cycle.end_error for cycle in found] == pytest.approx(deficits, abs=1e-5)
    assert [cycle.overshoot for cycle in found] == pytest.approx([0.1] * 5, abs=1e-3)
    assert creep([cycle.end_error for cycle in found]) == pytest.approx(0.001, rel=1e-6)


def test_cycles_refuse_bad_edges_and_final():
    time = np.linspace(0, 1e-6, 1001)
    current = np.ones_like(time)
    with pytest.raises(MeasureError, match="no on-periods"):
        cycles(time, current, [100e-9, 500e-9], [300e-9], 1.0, 2e-9, 1e-9)
    with pytest.raises(MeasureError, match="no on-periods"):
        cycles(time, current, [300e-9], [100e-9], 1.0, 2e-9, 1e-9)
    with pytest.raises(MeasureError, match="final value"):
        cycles(time, current, [100e-9], [300e-9], 0.0, 2e-9, 1e-9)


def test_creep_sign_and_short_input():
    assert creep([0.3, 0.2, 0.1]) == pytest.approx(-0.1)
    assert creep([0.1, 0.2, 0.3]) == pytest.approx(0.1)
    with pytest.raises(MeasureError):
        creep([0.1])
    with pytest.raises(MeasureError):
        creep([0.1, np.nan])


def test_farthest_in_both_orders():
    assert farthest([-0.025, 0.011, -0.019]) == -0.025
    assert farthest([-0.019, 0.011, -0.025]) == -0.025
    assert farthest([0.03, -0.02]) == 0.03
    assert farthest([-0.02, 0.03]) == 0.03
    with pytest.raises(MeasureError):
        farthest([])


def test_level_is_a_mean_over_its_span():
    time = np.linspace(0, 1.0, 101)
    assert level(time, 2 * time, 1.0, 0.5) == pytest.approx(1.5)
    with pytest.raises(MeasureError, match="no record"):
        level(time, time, 1.5, 0.2)


# settling below a threshold

def test_below_after_an_exponential_fall():
    time = np.linspace(0, 400e-9, 40001)
    start, tau = 5e-9, 15e-9
    idd = np.where(time < start, 8e-3, 4e-6 + 8e-3 * np.exp(-(time - start) / tau))
    # under 10 uA once 8 mA e^(-t/tau) is 6 uA
    assert below(time, idd, start, 10e-6) == pytest.approx(tau * math.log(8e-3 / 6e-6), rel=1e-3)


def test_below_fails_when_the_end_is_above():
    time = np.linspace(0, 1.0, 11)
    with pytest.raises(MeasureError, match="not under"):
        below(time, np.full_like(time, 20e-6), 0.1, 10e-6)
    with pytest.raises(MeasureError, match="outside"):
        below(time, np.zeros_like(time), 2.0, 10e-6)


def test_excursions_and_recovery():
    time = np.linspace(0, 20e-9, 20001)
    gain = 18.0 + np.where(time > 4e-9, 1.45 * np.exp(-(time - 4e-9) / 1e-9), 0.0)
    gain -= np.where((time > 2e-9) & (time < 3e-9), 60.0, 0.0)
    assert excursions(time, gain, 3.5e-9, 18.0) == pytest.approx((1.45, 0.0), abs=0.01)
    assert excursions(time, gain, 1e-9, 18.0) == pytest.approx((1.45, -60.0), abs=0.01)
    assert excursions(time, 36.0 - gain, 3.5e-9, 18.0) == pytest.approx((0.0, -1.45), abs=0.01)
    assert recovery(time, gain, 4e-9, 18.0, 0.1) == pytest.approx(1e-9 * math.log(14.5), rel=1e-3)
    with pytest.raises(MeasureError, match="not under"):
        recovery(time[time < 5e-9], gain[time < 5e-9], 4e-9, 18.0, 0.1)


# the benches' post commands

def tdd_folder(folder, deficits=(-0.025, -0.024, -0.023, -0.022, -0.021), cycles_run=5):
    time = np.linspace(0, 1.85e-6, 185001)
    rises = [20e-9 + 400e-9 * k for k in range(cycles_run)]
    enable = np.zeros_like(time)
    for rise in rises:
        enable[(time >= rise) & (time < rise + 200e-9)] = 1.5
    ic1 = tdd_trace(time, rises, 200e-9, 3.9e-3, deficits)
    ic2 = tdd_trace(time, rises, 200e-9, 2.9e-3, deficits[::-1], kick=0.02)
    vsg = 0.566 + np.where(enable > 0, -0.003, 0.006)
    write_wrdata(folder / "tdd.txt", "time", time, {"v(en)": enable, "ic1": ic1, "ic2": ic2, "vsg": vsg})
    write_params(folder / "tdd.par", ic1_final=3.9e-3, ic2_final=2.9e-3, vsg_final=0.566)
    return folder


def test_tdd_post(tmp_path):
    result = run_post("tdd", tdd_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ic1_end_pct_1"] == pytest.approx(-2.5, abs=0.01)
    assert values["ic2_end_pct_1"] == pytest.approx(-2.1, abs=0.01)
    assert values["ic1_creep_pct"] == pytest.approx(0.1, abs=1e-4)
    assert values["ic2_creep_pct"] == pytest.approx(-0.1, abs=1e-4)
    assert values["ic1_overshoot_pct_3"] == pytest.approx(10.0, abs=0.1)
    assert values["vsg_error_mv_2"] == pytest.approx(-3.0, abs=0.01)
    # the greatest shortfall lies in stage 1's first cycle and in stage 2's last
    assert values["end_worst_pct"] == pytest.approx(-2.5, abs=0.01)


def test_tdd_post_needs_ten_edges(tmp_path):
    result = run_post("tdd", tdd_folder(tmp_path, deficits=(-0.02,) * 4, cycles_run=4))
    assert result.returncode == 1
    assert "10 edges expected" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("missing", ["tdd.txt", "tdd.par"])
def test_tdd_post_missing_file(tmp_path, missing):
    folder = tdd_folder(tmp_path)
    (folder / missing).unlink()
    result = run_post("tdd", folder)
    assert result.returncode == 1
    assert "missing" in result.stderr


def test_powerdown_entry_post(tmp_path):
    time = np.linspace(0, 405e-9, 40501)
    fall, tau = 5e-9, 15e-9
    enable = np.where(time < fall, 1.6, 0.0)
    idd = np.where(time < fall, 12e-3, 5e-6 + 12e-3 * np.exp(-(time - fall) / tau))
    write_wrdata(tmp_path / "entry.txt", "time", time, {"v(en)": enable, "idd": idd})
    result = run_post("powerdown_entry", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["entry_ns"] == pytest.approx(15 * math.log(12e-3 / 5e-6), rel=2e-3)
    # 12 mA tau over 200 ns on top of the floor
    assert values["idd_mean_200ns_ua"] == pytest.approx(5 + 12e3 * 15 / 200, rel=2e-3)


def test_powerdown_entry_post_garbled(tmp_path):
    (tmp_path / "entry.txt").write_text(" time v(en) idd\n 0 1.6 1e-3\n 1e-9 1.6 x\n")
    result = run_post("powerdown_entry", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_difference_takes_off_a_shared_part():
    time = time_grid(0, 2e-9, seed=4)
    other_time = time_grid(0, 2e-9, seed=5)
    ringing = lambda t: 0.01 * np.exp(-t / 0.3e-9) * np.sin(2 * np.pi * 7e9 * t)
    grid, values = difference(time, 0.05 * np.cos(2 * np.pi * CARRIER * time) + ringing(time),
                              other_time, ringing(other_time), 0.5e-12)
    # the resampling takes its end slopes from one secant, so the first and last steps are coarser
    np.testing.assert_allclose(values[2:-2], 0.05 * np.cos(2 * np.pi * CARRIER * grid[2:-2]), atol=2e-5)
    with pytest.raises(MeasureError, match="share no span"):
        difference(time, time, time + 3e-9, time, 0.5e-12)


def test_gain_steps_part_the_spike_from_the_step():
    # a -1 dB spike for 0.2 ns after the edge, then a +0.13 dB step decaying with 1 ns
    time = np.linspace(0, 10e-9, 10001)
    edge = 0.5e-9
    after = time - edge
    gain = 18.0 + np.where((after >= 0) & (after < 0.2e-9), -1.0, 0.0)
    gain += np.where(after >= 0.2e-9, 0.13 * np.exp(-(after - 0.2e-9) / 1e-9), 0.0)
    step = gain_steps(time, gain, [edge], skip=0.5e-9)[0]
    assert step.spike_db == pytest.approx(-1.0, abs=1e-3)
    assert step.step_db == pytest.approx(0.13 * math.exp(-0.3), abs=1e-3)
    assert step.duration == pytest.approx(0.2e-9 + 1e-9 * (math.log(10) + 0.3), rel=0.02)
    # without the skip the spike is the step
    assert gain_steps(time, gain, [edge])[0].step_db == pytest.approx(-1.0, abs=1e-3)
