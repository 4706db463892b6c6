# ----------------------------------------------------------------------------
# gp.py  posynomials and a geometric-program solver
# ----------------------------------------------------------------------------
import dataclasses
import math

import numpy as np
import scipy.optimize
import scipy.special


class FormError(TypeError):
    """An expression that a geometric program cannot hold."""


def _key(exponents):
    return tuple(sorted((name, float(power)) for name, power in exponents.items() if power != 0))


# ----------------------------------------------------------------------------
# Posynomial
# ----------------------------------------------------------------------------
class Posynomial:
    """Sum of terms c * prod(x ** a) with every c > 0.

    Sums, products, positive constants and division by a monomial keep the
    form. A difference, a max or min, and a posynomial of more than one term
    in a denominator raise FormError.
    """

    __slots__ = ("terms",)

    def __init__(self, terms=()):
        merged = {}
        for coefficient, exponents in terms:
            coefficient = float(coefficient)
            if not coefficient > 0 or not math.isfinite(coefficient):
                raise FormError(f"posynomial coefficient {coefficient!r} is not positive and finite")
            key = _key(exponents)
            merged[key] = merged.get(key, 0.0) + coefficient
        if not merged:
            raise FormError("a posynomial needs at least one term")
        self.terms = merged

    @classmethod
    def variable(cls, name):
        return cls([(1.0, {name: 1.0})])

    @classmethod
    def constant(cls, value):
        return cls([(value, {})])

    @classmethod
    def monomial(cls, coefficient, exponents):
        return cls([(coefficient, exponents)])

    @staticmethod
    def lift(other):
        if isinstance(other, Posynomial):
            return other
        if isinstance(other, (int, float, np.floating, np.integer)):
            if not other > 0:
                raise FormError(f"{other!r} added or multiplied in is not positive")
            return Posynomial.constant(other)
        raise FormError(f"cannot combine a posynomial with {type(other).__name__}")

    def is_monomial(self):
        return len(self.terms) == 1

    @property
    def variables(self):
        return {name for key in self.terms for name, _ in key}

    def items(self):
        return [(c, dict(key)) for key, c in self.terms.items()]

    # arithmetic that keeps the form
    def __add__(self, other):
        return Posynomial(self.items() + Posynomial.lift(other).items())

    __radd__ = __add__

    def __mul__(self, other):
        other = Posynomial.lift(other)
        out = []
        for c1, e1 in self.items():
            for c2, e2 in other.items():
                exponents = dict(e1)
                for name, power in e2.items():
                    exponents[name] = exponents.get(name, 0.0) + power
                out.append((c1 * c2, exponents))
        return Posynomial(out)

    __rmul__ = __mul__

    def __pow__(self, power):
        if self.is_monomial():
            (c, exponents), = self.items()
            return Posynomial.monomial(c ** power, {k: v * power for k, v in exponents.items()})
        if isinstance(power, int) and power >= 1:
            out = self
            for _ in range(power - 1):
                out = out * self
            return out
        raise FormError(f"a posynomial of {len(self.terms)} terms cannot take the power {power}")

    def __truediv__(self, other):
        other = Posynomial.lift(other)
        if not other.is_monomial():
            raise FormError(f"posynomial of {len(other.terms)} terms in a denominator")
        return self * other ** -1.0

    def __rtruediv__(self, other):
        if not self.is_monomial():
            raise FormError(f"posynomial of {len(self.terms)} terms in a denominator")
        return Posynomial.lift(other) * self ** -1.0

    # operations that break the form
    def __sub__(self, other):
        raise FormError("a difference is not a posynomial")

    def __rsub__(self, other):
        raise FormError("a difference is not a posynomial")

    def __neg__(self):
        raise FormError("a negated posynomial is not a posynomial")

    def __lt__(self, other):
        raise FormError("max, min and ordering of posynomials are not posynomials")

    __gt__ = __lt__

    def __le__(self, other):
        return Constraint("", self / Posynomial.lift(other))

    def __ge__(self, other):
        return Constraint("", Posynomial.lift(other) / self)

    __hash__ = object.__hash__

    def __call__(self, values):
        total = 0.0
        for key, c in self.terms.items():
            term = c
            for name, power in key:
                term *= values[name] ** power
            total += term
        return total

    def __repr__(self):
        parts = []
        for c, exponents in self.items():
            factors = "".join(f"*{k}^{v:g}" for k, v in sorted(exponents.items()))
            parts.append(f"{c:.4g}{factors}")
        return " + ".join(parts)


def variable(name):
    return Posynomial.variable(name)


def monomial(coefficient, exponents):
    return Posynomial.monomial(coefficient, exponents)


def condense(posynomial, point):
    """Monomial lower bound of a posynomial that touches it at point.

    By the arithmetic-geometric mean inequality, sum(u_i) >= prod((u_i /
    w_i) ** w_i) for weights w_i summing to one, with equality when w_i =
    u_i / sum(u_i) at the point.
    """
    posynomial = Posynomial.lift(posynomial)
    if posynomial.is_monomial():
        return posynomial
    terms = posynomial.items()
    values = [Posynomial.monomial(c, e)(point) for c, e in terms]
    total = sum(values)
    out = None
    for (c, e), value in zip(terms, values):
        weight = value / total
        if weight < 1e-12:
            continue
        factor = (Posynomial.monomial(c, e) / weight) ** weight
        out = factor if out is None else out * factor
    return out


@dataclasses.dataclass
class Constraint:
    """posynomial <= 1, with a name for the report."""
    name: str
    posynomial: Posynomial

    def __post_init__(self):
        if not isinstance(self.posynomial, Posynomial):
            raise FormError(f"constraint {self.name!r} is not a posynomial")

    def named(self, name):
        return Constraint(name, self.posynomial)

    def __call__(self, values):
        return self.posynomial(values)


# ----------------------------------------------------------------------------
# Solver in log variables
# ----------------------------------------------------------------------------
class _Compiled:
    """log f(y) = logsumexp(A y + b) of one posynomial, with its gradient."""

    def __init__(self, posynomial, index):
        items = posynomial.items()
        self.matrix = np.zeros((len(items), len(index)))
        self.offset = np.empty(len(items))
        for row, (c, exponents) in enumerate(items):
            self.offset[row] = math.log(c)
            for name, power in exponents.items():
                self.matrix[row, index[name]] = power

    def value(self, y):
        return scipy.special.logsumexp(self.matrix @ y + self.offset)

    def gradient(self, y):
        z = self.matrix @ y + self.offset
        weights = np.exp(z - z.max())
        return (weights / weights.sum()) @ self.matrix


@dataclasses.dataclass
class Result:
    values: dict
    objective: float
    feasible: bool
    worst: float
    constraints: dict
    starts: int
    agreeing: int
    spread: float


def solve(objective, constraints, bounds, starts=4, seed=1, tolerance=1e-6, max_iterations=500, initial=None):
    """Minimise a posynomial subject to every constraint <= 1.

    The problem is convex in y = log x, so every start should reach the same
    optimum; the spread of the end objectives is returned as a check.
    """
    objective = Posynomial.lift(objective)
    for constraint in constraints:
        if not isinstance(constraint, Constraint):
            raise FormError(f"{constraint!r} is not a Constraint")
    names = sorted(bounds)
    index = {name: k for k, name in enumerate(names)}
    unknown = (objective.variables | set().union(*(c.posynomial.variables for c in constraints))) - set(index)
    if unknown:
        raise ValueError(f"variables without bounds: {sorted(unknown)}")
    low = np.log([bounds[n][0] for n in names])
    high = np.log([bounds[n][1] for n in names])
    goal = _Compiled(objective, index)
    compiled = [_Compiled(c.posynomial, index) for c in constraints]
    stacked = np.vstack([c.matrix for c in compiled]) if compiled else np.zeros((0, len(names)))
    offsets = np.concatenate([c.offset for c in compiled]) if compiled else np.zeros(0)
    rows = np.cumsum([0] + [c.matrix.shape[0] for c in compiled])

    starts_of = rows[:-1]
    counts = np.diff(rows)
    owner = np.repeat(np.arange(len(compiled)), counts)

    def margins(y):
        z = stacked @ y + offsets
        peak = np.maximum.reduceat(z, starts_of)
        return -(peak + np.log(np.add.reduceat(np.exp(z - peak[owner]), starts_of)))

    def margins_jacobian(y):
        z = stacked @ y + offsets
        peak = np.maximum.reduceat(z, starts_of)
        weights = np.exp(z - peak[owner])
        weights /= np.add.reduceat(weights, starts_of)[owner]
        out = np.zeros((len(compiled), len(names)))
        np.add.at(out, owner, weights[:, None] * stacked)
        return -out

    def run(start):
        outcome = scipy.optimize.minimize(
            goal.value, start, jac=goal.gradient, method="SLSQP",
            bounds=list(zip(low, high)),
            constraints=[{"type": "ineq", "fun": margins, "jac": margins_jacobian}] if compiled else [],
            options={"maxiter": max_iterations, "ftol": 1e-12})
        y = np.clip(outcome.x, low, high)
        worst = float(-margins(y).min()) if compiled else -1.0
        return y, worst

    rng = np.random.default_rng(seed)
    points = [low + (high - low) * rng.uniform(0.25, 0.75, size=len(names)) for _ in range(starts)]
    if initial is not None:
        points[0] = np.clip(np.log([initial.get(n, math.sqrt(bounds[n][0] * bounds[n][1])) for n in names]),
                            low, high)
    ends = []
    for point in points:
        y, worst = run(point)
        if worst > tolerance:
            y, worst = _least_violation(y, margins, margins_jacobian, low, high, max_iterations)
            if worst <= tolerance:
                y, worst = run(y)
        ends.append((worst > tolerance, goal.value(y) if worst <= tolerance else worst, y, worst))
    ends.sort(key=lambda end: (end[0], end[1]))
    _, _, y, worst = ends[0]
    feasible = worst <= tolerance
    good = [end for end in ends if not end[0]]
    spread = (max(e[1] for e in good) - min(e[1] for e in good)) if good else math.inf
    agreeing = sum(1 for e in good if e[1] - good[0][1] <= 1e-4)
    values = {n: float(math.exp(v)) for n, v in zip(names, y)}
    report = {c.name: c(values) for c in constraints}
    return Result(values, objective(values), feasible, worst, report, starts, agreeing, spread)


def _least_violation(y, margins, jacobian, low, high, max_iterations):
    """Lowest common violation t with every log constraint <= t."""
    start = np.append(y, max(-margins(y).min(), 0.0) + 0.1)
    outcome = scipy.optimize.minimize(
        lambda z: z[-1], start, jac=lambda z: np.eye(len(z))[-1], method="SLSQP",
        bounds=list(zip(low, high)) + [(-1.0, 1e3)],
        constraints=[{"type": "ineq", "fun": lambda z: margins(z[:-1]) + z[-1],
                      "jac": lambda z: np.hstack([jacobian(z[:-1]), np.ones((len(margins(z[:-1])), 1))])}],
        options={"maxiter": max_iterations, "ftol": 1e-12})
    candidate = np.clip(outcome.x[:-1], low, high)
    return candidate, float(-margins(candidate).min())
