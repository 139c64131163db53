"""Lookup tables, interpolated the way OpenSTA does it."""

from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from slate import kit
from slate.errors import SlateError

# rows, columns or midpoints that refinement may add to one axis of a table
MAX_ADDITIONS = 8


class TableError(SlateError):
    pass


def check_index(index, name="index"):
    """The index as a float array, refused unless finite and strictly increasing."""
    try:
        index = np.asarray(index, dtype=float)
    except (TypeError, ValueError) as error:
        raise TableError(f"{name} is not a list of numbers: {error}") from None
    if index.ndim != 1 or index.size == 0:
        raise TableError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(index)):
        raise TableError(f"{name} holds a value that is not finite: {index.tolist()}")
    if np.any(np.diff(index) <= 0):
        raise TableError(f"{name} is not strictly increasing: {index.tolist()}")
    return index


def check_values(values, shape, name="values"):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise TableError(f"{name} is not a table of numbers: {error}") from None
    if values.shape != shape:
        raise TableError(f"{name} has shape {values.shape}, the index gives {shape}")
    if not np.all(np.isfinite(values)):
        raise TableError(f"{name} holds a value that is not finite: {values.tolist()}")
    return values


def _interval(index, x):
    """Lower end of the interval used for x, clamped to the first and last interval."""
    if index.size == 1:
        return 0, 0.0
    lower = int(np.searchsorted(index, x, side="right")) - 1
    lower = min(max(lower, 0), index.size - 2)
    return lower, (x - index[lower]) / (index[lower + 1] - index[lower])


class Table1:
    def __init__(self, index, values):
        self.index = check_index(index, "index_1")
        self.values = check_values(values, self.index.shape)

    def __call__(self, x):
        # outside the grid the end interval's line is continued, as OpenSTA does
        lower, fraction = _interval(self.index, float(x))
        if self.index.size == 1:
            return float(self.values[0])
        return float((1 - fraction) * self.values[lower] + fraction * self.values[lower + 1])


class Table2:
    def __init__(self, index_1, index_2, values):
        self.index_1 = check_index(index_1, "index_1")
        self.index_2 = check_index(index_2, "index_2")
        self.values = check_values(values, (self.index_1.size, self.index_2.size))

    def __call__(self, x1, x2):
        row, fraction_1 = _interval(self.index_1, float(x1))
        column, fraction_2 = _interval(self.index_2, float(x2))
        next_row = min(row + 1, self.index_1.size - 1)
        next_column = min(column + 1, self.index_2.size - 1)
        corners = self.values
        return float(
            (1 - fraction_1) * (1 - fraction_2) * corners[row, column]
            + (1 - fraction_1) * fraction_2 * corners[row, next_column]
            + fraction_1 * (1 - fraction_2) * corners[next_row, column]
            + fraction_1 * fraction_2 * corners[next_row, next_column]
        )


def refine_candidates(index):
    """Midpoint of every interval."""
    index = check_index(index)
    return (index[:-1] + index[1:]) / 2


def unseen_points(index):
    """Points at 0.3 and 0.7 of every interval, in increasing order."""
    index = check_index(index)
    width = np.diff(index)
    points = np.column_stack((index[:-1] + 0.3 * width, index[:-1] + 0.7 * width))
    return points.ravel()


def unseen_points_2d(index_1, index_2):
    """Points off the grid in both axes that hit every interval of each axis at least twice.

    Interval k of index_1 is paired with interval k of index_2 at 0.3 and 0.7 of their widths,
    then at 0.7 and 0.3 with the longer axis taken in reverse (index_2 when both are as long).
    The shorter axis cycles in both passes. Each axis gets the same coordinates whichever of the
    two is named first, and the fractions differ between the passes, so no point repeats.
    """
    axes = []
    for index, name in ((index_1, "index_1"), (index_2, "index_2")):
        index = check_index(index, name)
        if index.size < 2:
            raise TableError(f"{name} has no interval to place an unseen point in: {index.tolist()}")
        axes.append((index[:-1], np.diff(index)))
    (lower_1, width_1), (lower_2, width_2) = axes
    count_1, count_2 = width_1.size, width_2.size
    steps = max(count_1, count_2)
    reverse_1 = count_1 > count_2

    points = []
    for fraction_1, fraction_2, second in ((0.3, 0.7, False), (0.7, 0.3, True)):
        for step in range(steps):
            interval_1 = step % count_1
            interval_2 = step % count_2
            if second and reverse_1:
                interval_1 = count_1 - 1 - interval_1
            elif second:
                interval_2 = count_2 - 1 - interval_2
            points.append((
                float(lower_1[interval_1] + fraction_1 * width_1[interval_1]),
                float(lower_2[interval_2] + fraction_2 * width_2[interval_2]),
            ))
    return points


def index_positions(index, points, label, axis=""):
    """Where each point lies in an index, matched within a millionth of itself; a point off the index, or two on one value, is refused."""
    where = f" of axis {axis}" if axis else ""
    found = []
    for point in points:
        match = [n for n, value in enumerate(index) if abs(value - point) <= 1e-6 * point]
        if not match:
            raise SlateError(f"{label}: {point * 1e9:.6g} ns is not an index value{where} ({', '.join(f'{v * 1e9:.6g}' for v in index)})")
        if match[0] in found:
            raise SlateError(f"{label}: {point * 1e9:.6g} ns picks index value {index[match[0]] * 1e9:.6g} ns{where} a second time")
        found.append(match[0])
    return found


def select_points(index, values, points, label):
    """The part of a 1-D table at the given index values; without points the whole table."""
    if not points:
        return list(index), list(values)
    taken = index_positions(index, points, label)
    return [index[n] for n in taken], [values[n] for n in taken]


def read_library(library):
    """A committed library file, parsed, and its time unit in seconds."""
    library = Path(library)
    if not library.is_file():
        raise SlateError(f"committed library missing: {library}")
    try:
        parsed = parse_liberty(library.read_text())
    except Exception as error:
        raise SlateError(f"garbled library {library}: {str(error).splitlines()[0]}") from None
    scale = kit.time_scale({"time_unit": str(parsed["time_unit"]).strip('"')})
    return parsed, scale
