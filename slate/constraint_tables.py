"""Setup and hold tables of one session: seeds of the grid, committed tables and refinement."""

from pathlib import Path

from liberty.parser import parse_liberty

from slate import kit
from slate.errors import SlateError
from slate.measure.constraint import BOUND, Seed
from slate.table import Table2, index_positions

# a point seeded from the neighbours' slope gets a bracket of this at least
Q_FIRST_STEP = 10e-12

# half-width of the bracket around an interpolated value where a refinement row
# or column is measured
Q_ADDED = 10e-12

CONSTRAINT = {"rise": "rise_constraint", "fall": "fall_constraint"}


def store(key, i, j):
    """Script scalar that holds the written value of grid point (i, j)."""
    return f"c_{key.lower()}_{i}_{j}"


def chain_seed(key, index_1, index_2, i, j):
    """Seed of grid point (i, j) from the points measured before it in the same script, row by row.

    The first point is searched wide. A point next to one neighbour only is seeded
    at that neighbour's value, one further along a line at the line's extension,
    and an inner point at left + up - diagonal. q is half the step that the seed
    assumes, at least the bracket of a seed at the same point.
    """
    if i == 0 and j == 0:
        return Seed()
    if i == 0 or j == 0:
        index = index_2 if i == 0 else index_1
        n = j if i == 0 else i
        previous = store(key, i, j - 1) if i == 0 else store(key, i - 1, j)
        if n == 1:
            return Seed(previous, Q_FIRST_STEP)
        before = store(key, i, j - 2) if i == 0 else store(key, i - 2, j)
        ratio = (index[n] - index[n - 1]) / (index[n - 1] - index[n - 2])
        step = f"({previous} - {before}) * {ratio:.6e}"
        return Seed(f"{previous} + {step}", f"0.5 * abs({step})")
    left, up, diagonal = store(key, i, j - 1), store(key, i - 1, j), store(key, i - 1, j - 1)
    return Seed(f"{left} + {up} - {diagonal}", f"0.25 * (abs({up} - {diagonal}) + abs({left} - {diagonal}))")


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


def committed(library, cell, keys):
    """index_1, index_2 and values (s) of the named setup and hold tables of a committed library."""
    parsed, scale = read_library(library)
    benches = {bench.key: bench for bench in cell.constraints}
    found = {}
    for group in parsed.get_groups("cell"):
        if group.args[0] != cell.name:
            continue
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for key in keys:
                    bench = benches[key]
                    if pin.args[0] != bench.pin or str(timing["timing_type"]).strip('"') != bench.timing_type:
                        continue
                    if str(timing["related_pin"]).strip('"') != bench.related:
                        continue
                    tables = timing.get_groups(CONSTRAINT[bench.edge])
                    if len(tables) != 1:
                        raise SlateError(f"{library}: {cell.name} {key} has {len(tables)} {CONSTRAINT[bench.edge]} tables")
                    table = tables[0]
                    index_1 = [float(v) * scale for v in table.get_array("index_1")[0]]
                    index_2 = [float(v) * scale for v in table.get_array("index_2")[0]]
                    values = [[float(v) * scale for v in row] for row in table.get_array("values")]
                    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
                        raise SlateError(f"{library}: {cell.name} {key} values do not fit its {len(index_1)} x {len(index_2)} index")
                    if key in found:
                        raise SlateError(f"{library}: {cell.name} {key} is written twice")
                    found[key] = (index_1, index_2, values)
    for key in keys:
        if key not in found:
            raise SlateError(f"{library} has no {key} table for {cell.name}")
    return found


def select(index_1, index_2, values, points, label):
    """The sub-table of a table at the given index values, each of which must be a point of both axes."""
    if not points:
        return list(index_1), list(index_2), [list(row) for row in values]

    rows, columns = index_positions(index_1, points, label, 1), index_positions(index_2, points, label, 2)
    return [index_1[i] for i in rows], [index_2[j] for j in columns], [[values[i][j] for j in columns] for i in rows]


class Refinement:
    """Midpoints of every interval of each axis, checked along every index value of the other axis.

    A midpoint that interpolation misses by more than half the bound is added to
    its axis as a whole row or column, at most max_additions per axis.
    """

    def __init__(self, index_1, index_2, max_additions):
        self.index = {1: sorted(index_1), 2: sorted(index_2)}
        self.done = set()
        self.additions = {1: 0, 2: 0}
        self.max_additions = max_additions
        self.tried = {1: set(), 2: set()}
        self.misses = []

    def checks(self):
        """(axis, low, high, other, x1, x2) of every midpoint not yet found within half the bound."""
        found = []
        for axis, other_axis in ((1, 2), (2, 1)):
            index, other = self.index[axis], self.index[other_axis]
            for low, high in zip(index, index[1:]):
                middle = (low + high) / 2
                for value in other:
                    if (axis, low, high, value) in self.done:
                        continue
                    point = (middle, value) if axis == 1 else (value, middle)
                    found.append((axis, low, high, value, *point))
        return found

    def judge(self, outcomes):
        """outcomes: {(axis, low, high, other): inside}. Returns the index values added, by axis."""
        grow = {1: set(), 2: set()}
        for (axis, low, high, value), inside in outcomes.items():
            self.tried[axis].add((low + high) / 2)
            if inside:
                self.done.add((axis, low, high, value))
            else:
                grow[axis].add((low, high))
        added = {1: [], 2: []}
        for axis in (1, 2):
            for low, high in sorted(grow[axis]):
                middle = (low + high) / 2
                if self.additions[axis] < self.max_additions:
                    self.additions[axis] += 1
                    added[axis].append(middle)
                else:
                    missed = [value for (a, lo, hi, value), inside in outcomes.items() if (a, lo, hi) == (axis, low, high) and not inside]
                    self.misses.append({"axis": axis, "slew": middle, "at": sorted(missed), "bound": BOUND / 2})
                    for value in missed:
                        self.done.add((axis, low, high, value))
            self.index[axis] = sorted(self.index[axis] + added[axis])
        return added


def interpolate(index_1, index_2, values):
    return Table2(index_1, index_2, values)


def check_seed(value):
    """A refinement check: does the value lie within half the bound of the interpolation?"""
    return Seed(value, BOUND / 2, check=True, fallback=False)


def added_seed(value):
    return Seed(value, Q_ADDED)


def unseen_seed(value, check):
    """An unseen point is searched, or checked, within the bound of its interpolated value.

    Interpolation misses an unseen point of a passing table by up to the bound,
    so a bracket of a quarter of it would send most points to the wide search.
    """
    return Seed(value, BOUND, check=check, fallback=True)
