# ----------------------------------------------------------------------
# fitting.py  Least-squares fits of the model's parameters
# ----------------------------------------------------------------------
import numpy as np


class FitError(Exception):
    pass


def least_squares(residual, start, scale=None, iterations=200, tolerance=1e-12):
    """Parameters that minimise the sum of squares of residual(p), by Levenberg-Marquardt.

    scale gives each parameter's size, so that the steps are well conditioned.
    """
    start = np.asarray(start, dtype=float)
    scale = np.abs(np.asarray(scale if scale is not None else np.where(start != 0, start, 1.0), dtype=float))
    unit = start / scale

    def of_unit(u):
        return np.asarray(residual(u * scale), dtype=float)

    error = of_unit(unit)
    if not np.all(np.isfinite(error)):
        raise FitError("the residual is not finite at the start")
    cost = error @ error
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((error.size, unit.size))
        for index in range(unit.size):
            step = 1e-6 * max(1.0, abs(unit[index]))
            moved = unit.copy()
            moved[index] += step
            jacobian[:, index] = (of_unit(moved) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        for _ in range(30):
            system = normal + damping * np.diag(np.diag(normal) + 1e-30)
            try:
                change = -np.linalg.solve(system, gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = unit + change
            trial_error = of_unit(trial)
            trial_cost = trial_error @ trial_error if np.all(np.isfinite(trial_error)) else np.inf
            if trial_cost < cost:
                done = cost - trial_cost <= tolerance * max(cost, 1e-300)
                unit, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 10, 1e-12)
                improved = True
                break
            damping *= 10
        if not improved or done:
            break
    return unit * scale


def polynomial(x, y, degree):
    """Coefficients c0, c1, ... of y = c0 + c1 x + ..., by least squares."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size <= degree:
        raise FitError(f"{x.size} points can't fix a polynomial of degree {degree}")
    return np.polynomial.polynomial.polyfit(x, y, degree)


def evaluate(coefficients, x):
    return np.polynomial.polynomial.polyval(x, coefficients)
