"""Vector fitting of sampled frequency responses with common poles, and a bound on the fit's gain."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np


class FitError(ValueError):
    """Samples or settings that can't be fitted."""


@dataclass(frozen=True)
class Rational:
    """H_i(s) = constant_i + sum_k residues_ik / (s - poles_k), plus the conjugate term for every complex pole.

    Complex poles are listed once, with a positive imaginary part. s is in rad/s.
    """

    poles: np.ndarray
    residues: np.ndarray
    constant: np.ndarray

    @property
    def order(self):
        """Number of poles, each conjugate counted."""
        return int(sum(1 if pole.imag == 0 else 2 for pole in self.poles))

    def __call__(self, frequency):
        """Responses (one a row) at `frequency` in Hz."""
        s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        return self.constant[:, None] + coefficients(self.residues, self.poles).dot(basis(s, self.poles).T)

    def response(self, index):
        """One response as a Rational of its own."""
        return Rational(self.poles, self.residues[index:index + 1], self.constant[index:index + 1])


def basis(s, poles):
    """Real-coefficient partial fractions: 1/(s-p) for a real pole, two columns for a complex pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.stack(columns, axis=1)


def coefficients(residues, poles):
    """Real coefficients matching basis(): r for a real pole, (Re r, Im r) for a pair."""
    rows = []
    for row in np.atleast_2d(residues):
        values = []
        for residue, pole in zip(row, poles):
            values.extend([residue.real] if pole.imag == 0 else [residue.real, residue.imag])
        rows.append(values)
    return np.array(rows)


def residues_from(values, poles):
    """Inverse of coefficients() for one row."""
    residues = []
    k = 0
    for pole in poles:
        if pole.imag == 0:
            residues.append(complex(values[k]))
            k += 1
        else:
            residues.append(complex(values[k], values[k + 1]))
            k += 2
    return np.array(residues)


def state_matrix(poles):
    """Real block-diagonal A and input vector b whose c.(sI - A)^-1 b reproduces basis() with coefficients c."""
    size = sum(1 if pole.imag == 0 else 2 for pole in poles)
    a = np.zeros((size, size))
    b = np.zeros(size)
    k = 0
    for pole in poles:
        if pole.imag == 0:
            a[k, k] = pole.real
            b[k] = 1
            k += 1
        else:
            a[k:k + 2, k:k + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            b[k] = 2
            k += 2
    return a, b


def split_poles(values):
    """Eigenvalues of a real matrix as the Rational's pole list, unstable ones mirrored into the left half-plane."""
    values = np.asarray(values, dtype=complex)
    real = np.abs(values.imag) <= 1e-9 * np.abs(values)
    poles = [complex(-abs(value.real), 0) for value in values[real]]
    upper = values[~real & (values.imag > 0)]
    poles += [complex(-abs(value.real), value.imag) for value in upper]
    return np.array(sorted(poles, key=abs))


def starting_poles(lowest, highest, order):
    """Lightly damped complex pairs spaced evenly in log f (Hz), the usual start of vector fitting."""
    if order < 2 or order % 2:
        raise FitError(f"the starting order must be even and at least 2, got {order!r}")
    beta = 2 * np.pi * np.geomspace(lowest, highest, order // 2)
    return -beta / 100 + 1j * beta


def checked_samples(frequency, data, weight):
    frequency = np.asarray(frequency, dtype=float)
    data = np.atleast_2d(np.asarray(data, dtype=complex))
    if frequency.ndim != 1 or frequency.size < 4:
        raise FitError("need a 1-D frequency grid of at least 4 points")
    if data.shape[1] != frequency.size:
        raise FitError(f"{data.shape[1]} samples for {frequency.size} frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(data))):
        raise FitError("frequencies and samples must be finite")
    if np.any(frequency < 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies must be non-negative and rising")
    weight = np.ones(data.shape) if weight is None else np.broadcast_to(np.asarray(weight, dtype=float), data.shape)
    if not np.all(np.isfinite(weight)) or np.any(weight <= 0):
        raise FitError("weights must be positive and finite")
    return frequency, data, weight


def real_rows(matrix):
    return np.vstack([matrix.real, matrix.imag])


def scaled_lstsq(matrix, goal):
    """Least squares with the columns scaled to unit norm first, for conditioning."""
    scale = np.linalg.norm(matrix, axis=0)
    scale[scale == 0] = 1
    solution, *_ = np.linalg.lstsq(matrix / scale, goal, rcond=None)
    return solution / scale


def relocate(s, data, weight, poles):
    """One relaxed vector-fitting step: the zeros of the weighting function sigma become the new poles."""
    phi = basis(s, poles)
    count, order = phi.shape
    responses = data.shape[0]
    size = responses * (order + 1) + order + 1
    blocks = []
    for index in range(responses):
        w = weight[index][:, None]
        block = np.zeros((count, size), dtype=complex)
        start = index * (order + 1)
        block[:, start:start + order] = w * phi
        block[:, start + order] = w[:, 0]
        block[:, -order - 1:-1] = -w * data[index][:, None] * phi
        block[:, -1] = -w[:, 0] * data[index]
        blocks.append(block)
    matrix = real_rows(np.vstack(blocks))
    goal = np.zeros(matrix.shape[0])

    # Relaxation: the mean of sigma is held at 1 instead of its constant
    scale = np.linalg.norm(weight * data) / count
    row = np.zeros(size)
    row[-order - 1:-1] = scale * phi.sum(axis=0).real
    row[-1] = scale * count
    matrix = np.vstack([matrix, row])
    goal = np.append(goal, scale * count)

    solution = scaled_lstsq(matrix, goal)
    sigma, sigma_constant = solution[-order - 1:-1], solution[-1]
    if abs(sigma_constant) < 1e-8:
        sigma_constant = np.copysign(1e-8, sigma_constant)
    a, b = state_matrix(poles)
    return split_poles(np.linalg.eigvals(a - np.outer(b, sigma) / sigma_constant))


def fit_residues(s, data, weight, poles):
    """Residues and constants of every response for fixed poles."""
    phi = basis(s, poles)
    order = phi.shape[1]
    residues = []
    constant = []
    for row, w in zip(data, weight):
        matrix = real_rows(np.hstack([phi, np.ones((len(s), 1))]) * w[:, None])
        solution = scaled_lstsq(matrix, np.concatenate([(w * row).real, (w * row).imag]))
        residues.append(residues_from(solution[:order], poles))
        constant.append(solution[order])
    return Rational(poles, np.array(residues), np.array(constant))


def vector_fit(frequency, data, order, weight=None, iterations=20, lowest=None):
    """Common-pole rational fit of responses sampled at `frequency` (Hz), by relaxed vector fitting.

    data holds one response a row. weight (same shape, or broadcast) scales each sample's error.
    The fit starts from order/2 complex pairs between `lowest` (default: the first non-zero
    frequency) and the highest frequency, and every pole is kept stable.
    """
    frequency, data, weight = checked_samples(frequency, data, weight)
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)) or not 2 <= order < frequency.size:
        raise FitError(f"order must be an integer from 2 to {frequency.size - 1}, got {order!r}")
    if isinstance(iterations, bool) or not isinstance(iterations, (int, np.integer)) or iterations < 1:
        raise FitError(f"iterations must be a positive integer, got {iterations!r}")
    if lowest is None:
        lowest = frequency[frequency > 0][0]
    poles = starting_poles(lowest, frequency[-1], order - order % 2)
    if order % 2:
        poles = np.append(poles, -2 * np.pi * frequency[-1] + 0j)

    s = 2j * np.pi * frequency
    for _ in range(iterations):
        poles = relocate(s, data, weight, poles)
    return fit_residues(s, data, weight, poles)


def peak_gain(model, frequency):
    """Largest |H| over the grid and at infinite frequency, for a single response."""
    return max(np.max(np.abs(model(frequency)[0])), abs(model.constant[0]))


def enforce_bound(model, frequency, fit_frequency, fit_weight, bound, rounds=30):
    """Perturb a single response's residues and constant until |H| <= bound on `frequency` and at infinity.

    Each round finds the local maxima above the bound, asks the linearised gain there to
    come down to the bound, and takes the smallest weighted change of H on the fitting grid
    that does it. Returns the new model; fails if the rounds run out.
    """
    if model.residues.shape[0] != 1:
        raise FitError("the bound is enforced on one response at a time")
    frequency = np.asarray(frequency, dtype=float)
    s_check = 2j * np.pi * frequency
    phi_check = np.hstack([basis(s_check, model.poles), np.ones((len(frequency), 1))])
    phi_fit = np.hstack([basis(2j * np.pi * np.asarray(fit_frequency, dtype=float), model.poles),
                         np.ones((len(fit_frequency), 1))])
    objective = real_rows(phi_fit * np.asarray(fit_weight, dtype=float)[:, None])
    normal = objective.T @ objective
    values = np.append(coefficients(model.residues, model.poles)[0], model.constant[0])

    for _ in range(rounds):
        response = phi_check @ values
        gain = np.abs(response)
        above = (gain > bound) & (gain >= np.roll(gain, 1)) & (gain >= np.roll(gain, -1))
        above[0] = gain[0] > bound and gain[0] >= gain[1]
        above[-1] = gain[-1] > bound and gain[-1] >= gain[-2]
        rows = [(np.conj(response[k]) / gain[k] * phi_check[k]).real for k in np.flatnonzero(above)]
        goals = [bound * (1 - 1e-6) - gain[k] for k in np.flatnonzero(above)]
        if abs(values[-1]) > bound:
            row = np.zeros_like(values)
            row[-1] = np.sign(values[-1])
            rows.append(row)
            goals.append(bound * (1 - 1e-6) - abs(values[-1]))
        if not rows:
            return Rational(model.poles, residues_from(values[:-1], model.poles)[None, :], values[-1:].copy())

        constraints = np.array(rows)
        size = len(values)
        system = np.block([[normal, constraints.T], [constraints, np.zeros((len(rows), len(rows)))]])
        step = np.linalg.lstsq(system, np.concatenate([np.zeros(size), goals]), rcond=None)[0][:size]
        values = values + step
    raise FitError(f"gain still above {bound:g} after {rounds} rounds")
