import numpy as np
import pytest

from measure import MeasureError
from measure.worst import greatest, least, value_at

FREQUENCY = np.array([25e9, 26.5e9, 27e9, 28e9, 29e9, 29.5e9, 31e9])


@pytest.mark.parametrize(
    "values, value, index",
    [
        # worst at the lower band edge, then at the upper
        ([0.0, 13.2, 14.0, 15.0, 16.0, 17.0, 1.0], 13.2, 1),
        ([1.0, 17.0, 16.0, 15.0, 14.0, 13.2, 0.0], 13.2, 5),
    ],
)
def test_least_over_frequency_both_orders(values, value, index):
    worst = least(values, FREQUENCY, 26.5e9, 29.5e9)
    assert (worst.value, worst.index, worst.frequency, worst.sample) == (value, index, FREQUENCY[index], 0)


@pytest.mark.parametrize(
    "values, value, index",
    [
        ([9.0, -12.0, -8.5, -9.0, -10.0, -11.0, 9.0], -8.5, 2),
        ([9.0, -11.0, -10.0, -9.0, -9.5, -8.5, 9.0], -8.5, 5),
    ],
)
def test_greatest_over_frequency_both_orders(values, value, index):
    worst = greatest(values, FREQUENCY, 26.5e9, 29.5e9)
    assert (worst.value, worst.index) == (value, index)


@pytest.mark.parametrize("order, sample", [([1, 0, 2], 0), ([2, 0, 1], 2)])
def test_least_over_samples_both_orders(order, sample):
    base = np.array([20.0, 15.0, 14.5, 14.0, 14.5, 15.0, 20.0])
    samples = np.array([base, base - 0.7, base + 0.3])[order]
    worst = least(samples, FREQUENCY, 26.5e9, 29.5e9)
    assert (worst.value, worst.sample, worst.index) == (pytest.approx(13.3), sample, 3)


@pytest.mark.parametrize("order, sample", [([2, 0, 1], 0), ([1, 0, 2], 2)])
def test_greatest_over_samples_both_orders(order, sample):
    base = np.array([0.0, -9.0, -10.0, -11.0, -10.0, -8.0, 0.0])
    samples = np.array([base, base - 0.7, base + 0.3])[order]
    worst = greatest(samples, FREQUENCY, 26.5e9, 29.5e9)
    assert (worst.value, worst.sample, worst.index) == (pytest.approx(-7.7), sample, 5)


def test_last_sample_worst():
    samples = np.array([[14.0, 14.0], [14.0, 14.0], [14.0, 13.9]])
    worst = least(samples, np.array([27e9, 28e9]))
    assert (worst.sample, worst.index, worst.frequency) == (2, 1, 28e9)


def test_points_outside_band_ignored():
    values = [-30.0, 5.0, 6.0, 7.0, 8.0, 9.0, -30.0]
    assert least(values, FREQUENCY, 26.5e9, 29.5e9).value == 5.0
    assert least(values, FREQUENCY).value == -30.0


def test_band_edge_printed_by_ngspice_counts():
    frequency = np.array([2.64999999999e10, 2.95000000001e10])
    assert least([1.0, 2.0], frequency, 26.5e9, 29.5e9).index == 0
    assert greatest([1.0, 2.0], frequency, 26.5e9, 29.5e9).index == 1


def test_empty_band_fails():
    with pytest.raises(MeasureError, match="no frequency points"):
        least(np.ones(7), FREQUENCY, 32e9, 40e9)
    with pytest.raises(MeasureError, match="no frequency points"):
        greatest(np.ones(7), FREQUENCY, 27.5e9, 27.9e9)


def test_nan_in_band_fails():
    with pytest.raises(MeasureError, match="NaN"):
        least([1.0, 2.0, np.nan, 1.0, 1.0, 1.0, 1.0], FREQUENCY, 26.5e9, 29.5e9)


def test_shape_mismatch_fails():
    with pytest.raises(MeasureError, match="do not match"):
        least([1.0, 2.0], FREQUENCY)


def test_value_at():
    assert value_at(FREQUENCY, np.arange(7.0), 28e9) == 3.0
    assert value_at(FREQUENCY, np.arange(7.0), 27.5e9) == pytest.approx(2.5)
    assert value_at(np.array([28e9]), np.array([4.0]), 28e9) == 4.0


def test_value_outside_sweep_fails():
    with pytest.raises(MeasureError, match="outside"):
        value_at(FREQUENCY, np.arange(7.0), 32e9)
    with pytest.raises(MeasureError, match="outside"):
        value_at(np.array([27e9]), np.array([4.0]), 28e9)
