import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import fit  # noqa: E402


# KNOWN POLYNOMIAL
@pytest.mark.parametrize("g3", [-4e-3, 4e-3])
def test_one_variable_polynomial_is_recovered(g3):
    truth = np.array([2e-3, 30e-3, 0.05, g3, -0.02, 0.3])
    voltage = np.linspace(0.3, 0.6, 121)
    current = np.polynomial.polynomial.polyval(voltage - 0.45, truth)
    series = fit.fit1(voltage, current, 0.45, 0.065)
    assert series.g1 == pytest.approx(truth[1], rel=1e-8)
    assert series.g2 == pytest.approx(truth[2], rel=1e-7)
    assert series.g3 == pytest.approx(g3, rel=1e-6)
    assert series.coefficients[5] == pytest.approx(truth[5], rel=1e-4)
    assert series(0.01) == pytest.approx(np.polynomial.polynomial.polyval(0.01, truth), rel=1e-10)


def test_two_variable_polynomial_is_recovered_in_order():
    truth = np.zeros((6, 6))
    truth[0, 0], truth[1, 0], truth[0, 1] = 2e-3, -30e-3, 2e-3
    truth[2, 0], truth[1, 1], truth[0, 2] = 0.2, -0.05, 0.01
    truth[3, 0], truth[2, 1], truth[1, 2] = -0.7, 0.09, -0.03
    source, drain = np.meshgrid(np.linspace(-0.1, 0.1, 21), np.linspace(0.9, 1.4, 26))
    source, drain = source.ravel(), drain.ravel()
    current = np.polynomial.polynomial.polyval2d(source - 0.0, drain - 1.15, truth)
    series = fit.fit2(source, drain, current, (0.0, 1.15), (0.065, 0.19), order=5)
    assert series.term(1, 0) == pytest.approx(-30e-3, rel=1e-8)
    assert series.term(0, 1) == pytest.approx(2e-3, rel=1e-7)
    assert series.term(3, 0) == pytest.approx(-0.7, rel=1e-6)
    assert series.term(2, 1) == pytest.approx(0.09, rel=1e-5)
    assert series.term(1, 2) == pytest.approx(-0.03, rel=1e-5)


def test_path_through_two_variables():
    table = np.zeros((4, 4))
    table[1, 0], table[0, 1], table[3, 0], table[1, 2] = 1.0, 0.5, 2.0, -1.0
    series = fit.Polynomial2((0, 0), (1, 1), table, 0.0)
    along = series.along(1.0, 2.5)
    assert along[1] == pytest.approx(1.0 + 0.5 * 2.5)
    assert along[3] == pytest.approx(2.0 - 1.0 * 2.5 ** 2)


def test_integral_of_a_capacitance_is_its_charge():
    capacitance = fit.Polynomial(0.02, 0.7, np.array([45e-15, 11e-15, 3e-15]), 1e-4)
    charge = capacitance.integral()
    assert charge.coefficients == pytest.approx([0.0, 45e-15, 5.5e-15, 1e-15])
    assert charge.center == 0.02
    assert charge(0.3) == pytest.approx(45e-15 * 0.3 + 5.5e-15 * 0.09 + 1e-15 * 0.027)


def test_sum_of_series_of_unequal_length():
    short = fit.Polynomial(0.0, 1.0, np.array([1.0, 2.0]), 1e-5)
    long = fit.Polynomial(0.0, 1.0, np.array([0.5, -1.0, 3.0, 4.0]), 2e-5)
    for total in (short + long, long + short):
        assert total.coefficients == pytest.approx([1.5, 1.0, 3.0, 4.0])
        assert total.residual == 2e-5


def test_capped_first_voltage_is_recovered():
    truth = np.zeros((6, 6))
    truth[0, 0], truth[1, 0], truth[0, 1] = 3.5e-3, 24e-3, -1.1e-3
    truth[2, 0], truth[1, 1], truth[0, 3] = 0.05, -4e-3, -4e-5
    truth[3, 0], truth[1, 3], truth[0, 5] = -3e-3, -7e-4, 3e-5
    source, drain = np.meshgrid(np.linspace(-0.2, 0.2, 11), np.linspace(-1.0, 1.0, 21))
    source, drain = source.ravel(), drain.ravel()
    current = np.polynomial.polynomial.polyval2d(source, drain, truth)
    series = fit.fit2(source, drain, current, (0.0, 0.0), (0.13, 0.76), order=5, first_order=3)
    assert series.term(3, 0) == pytest.approx(-3e-3, rel=1e-6)
    assert series.term(1, 3) == pytest.approx(-7e-4, rel=1e-6)
    assert series.term(0, 5) == pytest.approx(3e-5, rel=1e-6)
    assert series.term(4, 0) == 0 and series.term(5, 0) == 0 and series.term(4, 1) == 0


def test_uncapped_first_voltage_on_few_steps_fails():
    source, drain = np.meshgrid(np.linspace(-0.2, 0.2, 11), np.linspace(-1.0, 1.0, 21))
    with pytest.raises(fit.FitError, match="determine"):
        fit.fit2(source.ravel(), drain.ravel(), drain.ravel() ** 2, (0.0, 0.0), (0.13, 0.76), order=7)


def test_nonlinear_part_drops_the_linear_terms():
    series = fit.Polynomial(0.45, 0.065, np.array([1.0, 2.0, 3.0, 4.0]), 0.0)
    assert series.nonlinear(0.1) == pytest.approx(3.0 * 0.01 + 4.0 * 0.001)
    table = np.zeros((3, 3))
    table[0, 0], table[1, 0], table[0, 1], table[1, 1] = 1.0, 2.0, 3.0, 4.0
    pair = fit.Polynomial2((0, 0), (1, 1), table, 0.0)
    assert pair.nonlinear(0.1, 0.2) == pytest.approx(4.0 * 0.02)


# KNOWN DEVICE CURVE
def test_exponential_device_over_test_swing():
    slope, current0 = 0.035, 50e-6
    voltage = np.linspace(0.3, 0.6, 301)
    current = current0 * np.exp((voltage - 0.45) / slope)
    series = fit.fit1(voltage, current, 0.45, 0.065)
    assert series.g1 == pytest.approx(current0 / slope, rel=1e-3)
    assert series.g2 == pytest.approx(current0 / (2 * slope ** 2), rel=1e-3)
    assert series.g3 == pytest.approx(current0 / (6 * slope ** 3), rel=2e-3)
    assert series.residual < 1e-5


def test_wide_swing_follows_the_curve_not_its_derivatives():
    slope, current0 = 0.035, 50e-6
    voltage = np.linspace(0.2, 0.7, 501)
    current = current0 * np.exp((voltage - 0.45) / slope)
    series = fit.fit1(voltage, current, 0.45, 0.19, order=9)
    inside = np.abs(voltage - 0.45) <= 0.19
    error = series(voltage[inside] - 0.45) - current[inside]
    assert np.max(np.abs(error)) < 2e-3 * np.max(current[inside])
    taylor = fit.Polynomial(0.45, 0.19, current0 / slope ** np.arange(4) / np.array([1, 1, 2, 6]), 0.0)
    assert np.max(np.abs(taylor(voltage[inside] - 0.45) - current[inside])) > 0.5 * np.max(current[inside])


# BROKEN INPUT
def test_sweep_short_of_the_swing_fails():
    voltage = np.linspace(0.40, 0.50, 51)
    with pytest.raises(fit.FitError, match="swing"):
        fit.fit1(voltage, voltage ** 3, 0.45, 0.065)


def test_too_few_points_fail():
    voltage = np.linspace(0.385, 0.515, 8)
    with pytest.raises(fit.FitError, match="points"):
        fit.fit1(voltage, voltage ** 3, 0.45, 0.065)


def test_non_finite_current_fails():
    voltage = np.linspace(0.3, 0.6, 121)
    current = voltage ** 3
    current[40] = np.nan
    with pytest.raises(fit.FitError, match="non-finite"):
        fit.fit1(voltage, current, 0.45, 0.065)


def test_unequal_columns_fail():
    with pytest.raises(fit.FitError, match="length"):
        fit.fit1(np.linspace(0.3, 0.6, 121), np.zeros(120), 0.45, 0.065)


def test_one_sided_grid_fails():
    source, drain = np.meshgrid(np.linspace(-0.1, 0.1, 21), np.linspace(1.15, 1.4, 26))
    with pytest.raises(fit.FitError, match="second voltage"):
        fit.fit2(source.ravel(), drain.ravel(), source.ravel() ** 2, (0.0, 1.15), (0.065, 0.19))


def test_zero_swing_fails():
    voltage = np.linspace(0.3, 0.6, 121)
    with pytest.raises(fit.FitError, match="positive"):
        fit.fit1(voltage, voltage, 0.45, 0.0)
