"""Transient counts of the CI sample and its unseen-slew check, priced against their budget lines."""

import sys

from slate import cells
from slate.measure import constraint_tables
from slate.characterize import ROOT
from slate.measure.mpw import committed_tables
from slate.errors import SlateError
from slate.measure import capacitance, constraint, mpw
from slate.table import Table1, Table2, select_points, unseen_points
from slate.unseen import plan2

KEYS = ("minutes_two_cores", "unseen_minutes_two_cores", "core_seconds_per_transient", "unseen_core_seconds_per_transient", "slowest_factor", "lines", "reference")
COSTS = ("core_seconds_per_transient", "unseen_core_seconds_per_transient")

# the CI steps besides the sample and its unseen check, whose lines with
# theirs must add up to the hour on two cores
OTHER_LINES = ("setup", "tests", "regression", "signoff")
HOUR = 60


def terms(config):
    """The [budget] table of a configuration, checked."""
    table = config.budget
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise SlateError(f"{config.path}: [budget] has no {', '.join(missing)}")
    for key in COSTS:
        costs = table[key]
        if not isinstance(costs, dict) or any(not isinstance(by_cell, dict) for by_cell in costs.values()):
            raise SlateError(f"{config.path}: [budget] {key} must be a table of costs by corner and cell")
        for corner, name in config.sessions:
            value = costs.get(corner, {}).get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise SlateError(f"{config.path}: [budget] {key} has no positive cost for {name} at {corner}")
    factor = table["slowest_factor"]
    if isinstance(factor, bool) or not isinstance(factor, (int, float)) or factor < 1:
        raise SlateError(f"{config.path}: [budget] slowest_factor must be a number of at least 1, got {factor!r}")
    lines = table["lines"]
    if not isinstance(lines, dict) or set(lines) != set(OTHER_LINES):
        raise SlateError(f"{config.path}: [budget.lines] must give exactly {', '.join(OTHER_LINES)} in minutes, got {lines!r}")
    for key in ("minutes_two_cores", "unseen_minutes_two_cores", *OTHER_LINES):
        value = lines.get(key, table.get(key))
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise SlateError(f"{config.path}: [budget] line {key} must be a positive number of minutes, got {value!r}")
    reference = table["reference"]
    keys = {"transients", "core_seconds_per_transient", "seconds"}
    if not isinstance(reference, dict) or set(reference) != keys or any(isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0 for value in reference.values()):
        raise SlateError(f"{config.path}: [budget.reference] must give positive {', '.join(sorted(keys))}, got {reference!r}")
    if reference["seconds"] > lines["tests"] * 60:
        raise SlateError(f"{config.path}: [budget.reference] seconds {reference['seconds']:g} exceed the tests' line of {lines['tests']:g} minutes")
    return table


def hour(config):
    """Every CI step's line in minutes, which must add up to the hour."""
    table = terms(config)
    found = {"sample": table["minutes_two_cores"], "unseen": table["unseen_minutes_two_cores"], **table["lines"]}
    total = sum(found.values())
    if abs(total - HOUR) > 1e-9:
        raise SlateError(f"{config.path}: [budget] lines add up to {total:g} minutes, not {HOUR}")
    return found


def reference_step(config):
    """(step, seconds at the slowest machine seen, limit in seconds) of the tests that run the reference setting.

    They run one after the other in the tests' step, on one core.
    """
    table = terms(config)
    reference = table["reference"]
    seconds = reference["transients"] * reference["core_seconds_per_transient"] * table["slowest_factor"]
    return "reference setting in the tests", seconds, reference["seconds"]


def tables(config, corner, cell, root=ROOT):
    return committed_tables(root / config.grid_from / corner / f"{cell.name}.lib", cell)


def sampled_tables(config, corner, cell, root=ROOT):
    """The committed pulse-width tables of a cell, cut to the index values that the sample re-measures."""
    library = root / config.grid_from / corner / f"{cell.name}.lib"
    return {key: select_points(index, values, config.mpw_points, f"{library} {key}") for key, (index, values) in tables(config, corner, cell, root).items()}


def constraint_grids(config, corner, cell, root=ROOT):
    """index_1, index_2 and values (s) of the setup and hold tables that the configuration names for a cell at a corner."""
    keys = config.constraint_keys(corner, cell.name)
    if not keys:
        return {}
    return constraint_tables.committed(root / config.grid_from / corner / f"{cell.name}.lib", cell, keys)


def sample_transients(config, corner, name, root=ROOT):
    """A sample session at its seeded count: capacitance, joint clear and preset, every committed point.

    A setup or hold point is seeded with its committed value, and the session
    adds one relaxed run for each relaxed delay that its points share.
    """
    cell = cells.get(name)
    count = sum(len(capacitance.side_states(cell, pin)) for pin in cell.inputs) + len(cell.both_low)
    sampled = sampled_tables(config, corner, cell, root)
    for bench in cell.mpw:
        index, values = sampled[bench.key]
        count += sum(mpw.point_transients(value, slew, len(bench.variants)) for slew, value in zip(index, values))
    benches = {bench.key: bench for bench in cell.constraints}
    relaxed = set()
    for key, table in constraint_grids(config, corner, cell, root).items():
        bench = benches[key]
        index_1, index_2, values = constraint_tables.select(*table, config.constraint_points, f"{cell.name} {key}")
        for x1, row in zip(index_1, values):
            for x2, value in zip(index_2, row):
                count += constraint.point_transients(value, len(bench.states))
                relaxed.add(constraint.relaxed_key(bench, x1, x2))
    return count + len(relaxed)


def unseen_transients(config, corner, name, root=ROOT):
    """The unseen-slew session of a sampled cell, each point seeded with the interpolated width or setup and hold value."""
    cell = cells.get(name)
    committed = tables(config, corner, cell, root)
    check = config.unseen == "check"
    count = 0
    for bench in cell.mpw:
        index, values = committed[bench.key]
        lookup = Table1(index, values)
        count += sum(mpw.point_transients(lookup(slew), float(slew), len(bench.variants), check) for slew in unseen_points(index))
    benches = {bench.key: bench for bench in cell.constraints}
    relaxed = set()
    for key, (index_1, index_2, values) in constraint_grids(config, corner, cell, root).items():
        bench = benches[key]
        lookup = Table2(index_1, index_2, values)
        for x1, x2 in plan2({"key": key, "index_1": index_1, "index_2": index_2}):
            seed = constraint_tables.unseen_seed(lookup(x1, x2), check)
            count += constraint.point_transients(seed.value, len(bench.states), seed.check, seed.q)
            relaxed.add(constraint.relaxed_key(bench, x1, x2))
    return count + len(relaxed)


def two_core_wall(durations):
    """Wall time of sessions taken in order by two workers, each session on one core."""
    if any(duration < 0 for duration in durations):
        raise SlateError(f"negative session time in {durations}")
    cores = [0.0, 0.0]
    for duration in durations:
        first = cores.index(min(cores))
        cores[first] += duration
    return max(cores)


def priced(config, counter, key, root=ROOT):
    """Core-seconds of every session of the configuration at the slowest machine seen."""
    table = terms(config)
    costs, factor = table[key], table["slowest_factor"]
    return {
        (corner, name): counter(config, corner, name, root) * costs[corner][name] * factor
        for corner, name in config.sessions
    }


def steps(config, root=ROOT):
    """(step, wall seconds on two cores, limit in seconds, sessions) for the sample and its unseen check."""
    table = terms(config)
    found = []
    for step, counter, cost, key in (
        ("sample characterisation", sample_transients, "core_seconds_per_transient", "minutes_two_cores"),
        ("unseen slews on the sample", unseen_transients, "unseen_core_seconds_per_transient", "unseen_minutes_two_cores"),
    ):
        # one pool takes every session of every corner, in the configuration's order
        sessions = priced(config, counter, cost, root)
        wall = two_core_wall(list(sessions.values()))
        found.append((step, wall, table[key] * 60, sessions))
    return found


def counted_constraints(config, root=ROOT):
    """One line naming every setup and hold table that the counts include, with its size."""
    named = []
    for corner, name in config.sessions:
        for key, table in constraint_grids(config, corner, cells.get(name), root).items():
            index_1, index_2, _ = constraint_tables.select(*table, config.constraint_points, f"{name} {key}")
            named.append(f"{name} {corner} {key} {len(index_1)} x {len(index_2)} of {len(table[0])} x {len(table[1])}")
    return f"setup and hold tables counted: {', '.join(named) if named else 'none'}"


def counted_pulse_widths(config, root=ROOT):
    """One line with the pulse-width points that the sample's count includes, against those of the committed tables."""
    sampled, committed = 0, 0
    for corner, name in config.sessions:
        cell = cells.get(name)
        sampled += sum(len(index) for index, _ in sampled_tables(config, corner, cell, root).values())
        committed += sum(len(index) for index, _ in tables(config, corner, cell, root).values())
    where = f"at {', '.join(f'{point * 1e9:g}' for point in config.mpw_points)} ns" if config.mpw_points else "every index value"
    return f"pulse-width points counted: {sampled} of {committed} committed, {where}"


def main(config, root=ROOT):
    status = 0
    print(counted_pulse_widths(config, root))
    print(counted_constraints(config, root))
    for step, wall, limit, sessions in steps(config, root):
        detail = ", ".join(f"{name} {corner} {seconds:.0f} s" for (corner, name), seconds in sessions.items())
        verdict = "within" if wall <= limit else "OVER"
        print(f"{step}: {wall:.0f} s on two cores, {verdict} its line of {limit:.0f} s ({detail})")
        if wall > limit:
            status = 1
    step, seconds, limit = reference_step(config)
    verdict = "within" if seconds <= limit else "OVER"
    print(f"{step}: {seconds:.0f} s on one core, {verdict} its share of {limit:.0f} s of the tests' line")
    if seconds > limit:
        status = 1
    if status:
        print("the sample does not fit its budget", file=sys.stderr)
    return status
