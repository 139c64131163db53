"""Characterise one cell at one corner: grid session, refinement sessions, results file."""

import json
from concurrent.futures import ThreadPoolExecutor
import math
import sys
import threading
import time
from pathlib import Path

from slate import __version__, cells, kit
from slate.errors import SlateError
from slate.measure import capacitance, constraint, constraint_tables, mpw, state
from slate.session import Session

ROOT = Path(__file__).resolve().parent.parent

# A session may run this share of its points again with the wide search
# before its transient cap stops it.
FALLBACK_SHARE = 0.25


def by_corner(sessions, work, jobs):
    """work(corner, cell) for every session in one pool, so that no corner waits for the last; outcomes by corner."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(corner, pool.submit(work, corner, cell)) for corner, cell in sessions]
        done = [(corner, future.result()) for corner, future in futures]
    return {corner: [outcome for name, outcome in done if name == corner] for corner, _ in sessions}


def results_path(config_name, corner_name, cell_name, root=ROOT):
    return root / "build" / "results" / config_name / corner_name / f"{cell_name}.json"


def run_folder(config_name, corner_name, cell_name, root=ROOT):
    return root / "build" / "runs" / config_name / corner_name / cell_name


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
        self.pulses = mpw.Rounds(self)
        self.setups = constraint_tables.Rounds(self)
        self.csearches = []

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
        points = self.pulses.points(self.pulses.planned())
        _, expected = self.plan_round(points, with_capacitance=True, cpoints=self.setups.points(self.setups.planned()))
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
        extra += [name for bench, *_, stored in cpoints for name in constraint.slope_names(bench, stored)]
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
                # passes whose output still moved late in the short window, judged again under the long one
                "unsettled": sum(1 for line in lines if line.kind == "retry" and line.fields.get("reason") == "unsettled"),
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
        header = kit.read_header(kit.shipped_library(self.corner.name) or kit.shipped_library("tt"))
        max_transition = float(header["default_max_transition"]) * kit.time_scale(header)

        # grid round: pulse widths, capacitances, joint states, setup and hold
        pulses, setups = self.pulses.planned(), self.setups.planned()
        for key, (grid, _) in pulses.items():
            if abs(grid[-1] - max_transition) > 1e-15:
                raise SlateError(f"{self.label}: {key} grid ends at {grid[-1]:.4e} s, not at max_transition {max_transition:.4e} s")
        for key, (index_1, index_2, _) in setups.items():
            for index in (index_1, index_2):
                if abs(index[-1] - max_transition) > 1e-15:
                    raise SlateError(f"{self.label}: {key} index ends at {index[-1]:.4e} s, not at max_transition {max_transition:.4e} s")
        searches, caps, joint, transients = self.run_round("grid", self.pulses.points(pulses), with_capacitance=True, cpoints=self.setups.points(setups))
        self.setups.take(setups, self.csearches)
        self.pulses.take(pulses, searches)

        # refinement: pulse widths first, then setup and hold
        if self.config.refine:
            transients += self.pulses.refine()
            transients += self.setups.refine()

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
            "mpw": self.pulses.results(),
            "constraints": self.setups.results(),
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
