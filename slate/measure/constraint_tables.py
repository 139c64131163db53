"""Setup and hold tables of one session: seeds of the grid, committed tables, refinement and the session's setup and hold rounds."""

import math

from slate.errors import SlateError
from slate.measure.constraint import BOUND, Q_LEAST, Seed, push_out
from slate.session import same_slew
from slate.table import MAX_ADDITIONS, Table2, index_positions, read_library

# a point seeded from the neighbours' slope gets a bracket of this at least
Q_FIRST_STEP = 10e-12

# half-width of the bracket around an interpolated value where a refinement row
# or column is measured
Q_ADDED = 10e-12

# The new search caps the bracket half-width of a chained seed at these and
# grows a bracket that missed. Bisection pays a transient for each doubling of
# a bracket, and 2 ps gives a bracket of exactly eight resolutions. A push-out
# margin is off the rails only within a few ps of the answer, and a bracket
# whose ends are both on the rails bisects like a band rule.
Q_MOST_BAND = 2e-12
Q_MOST_PUSH_OUT = 2.5e-12

# A midpoint is checked where the parabola through the nearest three index
# values of its axis misses the line by this much or more. On the first
# interval of an axis curvature grows towards the small slews faster than the
# parabola of the next two intervals shows, so there the lower CHECK_FIRST
# holds (doc/constraints.rst gives the checks that chose both).
CHECK_FROM = 0.4 * BOUND
CHECK_FIRST = 0.12 * BOUND
# An interval whose parabola misses by the bound at some value of the other
# axis gets its midpoint row or column without checks.
SPLIT_FROM = BOUND

CONSTRAINT = {"rise": "rise_constraint", "fall": "fall_constraint"}


def store(key, i, j, prefix="c"):
    """Script scalar that holds the written value of grid point (i, j)."""
    return f"{prefix}_{key.lower()}_{i}_{j}"


def slope_source(key, i, j, prefix="c"):
    """The point whose margin slope aims grid point (i, j): the one above it, which has the same related slew, or in the first row the one to its left."""
    if i > 0:
        return store(key, i - 1, j, prefix)
    if j > 0:
        return store(key, i, j - 1, prefix)
    return None


def chain_seed(key, index_1, index_2, i, j, prefix="c"):
    """Seed of grid point (i, j) from the points measured before it in the same script, row by row.

    The first point is searched wide. A point next to one neighbour only is seeded
    at that neighbour's value, one further along a line at the line's extension
    over the square root of the slew, and an inner point at left + up -
    diagonal. q is half the step that the seed assumes, at least the bracket of
    a seed at the same point.
    """
    if i == 0 and j == 0:
        return Seed()
    source = slope_source(key, i, j, prefix)
    if i == 0 or j == 0:
        index = index_2 if i == 0 else index_1
        n = j if i == 0 else i
        previous = store(key, i, j - 1, prefix) if i == 0 else store(key, i - 1, j, prefix)
        if n == 1:
            return Seed(previous, Q_FIRST_STEP, slope_from=source)
        before = store(key, i, j - 2, prefix) if i == 0 else store(key, i - 2, j, prefix)
        # The constraint tables bend over the slew, and a line through the
        # square roots of the slews extends them three to four times closer
        # than one through the slews (doc/constraints.rst).
        roots = [math.sqrt(x) for x in index[n - 2 : n + 1]]
        ratio = (roots[2] - roots[1]) / (roots[1] - roots[0])
        step = f"({previous} - {before}) * {ratio:.6e}"
        return Seed(f"{previous} + {step}", f"0.5 * abs({step})", slope_from=source)
    left, up, diagonal = store(key, i, j - 1, prefix), store(key, i - 1, j, prefix), store(key, i - 1, j - 1, prefix)
    return Seed(f"{left} + {up} - {diagonal}", f"0.25 * (abs({up} - {diagonal}) + abs({left} - {diagonal}))", slope_from=source)


def new_search(seed, bench):
    """The chained seed of the new search: margins under a push-out rule, and a capped bracket that grows."""
    if seed.wide:
        return Seed(interpolate=True)
    cap = Q_MOST_PUSH_OUT if push_out(bench) else Q_MOST_BAND
    return Seed(seed.value, seed.q, interpolate=True, expand=True, q_most=cap, slope_from=seed.slope_from)


def parabola_miss(index, values, interval):
    """How far the parabola through the three index values nearest an interval lies from its line at the midpoint (s), the larger of the two sides.

    None where the axis has fewer than three values.
    """
    if len(index) < 3:
        return None
    middle = (index[interval] + index[interval + 1]) / 2
    line = (values[interval] + values[interval + 1]) / 2
    misses = []
    for start in (interval - 1, interval):
        if start < 0 or start + 3 > len(index):
            continue
        xs, ys = index[start : start + 3], values[start : start + 3]
        value = 0.0
        for i in range(3):
            term = ys[i]
            for j in range(3):
                if j != i:
                    term *= (middle - xs[j]) / (xs[i] - xs[j])
            value += term
        misses.append(abs(value - line))
    return max(misses)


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

    Given the table's values, a midpoint is checked only where the
    parabola of its neighbours could miss half the bound (CHECK_FROM, and
    CHECK_FIRST on an axis's first interval), and an interval whose parabola
    misses by the bound is split without checks (SPLIT_FROM).
    """

    def __init__(self, index_1, index_2, max_additions):
        self.index = {1: sorted(index_1), 2: sorted(index_2)}
        self.done = set()
        self.additions = {1: 0, 2: 0}
        self.max_additions = max_additions
        self.tried = {1: set(), 2: set()}
        self.misses = []
        self.skipped = 0  # midpoint checks left out by the parabola
        self.pending = {1: [], 2: []}
        self.grown_last = {1: [], 2: []}  # index values that the last judge() added

    def checks(self, value=None):
        """(axis, low, high, other, x1, x2) of every midpoint not yet found within half the bound.

        value(x1, x2) gives the table at its index values; with it, checks that
        the parabola of the neighbours leaves out are marked done, and intervals
        that it splits wait in self.pending for judge().
        """
        found = []
        self.pending = {1: [], 2: []}
        for axis, other_axis in ((1, 2), (2, 1)):
            index, other = self.index[axis], self.index[other_axis]
            for number, (low, high) in enumerate(zip(index, index[1:])):
                middle = (low + high) / 2
                open_values = [v for v in other if (axis, low, high, v) not in self.done]
                if not open_values:
                    continue
                predicted = {}
                if value is not None:
                    for v in open_values:
                        line = [value(x, v) if axis == 1 else value(v, x) for x in index]
                        predicted[v] = parabola_miss(index, line, number)
                    known = [miss for miss in predicted.values() if miss is not None]
                    if known and max(known) >= SPLIT_FROM and self.additions[axis] + len(self.pending[axis]) < self.max_additions:
                        self.pending[axis].append((low, high))
                        continue
                for v in open_values:
                    miss = predicted.get(v)
                    if miss is not None and miss < (CHECK_FROM if number > 0 else CHECK_FIRST):
                        self.done.add((axis, low, high, v))
                        self.skipped += 1
                        continue
                    point = (middle, v) if axis == 1 else (v, middle)
                    found.append((axis, low, high, v, *point))
        return found

    def judge(self, outcomes):
        """outcomes: {(axis, low, high, other): inside}. Returns the index values added, by axis."""
        grow = {1: set(), 2: set()}
        added = {1: [], 2: []}
        for axis in (1, 2):
            # checks() kept an addition for each of these
            for low, high in self.pending[axis]:
                self.additions[axis] += 1
                added[axis].append((low + high) / 2)
            self.tried[axis].update(added[axis])
        self.pending = {1: [], 2: []}
        for (axis, low, high, value), inside in outcomes.items():
            self.tried[axis].add((low + high) / 2)
            if inside:
                self.done.add((axis, low, high, value))
            else:
                grow[axis].add((low, high))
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
        self.grown_last = added
        return added


def interpolate(index_1, index_2, values):
    return Table2(index_1, index_2, values)


def check_seed(value):
    """A refinement check: does the value lie within half the bound of the interpolation?"""
    return Seed(value, BOUND / 2, check=True, fallback=False)


def added_seed(value):
    return Seed(value, Q_ADDED)


def added_points(added, benches, refiners):
    """(bench, x1, x2, Seed, store) of the points of added rows and columns, each chained to the one before it.

    added holds (key, x1, x2, interpolated value) row by row. The first point of
    an added row or column is seeded at its interpolated value with a bracket of
    Q_ADDED; each later one at its own interpolated value moved by the
    interpolation error just measured at the point before it along the row or
    column, which changes little from one index value to the next.
    """
    stores = {}
    points = []
    for number, (key, x1, x2, value) in enumerate(added):
        stores[key, x1, x2] = (f"c_add_{number}", value)
        refiner = refiners[key]
        if x1 in refiner.grown_last[1]:
            before = [x for x in refiner.index[2] if x < x2]
            previous = (key, x1, before[-1]) if before else None
        else:
            before = [x for x in refiner.index[1] if x < x1]
            previous = (key, before[-1], x2) if before else None
        if previous in stores:
            name, guess = stores[previous]
            seed = Seed(f"({value:.6e}) + {name} - ({guess:.6e})", Q_LEAST, slope_from=name)
        else:
            seed = added_seed(value)
        points.append((benches[key], x1, x2, new_search(seed, benches[key]), f"c_add_{number}"))
    return points


def unseen_seed(value, check):
    """An unseen point is searched, or checked, within the bound of its interpolated value.

    Interpolation misses an unseen point of a passing table by up to the bound,
    so a bracket of a quarter of it would send most points to the wide search.
    A search steps by the margins under a push-out rule; a check only brackets.
    """
    return Seed(value, BOUND, check=check, fallback=True, interpolate=not check)


# the setup and hold part of a session

def find(rows, x1, x2, label=""):
    for key, row in rows.items():
        if same_slew(key[0], x1) and same_slew(key[1], x2):
            return row
    raise SlateError(f"{label}: no result at slews {x1:.6e} s, {x2:.6e} s")


def keep(tables, searches):
    """File each search under its table and point, with slews matched as ngspice echoes them."""
    for search in searches:
        if search.key not in tables:
            raise SlateError(f"result for {search.key}, which this round did not ask for")
        rows = tables[search.key]["rows"]
        slot = next((key for key in rows if same_slew(key[0], search.slew1) and same_slew(key[1], search.slew2)), (search.slew1, search.slew2))
        rows.setdefault(slot, {})[search.state] = search


def written(row, label):
    """The written value of one point: the largest offset over its states, of which one at least was found inside its bracket."""
    if not any(search.inside for search in row.values()):
        raise SlateError(f"{label}: no state of the point was bisected to its value")
    return max(search.offset for search in row.values())


class Rounds:
    """Setup and hold tables of one session: the grid's points, the refinement rounds and the written tables."""

    def __init__(self, worker):
        self.worker = worker
        self.label = worker.label
        self.benches = {bench.key: bench for bench in worker.cell.constraints}
        self.tables = {}
        self.refiners = {}

    def planned(self):
        """index_1, index_2 and committed values (None where there are none to seed from) of every setup and hold table."""
        config, worker = self.worker.config, self.worker
        keys = config.constraint_keys(worker.corner.name, worker.cell.name)
        if not keys:
            return {}
        if config.grid_from:
            library = worker.root / config.grid_from / worker.corner.name / f"{worker.cell.name}.lib"
            found = committed(library, worker.cell, keys)
            grids = {}
            for key, table in found.items():
                i1, i2, values = select(*table, config.constraint_points, f"{library} {key}")
                grids[key] = (i1, i2, None if config.search == "wide" else values)
            return grids
        grid = list(config.constraint_grid)
        if not grid:
            raise SlateError(f"{self.label}: {config.path} gives no grid.constraint_ns")
        return {key: (grid, grid, None) for key in keys}

    def points(self, planned):
        """(bench, slew1, slew2, seed, store) of every grid point, row by row."""
        search = self.worker.config.search
        points = []
        for key, (index_1, index_2, values) in planned.items():
            bench = self.benches[key]
            for i, x1 in enumerate(index_1):
                for j, x2 in enumerate(index_2):
                    if values is not None:
                        seed = new_search(Seed(values[i][j], slope_from=slope_source(key, i, j)), bench)
                    elif search == "seeded":
                        seed = new_search(chain_seed(key, index_1, index_2, i, j), bench)
                    else:
                        seed = Seed()
                    points.append((bench, x1, x2, seed, store(key, i, j)))
        return points

    def take(self, planned, searches):
        """The grid round's values; every planned point must have one."""
        self.tables = {key: {"index_1": list(index_1), "index_2": list(index_2), "rows": {}} for key, (index_1, index_2, _) in planned.items()}
        keep(self.tables, searches)
        for key, table in self.tables.items():
            for x1 in table["index_1"]:
                for x2 in table["index_2"]:
                    find(table["rows"], x1, x2, f"{key} grid")

    def lookup(self, table):
        index_1, index_2 = sorted(table["index_1"]), sorted(table["index_2"])
        values = [[written(find(table["rows"], x1, x2), self.label) for x2 in index_2] for x1 in index_1]
        return Table2(index_1, index_2, values)

    def refine(self):
        """Add a row or column where interpolation misses a midpoint by more than half the bound; returns transients."""
        tables, refiners, benches = self.tables, self.refiners, self.benches
        for key, table in tables.items():
            refiners[key] = Refinement(table["index_1"], table["index_2"], MAX_ADDITIONS)
        transients, round_number = 0, 0
        while True:
            plan, lookups = [], {key: self.lookup(tables[key]) for key in refiners}
            for key, refiner in refiners.items():
                lookup = lookups[key]
                plan += [(key, check, lookup(check[4], check[5])) for check in refiner.checks(lookup)]
            if not plan and not any(refiner.pending[1] or refiner.pending[2] for refiner in refiners.values()):
                return transients
            round_number += 1
            found = {key: {"rows": {}} for key in refiners}
            if plan:
                cpoints = [(benches[key], check[4], check[5], check_seed(value), f"c_check_{number}") for number, (key, check, value) in enumerate(plan)]
                transients += self.worker.run_round(f"crefine{round_number}", [], cpoints=cpoints)[3]
                keep(found, self.worker.csearches)
            outcomes = {key: {} for key in refiners}
            for key, check, _ in plan:
                row = find(found[key]["rows"], check[4], check[5], f"{self.label} {key} refinement")
                inside = not any(search.kind == 3 for search in row.values()) and any(search.kind == 1 for search in row.values())
                outcomes[key][tuple(check[:4])] = inside

            added = []
            for key, refiner in refiners.items():
                lookup = lookups[key]
                grown = refiner.judge(outcomes[key])
                for x1 in refiner.index[1]:
                    for x2 in refiner.index[2]:
                        if x1 in grown[1] or x2 in grown[2]:
                            added.append((key, x1, x2, lookup(x1, x2)))
            if added:
                # an added point lies where interpolation missed by more than half the bound, so any may fall back
                transients += self.worker.run_round(f"crefine{round_number}add", [], cpoints=added_points(added, benches, refiners), share=1.0)[3]
                keep(tables, self.worker.csearches)
            for key, refiner in refiners.items():
                tables[key]["index_1"], tables[key]["index_2"] = list(refiner.index[1]), list(refiner.index[2])

    def result(self, key):
        bench, table, refiner = self.benches[key], self.tables[key], self.refiners.get(key)
        index_1, index_2 = sorted(table["index_1"]), sorted(table["index_2"])
        rows = [[find(table["rows"], x1, x2, f"{self.label} {key}") for x2 in index_2] for x1 in index_1]
        first = bench.states[0].name
        return {
            "pin": bench.pin,
            "related": bench.related,
            "timing_type": bench.timing_type,
            "kind": bench.kind,
            "edge": bench.edge,
            "key": key,
            "index_1": index_1,
            "index_2": index_2,
            "values": [[written(row, f"{self.label} {key}") for row in line] for line in rows],
            "states": {state.name: [[row[state.name].offset for row in line] for line in rows] for state in bench.states},
            # the judged delay at the written offset (setup) and the relaxed delay it is held to
            "delays": [[max(search.delay for search in row.values()) for row in line] for line in rows],
            "relaxed": [[row[first].relaxed for row in line] for line in rows],
            "fallbacks": [[any(search.fallback for search in row.values()) for row in line] for line in rows],
            "tried_1": sorted(refiner.tried[1]) if refiner else [],
            "tried_2": sorted(refiner.tried[2]) if refiner else [],
            "refinement_misses": refiner.misses if refiner else [],
            "transients": sum(search.transients for line in rows for row in line for search in row.values()),
            "point_transients": [[sum(search.transients for search in row.values()) for row in line] for line in rows],
        }

    def results(self):
        return [self.result(key) for key in self.tables]
