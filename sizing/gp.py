# ----------------------------------------------------------------------------
# gp.py  geometric-program solver in log variables
# ----------------------------------------------------------------------------
import dataclasses
import math

import numpy as np
import scipy.optimize


class Posynomial:
    """Sum of terms c * prod(x ** a), with c > 0."""

    def __init__(self, terms):
        self.terms = [(float(c), dict(exponents)) for c, exponents in terms]
        if any(c <= 0 for c, _ in self.terms):
            raise ValueError("posynomial coefficients must be positive")

    @classmethod
    def variable(cls, name):
        return cls([(1.0, {name: 1.0})])

    @classmethod
    def constant(cls, value):
        return cls([(value, {})])

    @staticmethod
    def lift(other):
        return other if isinstance(other, Posynomial) else Posynomial.constant(other)

    def is_monomial(self):
        return len(self.terms) == 1

    def __add__(self, other):
        return Posynomial(self.terms + Posynomial.lift(other).terms)

    __radd__ = __add__

    def __mul__(self, other):
        other = Posynomial.lift(other)
        terms = []
        for c1, e1 in self.terms:
            for c2, e2 in other.terms:
                exponents = dict(e1)
                for name, power in e2.items():
                    exponents[name] = exponents.get(name, 0.0) + power
                terms.append((c1 * c2, exponents))
        return Posynomial(terms)

    __rmul__ = __mul__

    def __pow__(self, power):
        if not self.is_monomial():
            raise ValueError("only a monomial can take a real power")
        c, exponents = self.terms[0]
        return Posynomial([(c ** power, {k: v * power for k, v in exponents.items()})])

    def __truediv__(self, other):
        return self * Posynomial.lift(other) ** -1.0

    def __rtruediv__(self, other):
        return Posynomial.lift(other) * self ** -1.0

    def __call__(self, values):
        total = 0.0
        for c, exponents in self.terms:
            term = c
            for name, power in exponents.items():
                term *= values[name] ** power
            total += term
        return total


@dataclasses.dataclass
class Result:
    values: dict
    objective: float
    feasible: bool
    worst: float
    constraints: dict
    starts: int
    successes: int


def solve(objective, constraints, bounds, starts=16, seed=1, tolerance=1e-6,
          max_iterations=400, initial=None):
    """Minimise objective subject to f(x) <= 1 for every (name, f).

    objective and each f take a dict of positive values. bounds maps every
    variable to (low, high). The search runs in log variables from a fixed
    set of seeded starting points and returns the best feasible end point,
    or the least infeasible one if none is feasible.
    """
    names = list(bounds)
    low = np.array([math.log(bounds[n][0]) for n in names])
    high = np.array([math.log(bounds[n][1]) for n in names])
    constraint_list = list(constraints.items()) if isinstance(constraints, dict) else list(constraints)

    def values_of(y):
        return {n: math.exp(v) for n, v in zip(names, y)}

    def log_objective(y):
        value = objective(values_of(y))
        return math.log(value) if value > 0 else -1e3

    def margins(y):
        values = values_of(y)
        out = []
        for _, function in constraint_list:
            value = function(values)
            out.append(-math.log(value) if value > 0 else 50.0)
        return np.array(out)

    rng = np.random.default_rng(seed)
    points = []
    if initial is not None:
        points.append(np.array([math.log(initial[n]) for n in names]))
    points += [low + (high - low) * rng.uniform(0.2, 0.8, size=len(names)) for _ in range(starts)]

    best = None
    successes = 0
    for point in points:
        outcome = scipy.optimize.minimize(
            log_objective, np.clip(point, low, high), method="SLSQP",
            bounds=list(zip(low, high)),
            constraints=[{"type": "ineq", "fun": margins}],
            options={"maxiter": max_iterations, "ftol": 1e-10})
        y = np.clip(outcome.x, low, high)
        worst = float(-np.min(margins(y))) if constraint_list else -1.0
        feasible = worst <= tolerance
        successes += int(feasible)
        score = (0 if feasible else 1, log_objective(y) if feasible else worst)
        if best is None or score < best[0]:
            best = (score, y, worst, feasible)

    _, y, worst, feasible = best

    # No start reached a feasible point, so minimise the largest violation
    # instead; the point returned then shows by how much each limit is missed.
    if not feasible and constraint_list:
        lifted = scipy.optimize.minimize(
            lambda z: z[-1], np.append(y, worst), method="SLSQP",
            bounds=list(zip(low, high)) + [(-1.0, max(worst, 1.0) * 2)],
            constraints=[{"type": "ineq", "fun": lambda z: margins(z[:-1]) + z[-1]}],
            options={"maxiter": max_iterations, "ftol": 1e-12})
        candidate = np.clip(lifted.x[:-1], low, high)
        candidate_worst = float(-np.min(margins(candidate)))
        if candidate_worst <= tolerance:
            polished = scipy.optimize.minimize(
                log_objective, candidate, method="SLSQP", bounds=list(zip(low, high)),
                constraints=[{"type": "ineq", "fun": margins}],
                options={"maxiter": max_iterations, "ftol": 1e-10})
            polished_y = np.clip(polished.x, low, high)
            if -np.min(margins(polished_y)) <= tolerance:
                candidate = polished_y
            candidate_worst = float(-np.min(margins(candidate)))
        if candidate_worst < worst:
            y, worst, feasible = candidate, candidate_worst, candidate_worst <= tolerance

    values = values_of(y)
    report = {name: function(values) for name, function in constraint_list}
    return Result(values, objective(values), feasible, worst, report, len(points), successes)
