import numpy as np
import pytest

from helpers import C, CASES, R, Z0, closed_form
from measure import MeasureError
from measure.sparams import TwoPort, from_port_voltages, rollett
from measure.spice import read_wrdata

FREQUENCY = np.linspace(1e9, 60e9, 119)


def port_voltages(frequency, emf=1.0):
    """Node voltages of the two bench runs, solved directly on the circuit."""
    zc = 1 / (2j * np.pi * frequency * C)

    # run 1: source at port 1, load at port 2
    shunt = 1 / (1 / zc + 1 / Z0)
    run1_v2 = emf * shunt / (Z0 + R + shunt)
    run1_v1 = emf * (R + shunt) / (Z0 + R + shunt)

    # run 2: source at port 2, load at port 1
    shunt = 1 / (1 / zc + 1 / (R + Z0))
    run2_v2 = emf * shunt / (Z0 + shunt)
    run2_v1 = run2_v2 * Z0 / (R + Z0)
    return run1_v1, run1_v2, run2_v1, run2_v2


def assert_same(measured, expected, tolerance):
    for name in ("s11", "s21", "s12", "s22"):
        np.testing.assert_allclose(getattr(measured, name), getattr(expected, name), rtol=0, atol=tolerance,
                                   err_msg=name)


def test_rc_analytic():
    assert_same(from_port_voltages(*port_voltages(FREQUENCY)), closed_form(FREQUENCY), 1e-12)


def test_rc_with_other_emf():
    s = from_port_voltages(*port_voltages(FREQUENCY, emf=2.0), emf=2.0)
    assert_same(s, closed_form(FREQUENCY), 1e-12)


def test_rc_from_ngspice():
    run1 = read_wrdata(CASES / "rc_sparams" / "port1.txt", "frequency")
    run2 = read_wrdata(CASES / "rc_sparams" / "port2.txt", "frequency")
    np.testing.assert_allclose(run1.scale, FREQUENCY, rtol=1e-9)
    s = from_port_voltages(run1["v(p1)"], run1["v(p2)"], run2["v(p1)"], run2["v(p2)"])
    assert_same(s, closed_form(run1.scale), 2e-8)


def test_rc_reciprocal_not_symmetric():
    s = from_port_voltages(*port_voltages(FREQUENCY))
    np.testing.assert_allclose(s.s21, s.s12, rtol=1e-12)
    assert np.all(np.abs(s.s11 - s.s22) > 0.01)

    # near DC both ports see 100 ohm, at 60 GHz the capacitor shorts port 2 far more
    assert s.s11[0] == pytest.approx(1 / 3, abs=0.03)
    assert s.s22[0] == pytest.approx(1 / 3, abs=0.03)
    assert abs(s.s22[-1]) > 2 * abs(s.s11[-1])


def test_rc_values_at_28ghz():
    s = closed_form(np.array([28e9]))
    y = 2j * np.pi * 28e9 * C * Z0
    # by hand, normalised to 50 ohm: series r = 1, shunt y
    assert s.s21[0] == pytest.approx(2 / (3 + 2 * y), rel=1e-12)
    assert s.s11[0] == pytest.approx(1 / (3 + 2 * y), rel=1e-12)
    assert s.s22[0] == pytest.approx((1 - 2 * y) / (3 + 2 * y), rel=1e-12)


def test_swapped_runs_are_caught():
    run1_v1, run1_v2, run2_v1, run2_v2 = port_voltages(FREQUENCY)
    swapped = from_port_voltages(run2_v1, run2_v2, run1_v1, run1_v2)
    assert np.max(np.abs(swapped.s11 - closed_form(FREQUENCY).s11)) > 0.1


def pad(loss_db):
    """A matched attenuator: no reflection, S21 = S12 = 1/sqrt(L)."""
    through = 10 ** (-loss_db / 20)
    return TwoPort(np.array([0j]), np.array([through + 0j]), np.array([through + 0j]), np.array([0j]))


@pytest.mark.parametrize("loss_db", [3.0, 6.0])
def test_rollett_of_a_pad(loss_db):
    k, delta = rollett(pad(loss_db))
    loss = 10 ** (loss_db / 10)
    assert k[0] == pytest.approx((loss + 1 / loss) / 2, rel=1e-12)
    assert delta[0] == pytest.approx(1 / loss, rel=1e-12)


def test_rollett_potentially_unstable():
    # worked by hand: delta = 0.81 - 0.2 = 0.61, K = (1 - 0.81 - 0.81 + 0.3721) / 0.4
    s = TwoPort(np.array([0.9 + 0j]), np.array([2.0 + 0j]), np.array([0.1 + 0j]), np.array([0.9 + 0j]))
    k, delta = rollett(s)
    assert delta[0] == pytest.approx(0.61, rel=1e-12)
    assert k[0] == pytest.approx(-0.61975, rel=1e-12)


def test_rollett_with_phase():
    # delta = (0.5j)(0.5j) - (0.1)(2) = -0.25 - 0.2
    s = TwoPort(np.array([0.5j]), np.array([2.0 + 0j]), np.array([0.1 + 0j]), np.array([0.5j]))
    k, delta = rollett(s)
    assert delta[0] == pytest.approx(0.45, rel=1e-12)
    assert k[0] == pytest.approx((1 - 0.25 - 0.25 + 0.2025) / 0.4, rel=1e-12)


def test_unilateral_fails():
    with pytest.raises(MeasureError, match="undefined"):
        rollett(TwoPort(np.array([0j]), np.array([1 + 0j]), np.array([0j]), np.array([0j])))


def test_bad_inputs_fail():
    good = np.ones(3, dtype=complex)
    with pytest.raises(MeasureError, match="NaN"):
        from_port_voltages(np.array([1, np.nan, 1]), good, good, good)
    with pytest.raises(MeasureError, match="length"):
        from_port_voltages(good[:2], good, good, good)
