"""A small geometric-program modeller in log variables, solved by a sequence of linear programs.

Posynomial constraints become log-sum-exp constraints, and every use of a max-affine fit gets an
epigraph variable with one linear inequality per plane, so the whole program is convex.
"""

import math

import numpy as np
from scipy.optimize import linprog


class ProgramError(Exception):
    pass


class Posynomial:
    """Sum of c * exp(e . x), kept as a list of (log c, {index: exponent})."""

    def __init__(self, terms):
        self.terms = terms

    @classmethod
    def constant(cls, value):
        if value <= 0:
            raise ProgramError("posynomial coefficients must be positive")
        return cls([(math.log(value), {})])

    def __add__(self, other):
        other = other if isinstance(other, Posynomial) else Posynomial.constant(other)
        return Posynomial(self.terms + other.terms)

    __radd__ = __add__

    def __mul__(self, other):
        if not isinstance(other, Posynomial):
            other = Posynomial.constant(other)
        terms = []
        for left_log, left in self.terms:
            for right_log, right in other.terms:
                exponents = dict(left)
                for index, power in right.items():
                    exponents[index] = exponents.get(index, 0.0) + power
                terms.append((left_log + right_log, exponents))
        return Posynomial(terms)

    __rmul__ = __mul__

    def __pow__(self, power):
        if len(self.terms) != 1:
            raise ProgramError("only a monomial can be raised to a power")
        log_coefficient, exponents = self.terms[0]
        return Posynomial([(log_coefficient * power, {i: e * power for i, e in exponents.items()})])

    def __truediv__(self, other):
        other = other if isinstance(other, Posynomial) else Posynomial.constant(other)
        return self * other ** -1

    def __rtruediv__(self, other):
        return Posynomial.constant(other) * self ** -1

    def arrays(self, size):
        logs = np.array([term[0] for term in self.terms])
        exponents = np.zeros((len(self.terms), size))
        for row, (_, powers) in enumerate(self.terms):
            for index, power in powers.items():
                exponents[row, index] += power
        return logs, exponents

    def value(self, x):
        logs, exponents = self.arrays(len(x))
        return float(np.sum(np.exp(logs + exponents @ x)))


class Program:
    def __init__(self):
        self.names = []
        self.lower = []
        self.upper = []
        self.start = []
        self.linear = []  # (coefficients {index: a}, bound): sum a x <= bound
        self.constraints = []  # (name, posynomial) with posynomial <= 1

    def variable(self, name, low, high, start=None):
        """A positive variable between low and high; its log is what the solver sees."""
        if name in self.names:
            raise ProgramError(f"variable {name} defined twice")
        self.names.append(name)
        self.lower.append(math.log(low))
        self.upper.append(math.log(high))
        self.start.append(math.log(start if start is not None else math.sqrt(low * high)))
        return Posynomial([(0.0, {len(self.names) - 1: 1.0})])

    def index(self, name):
        return self.names.index(name)

    def fix(self, name, value):
        index = self.index(name)
        self.lower[index] = self.upper[index] = self.start[index] = math.log(value)

    def add(self, name, posynomial):
        self.constraints.append((name, posynomial))

    def log_of(self, monomial):
        """Affine form of the log of a monomial: ({index: coefficient}, constant)."""
        if len(monomial.terms) != 1:
            raise ProgramError("log of a posynomial with more than one term")
        log_coefficient, exponents = monomial.terms[0]
        return dict(exponents), log_coefficient

    def fitted(self, name, function, inputs, start=None):
        """exp(t) with t >= every plane of a max-affine fit at the given monomial inputs."""
        forms = [self.log_of(monomial) for monomial in inputs]
        t = self.variable(name, 1e-6, 1e6, start)
        t_index = len(self.names) - 1
        for slope, offset in zip(function.slopes, function.offsets):
            coefficients = {t_index: -1.0}
            constant = offset
            for weight, (form, form_constant) in zip(slope, forms):
                constant += weight * form_constant
                for index, value in form.items():
                    coefficients[index] = coefficients.get(index, 0.0) + weight * value
            self.linear.append((coefficients, -constant))
        return t

    def solve(self, objective, iterations=2000, tolerance=1e-7):
        """Minimize the log of a posynomial objective by cutting planes (Kelley's method).

        Each round solves a linear program over the fit planes and the cuts so far, then cuts off
        the solution with a tangent of every violated log-sum-exp constraint. The programs are
        convex, so the cuts never remove a feasible point and the bound only rises.
        """
        size = len(self.names)
        lower = np.array(self.lower)
        upper = np.array(self.upper)

        posynomials = [posynomial.arrays(size + 1) for _, posynomial in self.constraints]
        # epigraph of the objective: log objective <= s, with s the last variable
        logs, exponents = objective.arrays(size + 1)
        exponents[:, size] -= 1.0
        posynomials.append((logs, exponents))
        span = 200.0
        bounds = list(zip(lower, upper)) + [(-span, span)]
        cost = np.zeros(size + 1)
        cost[size] = 1.0

        rows = [np.zeros(size + 1) for _ in self.linear]
        limits = []
        for row, (coefficients, value) in zip(rows, self.linear):
            for index, weight in coefficients.items():
                row[index] += weight
            limits.append(value)

        def lse(logs, exponents, x):
            terms = logs + exponents @ x
            peak = terms.max()
            weights = np.exp(terms - peak)
            total = weights.sum()
            return peak + math.log(total), (weights / total) @ exponents

        x = None
        worst = math.inf
        status = "iteration limit"
        for _ in range(iterations):
            result = linprog(cost, A_ub=np.array(rows) if rows else None,
                             b_ub=np.array(limits) if limits else None, bounds=bounds, method="highs")
            if result.status != 0:
                status = f"infeasible ({result.message})"
                x = None
                break
            x = result.x
            worst = -math.inf
            for logs, exponents in posynomials:
                value, gradient = lse(logs, exponents, x)
                worst = max(worst, value)
                if value > tolerance:
                    rows.append(gradient)
                    limits.append(float(gradient @ x - value))
            if worst <= tolerance:
                status = "optimal"
                break

        if x is None:
            return {"values": {}, "objective": math.inf, "feasible": False, "message": status,
                    "slack": {}, "x": None}
        values = {name: math.exp(value) for name, value in zip(self.names, x[:size])}
        slack = {name: float(-lse(*posynomial.arrays(size + 1), x)[0]) for name, posynomial in self.constraints}
        return {"values": values, "objective": float(x[size]), "feasible": status == "optimal",
                "message": status, "slack": slack, "x": x[:size]}
