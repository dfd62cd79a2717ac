"""Convex piecewise-linear fits (max of affine planes) in log space by linear programs."""

import numpy as np
from scipy.optimize import linprog
from scipy.sparse import coo_matrix, vstack


class FitError(Exception):
    pass


class MaxAffine:
    """f(x) = max_k (a_k . x + b_k), with the worst relative error seen on its data."""

    def __init__(self, slopes, offsets, worst_error=0.0, kind="convex"):
        self.slopes = np.atleast_2d(np.asarray(slopes, dtype=float))
        self.offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
        self.worst_error = worst_error
        self.kind = kind

    def __call__(self, points):
        points = np.atleast_2d(points)
        return np.max(points @ self.slopes.T + self.offsets, axis=1)

    def __len__(self):
        return len(self.offsets)


def relative_error(fitted, data):
    return np.exp(fitted - data) - 1.0


def _plane_lp(points, values, chosen, upper, slope_limit):
    """Fit values at the chosen points and one plane through each, every plane below the others' values."""
    count = len(chosen)
    dim = points.shape[1]
    x = points[chosen]
    z = values[chosen]

    # variable layout: y (count), g (count*dim), and for the two-sided fit e (count) with e >= |y - z|
    size = count + count * dim + (0 if upper else count)

    # convexity: y_i + g_i . (x_j - x_i) <= y_j
    first, second = np.nonzero(~np.eye(count, dtype=bool))
    pairs = len(first)
    delta = x[second] - x[first]
    row_index = np.repeat(np.arange(pairs), 2 + dim)
    column_index = np.column_stack([first, second] + [count + first * dim + k for k in range(dim)]).ravel()
    entries = np.column_stack([np.ones(pairs), -np.ones(pairs), delta]).ravel()
    convexity = coo_matrix((entries, (row_index, column_index)), shape=(pairs, size))
    blocks = [convexity]
    bound = [np.zeros(pairs)]

    cost = np.zeros(size)
    bounds = [(None, None)] * count + [(-slope_limit, slope_limit)] * (count * dim)
    if upper:
        bounds[:count] = [(value, None) for value in z]
        cost[:count] = 1.0
    else:
        offset = count + count * dim
        identity = np.arange(count)
        over = coo_matrix((np.concatenate([np.ones(count), -np.ones(count)]),
                           (np.concatenate([identity, identity]), np.concatenate([identity, offset + identity]))),
                          shape=(count, size))
        under = coo_matrix((np.concatenate([-np.ones(count), -np.ones(count)]),
                            (np.concatenate([identity, identity]), np.concatenate([identity, offset + identity]))),
                           shape=(count, size))
        blocks += [over, under]
        bound += [z, -z]
        bounds += [(0, None)] * count
        cost[offset:] = 1.0

    matrix = vstack(blocks).tocsr()
    result = linprog(cost, A_ub=matrix, b_ub=np.concatenate(bound), bounds=bounds, method="highs")
    if result.status != 0:
        raise FitError(f"linear program failed: {result.message}")
    y = result.x[:count]
    g = result.x[count:count + count * dim].reshape(count, dim)
    offsets = y - np.sum(g * x, axis=1)
    return g, offsets


def _prune(function, points):
    """Drop planes that are never the maximum on the data."""
    active = np.unique(np.argmax(points @ function.slopes.T + function.offsets, axis=1))
    return MaxAffine(function.slopes[active], function.offsets[active], function.worst_error, function.kind)


def fit_max_affine(points, values, upper=False, start=24, add=8, max_points=96, rounds=20,
                   tolerance=0.01, slope_limit=8.0, seed=1):
    """Fit a convex max-affine function to (points, values), both in log space.

    upper=True makes it an upper bound on every data point (all residuals >= 0).
    The linear program runs on a growing subset, refined each round with the worst points.
    """
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.ndim != 2 or len(points) != len(values) or len(values) < start:
        raise FitError("need a two-dimensional point array with one value a point")

    generator = np.random.default_rng(seed)
    chosen = list(generator.choice(len(values), size=start, replace=False))
    for column in range(points.shape[1]):
        chosen += [int(np.argmin(points[:, column])), int(np.argmax(points[:, column]))]
    chosen = list(dict.fromkeys(int(index) for index in chosen))

    best = None
    for _ in range(rounds):
        slopes, offsets = _plane_lp(points, values, chosen, upper, slope_limit)
        function = MaxAffine(slopes, offsets, kind="upper" if upper else "convex")
        residual = function(points) - values
        if upper:
            # Points outside the subset can still sit above the planes, so the whole fit is lifted
            # by the worst violation and is a bound on every point.
            score = np.where(residual < 0, -10.0 * residual, residual)
            lift = max(0.0, -float(residual.min()))
            function.offsets = function.offsets + lift
            residual = residual + lift
        else:
            score = np.abs(residual)
        function.worst_error = float(np.max(np.abs(relative_error(residual, 0.0))))
        if best is None or function.worst_error < best.worst_error:
            best = function
        if function.worst_error <= tolerance or len(chosen) >= max_points:
            break
        order = np.argsort(-score)
        fresh = [int(index) for index in order if int(index) not in chosen][:add]
        if not fresh:
            break
        chosen += fresh

    return _prune(best, points)


def fit_monomial(points, values, upper=False, lower=False):
    """Single affine function in log space (a monomial): L1 fit, or a bound on every point."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    count, dim = points.shape
    design = np.hstack([points, np.ones((count, 1))])
    if upper or lower:
        sign = 1.0 if upper else -1.0
        cost = sign * design.sum(axis=0)
        result = linprog(cost, A_ub=-sign * design, b_ub=-sign * values,
                         bounds=[(None, None)] * (dim + 1), method="highs")
    else:
        cost = np.concatenate([np.zeros(dim + 1), np.ones(count)])
        identity = np.eye(count)
        matrix = np.vstack([np.hstack([design, -identity]), np.hstack([-design, -identity])])
        bound = np.concatenate([values, -values])
        result = linprog(cost, A_ub=matrix, b_ub=bound,
                         bounds=[(None, None)] * (dim + 1) + [(0, None)] * count, method="highs")
    if result.status != 0:
        raise FitError(f"linear program failed: {result.message}")
    slope = result.x[:dim]
    offset = result.x[dim]
    function = MaxAffine([slope], [offset], kind="upper" if upper else ("lower" if lower else "convex"))
    function.worst_error = float(np.max(np.abs(relative_error(function(points), values))))
    return function
