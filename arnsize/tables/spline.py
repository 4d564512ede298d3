"""Bicubic interpolating splines of the tables"""

import numpy as np
from scipy.interpolate import BSpline

DEGREE = 3


def knots(grid):
    """Knots of the cubic spline that interpolates on a grid, with the not-a-knot ends that FITPACK's
    regrid chooses at zero smoothing."""
    grid = np.asarray(grid, dtype=float)
    if grid.size < DEGREE + 1:
        raise ValueError(f"a cubic spline needs at least {DEGREE + 1} grid points, not {grid.size}")
    return np.concatenate([[grid[0]] * (DEGREE + 1), grid[2:-2], [grid[-1]] * (DEGREE + 1)])


def _inverse(grid, knot):
    """Inverse of the collocation matrix of a grid."""
    return np.linalg.inv(BSpline.design_matrix(np.asarray(grid, dtype=float), knot, DEGREE).toarray())


def coefficients(values, rows, columns):
    """Coefficients of the interpolating splines of values over their last two axes (rows, columns)."""
    row_inverse = _inverse(rows, knots(rows))
    column_inverse = _inverse(columns, knots(columns))
    size_rows, size_columns = values.shape[-2:]
    along_columns = values.reshape(-1, size_columns) @ column_inverse.T
    along_rows = np.swapaxes(along_columns.reshape(-1, size_rows, size_columns), 1, 2).reshape(-1, size_rows)
    along_rows = along_rows @ row_inverse.T
    return np.swapaxes(along_rows.reshape(-1, size_columns, size_rows), 1, 2).reshape(values.shape)


def basis(knot, points):
    """Index of the first of the four cubic B-splines that are nonzero at each point, their values and their
    derivatives along a last axis of four; points of any shape, and outside the knots read at the nearest end,
    as FITPACK reads them."""
    points = np.clip(np.asarray(points, dtype=float), knot[DEGREE], knot[-DEGREE - 1])
    interval = np.clip(np.searchsorted(knot, points, side="right") - 1, DEGREE, knot.size - DEGREE - 2)

    # de Boor's recursion, unrolled for the cubic
    left1, left2, left3 = points - knot[interval], points - knot[interval - 1], points - knot[interval - 2]
    right1, right2, right3 = knot[interval + 1] - points, knot[interval + 2] - points, knot[interval + 3] - points
    term = 1.0 / (right1 + left1)
    linear0, linear1 = right1 * term, left1 * term
    term = linear0 / (right1 + left2)
    quadratic0, saved = right1 * term, left2 * term
    term = linear1 / (right2 + left1)
    quadratic1, quadratic2 = saved + right2 * term, left1 * term
    first_term = quadratic0 / (right1 + left3)
    second_term = quadratic1 / (right2 + left2)
    third_term = quadratic2 / (right3 + left1)
    values = np.stack([right1 * first_term, left3 * first_term + right2 * second_term,
                       left2 * second_term + right3 * third_term, left1 * third_term], axis=-1)

    # the derivative, from the same quotients of the quadratic B-splines
    slopes = DEGREE * np.stack([-first_term, first_term - second_term, second_term - third_term, third_term],
                               axis=-1)
    return interval - DEGREE, values, slopes
