from dataclasses import dataclass

import numpy as np

ORDER = 7
COVERAGE = 0.9


class FitError(ValueError):
    pass


@dataclass
class Polynomial:
    """Current as a power series in one voltage about the operating point.

    coefficients[k] multiplies (v - center)^k, so g3 is the cubic term itself
    (a third of a half of the third derivative), as in the distortion literature.
    """
    center: float
    swing: float
    coefficients: np.ndarray
    residual: float

    @property
    def g1(self):
        return self.coefficients[1]

    @property
    def g2(self):
        return self.coefficients[2]

    @property
    def g3(self):
        return self.coefficients[3]

    def __call__(self, deviation):
        return np.polynomial.polynomial.polyval(deviation, self.coefficients)

    def nonlinear(self, deviation):
        """The terms of second order and above, the current that the AC analysis leaves out."""
        return np.polynomial.polynomial.polyval(deviation, np.concatenate([[0, 0], self.coefficients[2:]]))

    def __add__(self, other):
        """Sum of two series in the same deviation; the center and swing of the first are kept."""
        size = max(self.coefficients.size, other.coefficients.size)
        total = np.zeros(size)
        total[:self.coefficients.size] += self.coefficients
        total[:other.coefficients.size] += other.coefficients
        return Polynomial(self.center, self.swing, total, max(self.residual, other.residual))

    def integral(self):
        """Series of the integral from the center, a charge from a capacitance."""
        coefficients = np.concatenate([[0.0], self.coefficients / np.arange(1, self.coefficients.size + 1)])
        return Polynomial(self.center, self.swing, coefficients, self.residual)


@dataclass
class Polynomial2:
    """Current as a power series in two voltages, coefficients[a, b] for u^a w^b, a + b <= order."""
    centers: tuple
    swings: tuple
    coefficients: np.ndarray
    residual: float

    def term(self, a, b):
        return self.coefficients[a, b]

    def __call__(self, first, second):
        return np.polynomial.polynomial.polyval2d(first, second, self.coefficients)

    def nonlinear(self, first, second):
        table = self.coefficients.copy()
        table[0, 0] = table[1, 0] = table[0, 1] = 0
        return np.polynomial.polynomial.polyval2d(first, second, table)

    def along(self, ratio_first, ratio_second):
        """One-variable series for u = ratio_first t and w = ratio_second t."""
        order = self.coefficients.shape[0] - 1
        series = np.zeros(order + 1)
        for a in range(order + 1):
            for b in range(order + 1 - a):
                series[a + b] += self.coefficients[a, b] * ratio_first ** a * ratio_second ** b
        return series


# CHECKS
def _points(*columns):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if any(array.ndim != 1 for array in arrays) or len({array.size for array in arrays}) != 1:
        raise FitError("sweep columns differ in length or shape")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise FitError("sweep holds a non-finite value")
    return arrays


def _window(voltage, center, swing, name):
    if not swing > 0:
        raise FitError(f"swing of {name} must be positive")
    deviation = voltage - center
    inside = np.abs(deviation) <= swing * (1 + 1e-9)
    if deviation.min() > -COVERAGE * swing or deviation.max() < COVERAGE * swing:
        raise FitError(f"sweep of {name} covers {deviation.min():+.4g} to {deviation.max():+.4g} V "
                       f"about {center:.4g} V, not the swing of {swing:.4g} V")
    return inside


def _solve(design, current, name):
    if design.shape[0] < design.shape[1] + 3:
        raise FitError(f"{design.shape[0]} points for {design.shape[1]} terms of {name}")
    solution, _, rank, _ = np.linalg.lstsq(design, current, rcond=None)
    if rank < design.shape[1]:
        raise FitError(f"sweep of {name} does not determine every term")
    scale = max(np.max(np.abs(current)), 1e-300)
    residual = float(np.sqrt(np.mean((design @ solution - current) ** 2)) / scale)
    return solution, residual


# FITS
def fit1(voltage, current, center, swing, order=ORDER, name="device"):
    """Least-squares power series of current over center +- swing."""
    voltage, current = _points(voltage, current)
    inside = _window(voltage, center, swing, name)
    scaled = (voltage[inside] - center) / swing
    design = np.vander(scaled, order + 1, increasing=True)
    solution, residual = _solve(design, current[inside], name)
    coefficients = solution / swing ** np.arange(order + 1)
    return Polynomial(center, swing, coefficients, residual)


def fit2(first, second, current, centers, swings, order=ORDER, name="device", first_order=None):
    """Least-squares power series of current in two voltages over a rectangle of swings.

    first_order caps the power of the first voltage, for a device whose first voltage
    swings over a few sweep steps only.
    """
    first, second, current = _points(first, second, current)
    inside = _window(first, centers[0], swings[0], name + " first voltage")
    inside &= _window(second, centers[1], swings[1], name + " second voltage")
    u = (first[inside] - centers[0]) / swings[0]
    w = (second[inside] - centers[1]) / swings[1]
    cap = order if first_order is None else first_order
    terms = [(a, b) for a in range(min(order, cap) + 1) for b in range(order + 1 - a)]
    design = np.column_stack([u ** a * w ** b for a, b in terms])
    solution, residual = _solve(design, current[inside], name)
    coefficients = np.zeros((order + 1, order + 1))
    for (a, b), value in zip(terms, solution):
        coefficients[a, b] = value / (swings[0] ** a * swings[1] ** b)
    return Polynomial2(tuple(centers), tuple(swings), coefficients, residual)

