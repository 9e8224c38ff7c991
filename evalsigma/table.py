import numpy as np


class TableError(ValueError):
    pass


def axis(values, name="index"):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise TableError(f"{name} is not a list of numbers: {values!r}") from error
    if array.ndim != 1 or array.size == 0:
        raise TableError(f"{name} must be a non-empty list of numbers, not {values!r}")
    if not np.all(np.isfinite(array)):
        raise TableError(f"{name} holds NaN or infinite values: {array.tolist()}")
    if np.any(np.diff(array) <= 0):
        raise TableError(f"{name} is not strictly increasing: {array.tolist()}")
    return array


def check(index_1, index_2, values, name="table"):
    """The two indexes and the values as arrays, after checking order, shape and finiteness."""
    first = axis(index_1, f"{name} index_1")
    second = axis(index_2, f"{name} index_2")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise TableError(f"{name} values are not a table of numbers") from error
    if array.shape != (first.size, second.size):
        raise TableError(f"{name} values have shape {array.shape}, "
                         f"the indexes need ({first.size}, {second.size})")
    if not np.all(np.isfinite(array)):
        raise TableError(f"{name} values hold NaN or infinite entries")
    return first, second, array


def _interval(axis, x):
    """Lower point of the interval that serves x and the fraction along it.

    Outside the axis the first or last interval is used with a fraction below 0 or
    above 1, which extrapolates linearly as OpenSTA does.
    """
    if axis.size == 1:
        return 0, 0.0
    lower = int(np.searchsorted(axis, x, side="right")) - 1
    lower = min(max(lower, 0), axis.size - 2)
    return lower, (x - axis[lower]) / (axis[lower + 1] - axis[lower])


def bilinear(index_1, index_2, values, x1, x2):
    """Value at (x1, x2) of a table with index_1 along rows and index_2 along columns."""
    first, second, table = check(index_1, index_2, values)
    if not (np.isfinite(x1) and np.isfinite(x2)):
        raise TableError(f"cannot interpolate at ({x1}, {x2})")
    row, u = _interval(first, float(x1))
    column, v = _interval(second, float(x2))
    next_row = min(row + 1, first.size - 1)
    next_column = min(column + 1, second.size - 1)
    return float((1 - u) * (1 - v) * table[row, column]
                 + u * (1 - v) * table[next_row, column]
                 + (1 - u) * v * table[row, next_column]
                 + u * v * table[next_row, next_column])
