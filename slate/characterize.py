"""Characterise one cell at one corner: grid session, refinement sessions, results file."""

import json
from concurrent.futures import ThreadPoolExecutor
import math
import sys
import threading
import time
from pathlib import Path

from slate import __version__, cells, kit
from slate import constraint_tables
from slate.errors import SlateError
from slate.measure import capacitance, constraint, mpw, state
from slate.session import Session
from slate.table import Table1, Table2, refine_candidates, select_points

ROOT = Path(__file__).resolve().parent.parent
MAX_ADDITIONS = 8

# A session may run this share of its points again with the wide search
# before its transient cap stops it.
FALLBACK_SHARE = 0.25


def same_slew(a, b):
    # ngspice echoes six significant digits
    return abs(a - b) <= 1e-5 * max(abs(a), abs(b))


bound = mpw.bound


def by_corner(sessions, work, jobs):
    """work(corner, cell) for every session in one pool, so that no corner waits for the last; outcomes by corner."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(corner, pool.submit(work, corner, cell)) for corner, cell in sessions]
        done = [(corner, future.result()) for corner, future in futures]
    return {corner: [outcome for name, outcome in done if name == corner] for corner, _ in sessions}


def by_slew(searches, pin, pulse):
    """{slew: {state: search}} of one table, with slews matched as ngspice echoes them."""
    table = {}
    for search in searches:
        if (search.pin, search.pulse) == (pin, pulse):
            slot = next((key for key in table if same_slew(key, search.slew)), search.slew)
            table.setdefault(slot, {})[search.variant] = search
    return table


def results_path(config_name, corner_name, cell_name, root=ROOT):
    return root / "build" / "results" / config_name / corner_name / f"{cell_name}.json"


def run_folder(config_name, corner_name, cell_name, root=ROOT):
    return root / "build" / "runs" / config_name / corner_name / cell_name


def committed_tables(library, cell):
    """Index and values of every pulse-width table of a committed library file (s)."""
    parsed, scale = constraint_tables.read_library(library)
    tables = {}
    for group in parsed.get_groups("cell"):
        if group.args[0] != cell.name:
            continue
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if str(timing["timing_type"]) != "min_pulse_width":
                    continue
                for table in timing.groups:
                    pulse = {"rise_constraint": "high", "fall_constraint": "low"}.get(table.group_name)
                    if pulse:
                        index = [float(v) * scale for v in table.get_array("index_1")[0]]
                        values = [float(v) * scale for v in table.get_array("values")[0]]
                        if len(values) != len(index):
                            raise SlateError(f"{library}: {cell.name} {pin.args[0]} {pulse} has {len(values)} values for {len(index)} index points")
                        tables[f"{pin.args[0]}_{pulse}"] = (index, values)
    for bench in cell.mpw:
        if bench.key not in tables:
            raise SlateError(f"{library} has no {bench.pin} {bench.pulse} pulse-width table for {cell.name}")
    return tables


def session_cap(points, check=False, share=FALLBACK_SHARE, cpoints=(), relaxed=0):
    """Transient cap of a round: every point at its priced count, plus a share of points run again wide.

    A point that falls back runs every one of its states wide, so the share is
    counted in whole points of the most states, and is at least one point.
    Setup and hold points and their relaxed runs are priced the same way.
    """
    if not points and not cpoints:
        return 0
    counted = sum(mpw.point_transients(seed, slew, len(bench.variants), check) for bench, slew, seed in points)
    counted += sum(constraint.point_transients(seed.value, len(bench.states), seed.check, seed.q if not isinstance(seed.q, str) else constraint.Q_LEAST) for bench, _, _, seed, _ in cpoints)
    widths = [len(bench.variants) * mpw.WIDE_TRANSIENTS for bench, _, _ in points]
    widths += [len(bench.states) * constraint.WIDE_TRANSIENTS for bench, _, _, _, _ in cpoints]
    count = len(points) + sum(1 for *_, seed, _ in cpoints if seed.fallback)
    return counted + relaxed + max(1, math.ceil(share * count)) * max(widths)


class Tally:
    """Points and transients of a whole run, over the sessions that run in its threads.

    The total starts as the grid rounds of every session and grows as
    refinement rounds are planned.
    """

    def __init__(self):
        self.lock = threading.Lock()
        self.planned = 0
        self.done = 0
        self.transients = 0

    def plan(self, points):
        with self.lock:
            self.planned += points

    def add(self, points, transients):
        with self.lock:
            self.done += points
            self.transients += transients
            return f"run {self.done}/{self.planned} points, {self.transients} transients"


class Worker:
    """One cell at one corner, in its own run folder."""

    def __init__(self, config, corner_name, cell_name, root=ROOT, netlist_text=None, quiet=False, folder=None, tally=None):
        self.config = config
        self.corner = kit.corner(corner_name)
        self.cell = cells.get(cell_name)
        self.root = Path(root)
        self.netlist_text = netlist_text
        self.quiet = quiet
        folder = folder or run_folder(config.name, corner_name, cell_name, self.root)
        # capacitance and joint-state transients keep the breakpoint of the 10 ps default
        self.session = Session(self.cell, self.corner, folder, options=config.setting.options, short=min(mpw.short(config.setting.max_step), mpw.short(mpw.MAX_STEP)))
        self.core_seconds = []
        self.rounds = []
        self.label = f"{cell_name} {corner_name}"
        self.tally = tally
        self.counted = (0, 0)  # points and transients of this round told to the tally
        self.grid_planned = 0  # grid-round points that the run counted for this session before it started
        self.mpw_resolution = mpw.RESOLUTION  # bracket at which a seeded pulse-width bisection stops

    def grids(self):
        """Index of every table, with the seed of each point (None for a wide search)."""
        if self.config.grid_from:
            library = self.root / self.config.grid_from / self.corner.name / f"{self.cell.name}.lib"
            committed = {
                key: select_points(index, values, self.config.mpw_points, f"{library} {key}")
                for key, (index, values) in committed_tables(library, self.cell).items()
            }
            if self.config.search == "wide":
                return {key: (index, [None] * len(index)) for key, (index, _) in committed.items()}
            return {key: (index, list(values)) for key, (index, values) in committed.items()}
        grid = list(self.config.mpw_grid)
        later = "chain" if self.config.search == "seeded" else None
        return {bench.key: (list(grid), [None] + [later] * (len(grid) - 1)) for bench in self.cell.mpw}

    def progress(self, round_name):
        self.counted = (0, 0)

        def report(done, total, text, transients=0):
            run = self.count(done, transients)
            if not self.quiet:
                where = f" | {run}" if run else ""
                print(f"{self.label} {round_name}: {done}/{total}{where} | {text[6:]}", file=sys.stderr, flush=True)

        return report

    def count(self, done, transients):
        """Tell the tally what this round has done since it last heard; the run's totals, or '' with no tally."""
        if self.tally is None:
            return ""
        points, seen = self.counted
        self.counted = (done, transients)
        return self.tally.add(done - points, transients - seen)

    def grid_points(self):
        """Point lines of the grid round, for the run's total before the session starts."""
        grids = self.grids()
        benches = {bench.key: bench for bench in self.cell.mpw}
        points = [(benches[key], slew, seed) for key, (grid, seeds) in grids.items() for slew, seed in zip(grid, seeds)]
        _, expected = self.plan_round(points, with_capacitance=True, cpoints=self.constraint_points(self.constraint_grids()))
        return expected

    def plan_round(self, points, with_capacitance=False, check=False, share=FALLBACK_SHARE, cpoints=()):
        """Control-script blocks of a round and the point lines that it must print; sets the session's cap."""
        points = [point if len(point) == 3 else (*point, None) for point in points]
        relaxed = {}
        for bench, slew1, slew2, _, _ in cpoints:
            relaxed.setdefault(constraint.relaxed_key(bench, slew1, slew2), (bench, slew1, slew2))
        tags = {key: f"r{number + 1}" for number, key in enumerate(relaxed)}
        self.session.cap = session_cap(points, check, share, cpoints, len(relaxed))
        extra = constraint.state_names(self.cell) if cpoints else []
        extra += [f"relaxed_{tag}" for tag in tags.values()] + [stored for *_, stored in cpoints]
        blocks, expected = [mpw.init_block(self.cell, self.session.cap, extra, self.config.setting.max_step)], 0
        if with_capacitance:
            for pin in self.cell.inputs:
                for mask, levels in capacitance.side_states(self.cell, pin):
                    blocks.append(capacitance.block(self.cell, self.corner, pin, mask, levels))
                    expected += 1
            for first in self.cell.both_low:
                blocks.append(state.block(self.cell, self.corner, first))
                expected += 1
        for bench, slew, seed in points:
            blocks.append(mpw.point_block(self.cell, self.corner, bench, slew, seed, check, self.mpw_resolution))
            expected += len(bench.variants)
        for key, (bench, slew1, slew2) in relaxed.items():
            blocks.append(constraint.relaxed_block(self.cell, self.corner, bench, slew1, slew2, tags[key]))
            expected += 1
        for bench, slew1, slew2, seed, stored in cpoints:
            tag = tags[constraint.relaxed_key(bench, slew1, slew2)]
            blocks.append(constraint.point_block(self.cell, self.corner, bench, slew1, slew2, seed, tag, stored))
            expected += len(bench.states)
        return blocks, expected

    def run_round(self, round_name, points, with_capacitance=False, check=False, share=FALLBACK_SHARE, cpoints=()):
        """Simulate the given (bench, slew, seed) pulse-width points and (bench, slew1, slew2, Seed, store)
        setup and hold points; return searches, capacitances, states, transients and setup and hold searches.

        With check, each pulse-width point is only bracketed around its seed (see mpw.point_block).
        """
        blocks, expected = self.plan_round(points, with_capacitance, check, share, cpoints)
        self.session.blocks = blocks
        self.session.expected = expected
        self.session.round = round_name
        if self.tally is not None:
            # the run counted the grid round before it started; a later round joins the total now
            self.tally.plan(expected - (self.grid_planned if round_name == "grid" else 0))
        log = self.session.run(progress=self.progress(round_name))
        self.core_seconds.append(self.session.core_seconds)
        lines = self.session.check(log)
        self.count(self.counted[0], sum(1 for line in lines if line.kind in ("step", "retry")))
        try:
            searches = mpw.collect(lines, self.corner.vdd, self.label)
            caps = capacitance.collect(lines, self.label) if with_capacitance else {}
            joint = state.collect(self.cell, lines, self.corner.vdd, self.label) if with_capacitance and self.cell.both_low else {}
            csearches, _ = constraint.collect(lines, self.corner.vdd, self.label)
        except SlateError as error:
            raise self.session.error(str(error)) from None
        # a transient that aborted and ran again counts twice
        transients = sum(1 for line in lines if line.kind in ("cap", "state", "relaxed", "retry")) + sum(search.transients for search in searches)
        transients += sum(search.transients for search in csearches)
        self.rounds.append(
            {
                "round": round_name,
                "cap": self.session.cap,
                "transients": transients,
                "fallbacks": sum(1 for line in lines if line.kind == "fallback"),
                "core_seconds": round(self.session.core_seconds, 2),
                "resident_mb": round(self.session.resident_mb, 1),
            }
        )
        self.csearches = csearches
        self.lines = lines
        return searches, caps, joint, transients

    def run(self):
        started = time.time()
        self.session.prepare(self.netlist_text)
        grids = self.grids()
        header = kit.read_header(kit.shipped_library(self.corner.name) or kit.shipped_library("tt"))
        max_transition = float(header["default_max_transition"]) * kit.time_scale(header)
        for key, (grid, _) in grids.items():
            if abs(grid[-1] - max_transition) > 1e-15:
                raise SlateError(f"{self.label}: {key} grid ends at {grid[-1]:.4e} s, not at max_transition {max_transition:.4e} s")

        cgrids = self.constraint_grids()
        for key, (index_1, index_2, _) in cgrids.items():
            for index in (index_1, index_2):
                if abs(index[-1] - max_transition) > 1e-15:
                    raise SlateError(f"{self.label}: {key} index ends at {index[-1]:.4e} s, not at max_transition {max_transition:.4e} s")

        benches = {bench.key: bench for bench in self.cell.mpw}
        points = [(benches[key], slew, seed) for key, (grid, seeds) in grids.items() for slew, seed in zip(grid, seeds)]
        cpoints = self.constraint_points(cgrids)
        searches, caps, joint, transients = self.run_round("grid", points, with_capacitance=True, cpoints=cpoints)
        ctables = {key: {"index_1": list(index_1), "index_2": list(index_2), "rows": {}} for key, (index_1, index_2, _) in cgrids.items()}
        self.store_constraints(ctables, self.csearches)
        for key, table in ctables.items():
            for x1 in table["index_1"]:
                for x2 in table["index_2"]:
                    self.find2(table["rows"], x1, x2, f"{key} grid")
        grids = {key: list(grid) for key, (grid, _) in grids.items()}
        measured = {key: {} for key in grids}
        self.store(measured, searches)
        for key, grid in grids.items():
            missing = [s for s in grid if not any(same_slew(s, m) for m in measured[key])]
            if missing:
                raise SlateError(f"{self.label}: {key} has no result at slew(s) {missing}")

        tried = {key: [] for key in grids}
        misses = {}
        refiners = {}
        if self.config.refine:
            transients += self.refine(grids, measured, tried, misses, benches)
            transients += self.refine_constraints(ctables, refiners)

        tables = []
        for bench in self.cell.mpw:
            grid = sorted(grids[bench.key])
            rows = [measured[bench.key][self.find(measured[bench.key], slew)] for slew in grid]
            tables.append(
                {
                    "pin": bench.pin,
                    "pulse": bench.pulse,
                    "index": grid,
                    "values": [max(row[v.name].width for v in bench.variants) for row in rows],
                    "edge_limited": [all(row[v.name].edge_limited for v in bench.variants) for row in rows],
                    "variants": {v.name: [row[v.name].width for row in rows] for v in bench.variants},
                    "below": {v.name: [row[v.name].below for row in rows] for v in bench.variants},
                    # the relaxed delay where a point was searched wide, else that at the passing bracket end
                    "delays": {v.name: [row[v.name].delay for row in rows] for v in bench.variants},
                    "seeds": [row[bench.variants[0].name].seed or None for row in rows],
                    "fallbacks": [row[bench.variants[0].name].fallback for row in rows],
                    "tried_midpoints": sorted(tried[bench.key]),
                    "refinement_misses": misses.get(bench.key, []),
                    "transients": sum(row[v.name].transients for row in rows for v in bench.variants),
                    "point_transients": [sum(row[v.name].transients for v in bench.variants) for row in rows],
                }
            )
        results = {
            "format": 1,
            "generator": f"slate characterize {__version__}",
            "run": f"{self.config.name}/{self.corner.name} {time.strftime('%Y-%m-%dT%H:%M:%SZ', time.gmtime(started))}",
            "config": self.config.name,
            "cell": self.cell.name,
            "corner": {
                "name": self.corner.name,
                "section": self.corner.section,
                "vdd": self.corner.vdd,
                "temperature": self.corner.temperature,
            },
            "area_um2": kit.cell_area(self.cell.name),
            "options": self.config.setting.options,
            "setting": self.config.setting.label,
            "search": self.config.search,
            "max_transition": max_transition,
            "capacitance": caps,
            "mpw": tables,
            "constraints": [self.constraint_result(key, ctables[key], refiners.get(key)) for key in ctables],
            "sessions": [
                {
                    "folder": str(self.session.folder.relative_to(self.root)) if self.session.folder.is_relative_to(self.root) else str(self.session.folder),
                    "core_seconds": round(sum(self.core_seconds), 2),
                    "rounds": len(self.core_seconds),
                    "transients": transients,
                    "resident_mb": max((detail["resident_mb"] for detail in self.rounds), default=0.0),
                    "round_detail": self.rounds,
                }
            ],
        }
        if self.cell.both_low:
            results["clear_preset"] = joint
        return results

    def constraint_grids(self):
        """index_1, index_2 and committed values (None where there are none to seed from) of every setup and hold table."""
        keys = self.config.constraint_keys(self.corner.name, self.cell.name)
        if not keys:
            return {}
        if self.config.grid_from:
            library = self.root / self.config.grid_from / self.corner.name / f"{self.cell.name}.lib"
            found = constraint_tables.committed(library, self.cell, keys)
            grids = {}
            for key, table in found.items():
                i1, i2, values = constraint_tables.select(*table, self.config.constraint_points, f"{library} {key}")
                grids[key] = (i1, i2, None if self.config.search == "wide" else values)
            return grids
        grid = list(self.config.constraint_grid)
        if not grid:
            raise SlateError(f"{self.label}: {self.config.path} gives no grid.constraint_ns")
        return {key: (grid, grid, None) for key in keys}

    def constraint_points(self, grids):
        """(bench, slew1, slew2, seed, store) of every grid point, row by row."""
        benches = {bench.key: bench for bench in self.cell.constraints}
        points = []
        for key, (index_1, index_2, values) in grids.items():
            for i, x1 in enumerate(index_1):
                for j, x2 in enumerate(index_2):
                    if values is not None:
                        seed = constraint_tables.new_search(constraint.Seed(values[i][j]), benches[key])
                    elif self.config.search == "seeded":
                        seed = constraint_tables.new_search(constraint_tables.chain_seed(key, index_1, index_2, i, j), benches[key])
                    else:
                        seed = constraint.Seed()
                    points.append((benches[key], x1, x2, seed, constraint_tables.store(key, i, j)))
        return points

    @staticmethod
    def store_constraints(tables, searches):
        for search in searches:
            if search.key not in tables:
                raise SlateError(f"result for {search.key}, which this round did not ask for")
            rows = tables[search.key]["rows"]
            slot = next((key for key in rows if same_slew(key[0], search.slew1) and same_slew(key[1], search.slew2)), (search.slew1, search.slew2))
            rows.setdefault(slot, {})[search.state] = search

    @staticmethod
    def find2(rows, x1, x2, label=""):
        for key, row in rows.items():
            if same_slew(key[0], x1) and same_slew(key[1], x2):
                return row
        raise SlateError(f"{label}: no result at slews {x1:.6e} s, {x2:.6e} s")

    @staticmethod
    def constraint_value(row, label):
        """The written value of one point: the largest offset over its states, of which one at least was found inside its bracket."""
        if not any(search.inside for search in row.values()):
            raise SlateError(f"{label}: no state of the point was bisected to its value")
        return max(search.offset for search in row.values())

    def constraint_lookup(self, table):
        index_1, index_2 = sorted(table["index_1"]), sorted(table["index_2"])
        values = [[self.constraint_value(self.find2(table["rows"], x1, x2), self.label) for x2 in index_2] for x1 in index_1]
        return Table2(index_1, index_2, values)

    def refine_constraints(self, tables, refiners):
        """Add a row or column where interpolation misses a midpoint by more than half the bound; returns transients."""
        benches = {bench.key: bench for bench in self.cell.constraints}
        for key, table in tables.items():
            refiners[key] = constraint_tables.Refinement(table["index_1"], table["index_2"], MAX_ADDITIONS)
        transients, round_number = 0, 0
        while True:
            plan = []
            for key, refiner in refiners.items():
                lookup = self.constraint_lookup(tables[key])
                plan += [(key, check, lookup(check[4], check[5])) for check in refiner.checks(lookup)]
            if not plan and not any(refiner.pending[1] or refiner.pending[2] for refiner in refiners.values()):
                return transients
            round_number += 1
            cpoints = [
                (benches[key], check[4], check[5], constraint_tables.check_seed(value), f"c_check_{number}")
                for number, (key, check, value) in enumerate(plan)
            ]
            if cpoints:
                transients += self.run_round(f"crefine{round_number}", [], cpoints=cpoints)[3]
            else:
                self.csearches = []
            found = {key: {"rows": {}} for key in refiners}
            self.store_constraints(found, self.csearches)
            outcomes = {key: {} for key in refiners}
            for key, check, _ in plan:
                row = self.find2(found[key]["rows"], check[4], check[5], f"{self.label} {key} refinement")
                inside = not any(search.kind == 3 for search in row.values()) and any(search.kind == 1 for search in row.values())
                outcomes[key][tuple(check[:4])] = inside

            added = []
            for key, refiner in refiners.items():
                lookup = self.constraint_lookup(tables[key])
                grown = refiner.judge(outcomes[key])
                for x1 in refiner.index[1]:
                    for x2 in refiner.index[2]:
                        if x1 in grown[1] or x2 in grown[2]:
                            added.append((key, x1, x2, lookup(x1, x2)))
            if added:
                cpoints = constraint_tables.added_points(added, benches, refiners)
                # an added point lies where interpolation missed by more than half the bound, so any may fall back
                transients += self.run_round(f"crefine{round_number}add", [], cpoints=cpoints, share=1.0)[3]
                self.store_constraints(tables, self.csearches)
            for key, refiner in refiners.items():
                tables[key]["index_1"], tables[key]["index_2"] = list(refiner.index[1]), list(refiner.index[2])

    def constraint_result(self, key, table, refiner):
        bench = next(bench for bench in self.cell.constraints if bench.key == key)
        index_1, index_2 = sorted(table["index_1"]), sorted(table["index_2"])
        rows = [[self.find2(table["rows"], x1, x2, f"{self.label} {key}") for x2 in index_2] for x1 in index_1]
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
            "values": [[self.constraint_value(row, f"{self.label} {key}") for row in line] for line in rows],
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

    @staticmethod
    def find(table, slew):
        for key in table:
            if same_slew(key, slew):
                return key
        raise SlateError(f"no result at slew {slew:.6e} s")

    @staticmethod
    def store(measured, searches):
        for key, table in measured.items():
            table.update(by_slew(searches, *key.rsplit("_", 1)))

    def value(self, row):
        return max(search.width for search in row.values())

    def refine(self, grids, measured, tried, misses, benches):
        """Add interval midpoints where interpolation misses them by more than half the bound."""
        transients = 0
        done = {key: set() for key in grids}
        additions = {key: 0 for key in grids}
        round_number = 0
        while True:
            candidates = []
            for key, grid in grids.items():
                for low, high, middle in zip(grid, grid[1:], refine_candidates(grid)):
                    if (low, high) not in done[key]:
                        candidates.append((key, low, high, float(middle)))
            if not candidates:
                return transients
            round_number += 1
            points = []
            for key, _, _, middle in candidates:
                seed = None
                if self.config.search == "seeded":
                    grid = grids[key]
                    values = [self.value(measured[key][self.find(measured[key], s)]) for s in grid]
                    seed = Table1(grid, values)(middle)
                points.append((benches[key], middle, seed))
            # A midpoint joins the grid only when interpolation misses it by
            # more than half the bound, twice the seeded bracket, so every
            # addition falls back to the wide search; the cap allows all of them.
            searches, _, _, count = self.run_round(f"refine{round_number}", points, share=1.0)
            transients += count
            fresh = {key: {} for key in grids}
            self.store(fresh, searches)
            for key, low, high, middle in candidates:
                row = fresh[key][self.find(fresh[key], middle)]
                simulated = self.value(row)
                grid = grids[key]
                values = [self.value(measured[key][self.find(measured[key], s)]) for s in grid]
                predicted = Table1(grid, values)(middle)
                error = abs(predicted - simulated)
                if error > 0.5 * bound(simulated):
                    if additions[key] < MAX_ADDITIONS:
                        additions[key] += 1
                        grid.append(middle)
                        grid.sort()
                        measured[key][middle] = row
                        continue
                    misses.setdefault(key, []).append(
                        {"slew": middle, "error": error, "bound": bound(simulated), "simulated": simulated}
                    )
                tried[key].append(middle)
                done[key].add((low, high))


def write_results(results, root=ROOT):
    path = results_path(results["config"], results["corner"]["name"], results["cell"], root)
    path.parent.mkdir(parents=True, exist_ok=True)
    failed = path.with_suffix(".failed.json")
    if failed.exists():
        failed.unlink()
    path.write_text(json.dumps(results, indent=1) + "\n")
    return path


def write_failure(config_name, corner_name, cell_name, message, root=ROOT):
    """Record a failed session and drop the cell's old results, so that no stale value is written."""
    path = results_path(config_name, corner_name, cell_name, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    if path.exists():
        path.unlink()
    failed = path.with_suffix(".failed.json")
    failed.write_text(json.dumps({"cell": cell_name, "corner": corner_name, "config": config_name, "message": message}, indent=1) + "\n")
    return failed
