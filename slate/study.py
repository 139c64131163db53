"""Convergence study of the step setting: each point against the reference, and a sweep of verdicts."""

import hashlib
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from slate import __version__, cells
from slate import config as configs
from slate.characterize import ROOT, Worker
from slate.measure.mpw import by_slew, committed_tables
from slate.session import same_slew
from slate.measure.constraint_tables import committed, interpolate
from slate.errors import SlateError
from slate.measure import constraint
from slate.table import Table1

AGREEMENT = 0.5e-12  # a setting passes where every point lies this close to the reference
# The study's searches stop at a tenth of the agreement, so that two settings
# whose limits agree are not set apart by where their brackets happened to end.
RESOLUTION = 0.05e-12
SWEEP_STEP = 0.5e-12
SWEEP_SPAN = 10e-12
CORNER = "tt"

FIRST_MPW, FIRST_CON, LAST = 0.005e-9, 0.0186e-9, 2.5074e-9


@dataclass(frozen=True)
class Point:
    cell: str
    key: str  # pulse-width table (PIN_pulse) or setup and hold table (PIN_kind_edge)
    slew1: float
    slew2: float = 0.0  # 0 for a pulse width
    open_ns: float = None  # latch preparation; None for the cell's own benches

    @property
    def constraint(self):
        return bool(self.slew2)

    @property
    def group(self):
        """Points that share one session: a cell and one latch preparation."""
        return self.cell if self.open_ns is None else f"{self.cell}-open{self.open_ns:g}"

    @property
    def name(self):
        where = f"{self.slew1 * 1e9:g}, {self.slew2 * 1e9:g}" if self.constraint else f"{self.slew1 * 1e9:g}"
        prep = "" if self.open_ns is None else (" from the operating point" if not self.open_ns else f" opened {self.open_ns:g} ns ahead")
        return f"{self.cell} {self.key} ({where}) ns{prep}"


# Every arc kind of the library at its first and last slew, the latch in its
# 3 ns preparation, and the latch hold of the review in both preparations.
POINTS = tuple(
    [Point(cell, key, slew) for cell, key in (("sg13g2_dfrbp_1", "CLK_high"), ("sg13g2_dfrbp_1", "RESET_B_low"), ("sg13g2_dlhq_1", "GATE_high")) for slew in (FIRST_MPW, LAST)]
    + [
        Point(cell, f"D_{kind}_{edge}", slew, slew, None if cell == "sg13g2_dfrbp_1" else cells.LATCH_OPEN)
        for cell in ("sg13g2_dfrbp_1", "sg13g2_dlhq_1")
        for kind in ("setup", "hold")
        for edge in ("rise", "fall")
        for slew in (FIRST_CON, LAST)
    ]
    + [Point("sg13g2_dlhq_1", "D_hold_rise", 0.0966e-9, 0.0186e-9, open_ns) for open_ns in (0.0, cells.LATCH_OPEN)]
)

# The reference and the candidates. The last is the review's case of a
# loosened reltol under the lifted step, which the sweep must catch.
SETTINGS = (
    configs.REFERENCE,
    configs.FIXED_10PS,
    configs.Setting("trap", 1e-3, 7.0, 5e-12),
    configs.Setting("trap", 1e-4, 1.0, 5e-12),
    configs.Setting("trap", 1e-4, 1.0, 20e-12),
    configs.Setting("gear", 1e-4, 1.0, 20e-12),
    configs.Setting("trap", 1e-4, 1.0, 100e-12),
    configs.Setting("trap", 1e-3, 1.0, 100e-12),
)


def slug(setting):
    return f"{setting.method}-r{setting.reltol:g}-t{setting.trtol:g}-{setting.max_step * 1e12:g}ps"


def benches(point):
    cell = cells.get(point.cell)
    if not point.constraint:
        return next(bench for bench in cell.mpw if bench.key == point.key)
    listed = cell.constraints if point.open_ns is None else cells.latch_benches(point.cell, point.open_ns)
    return next(bench for bench in listed if bench.key == point.key)


def seeds(points, library_root):
    """The committed value at every point, from lib/tt."""
    found = {}
    for point in points:
        cell = cells.get(point.cell)
        library = library_root / CORNER / f"{point.cell}.lib"
        if point.constraint:
            index_1, index_2, values = committed(library, cell, [point.key])[point.key]
            found[point] = float(interpolate(index_1, index_2, values)(point.slew1, point.slew2))
        else:
            index, values = committed_tables(library, cell)[point.key]
            found[point] = float(Table1(index, values)(point.slew1))
    return found


def probes(value, floor):
    """Offsets or widths of the sweep around a point's value, none under floor."""
    count = round(SWEEP_SPAN / SWEEP_STEP)
    return [value + step * SWEEP_STEP for step in range(-count, count + 1) if value + step * SWEEP_STEP >= floor * (1 + 1e-6)]


def mpw_check_seed(width):
    """The seed whose check bracket starts exactly at width (mpw.check_bracket, inverted)."""
    return max(1.05 * width, width + 2e-12)


def verdicts(lines, point):
    """(offset or width, state, passed) of every transient of a point."""
    found = []
    for line in lines:
        if line.kind != "step":
            continue
        if point.constraint:
            if line.words[:2] != ["con", point.key] or not (same_slew(float(line.fields["slew1"]), point.slew1) and same_slew(float(line.fields["slew2"]), point.slew2)):
                continue
            at, state = float(line.fields["offset"]), line.words[2]
        else:
            pin, pulse = point.key.rsplit("_", 1)
            if line.words[:3] != ["mpw", pin, pulse] or not same_slew(float(line.fields["slew"]), point.slew1):
                continue
            at, state = float(line.fields["width"]), line.words[3]
        if line.fields.get("verdict") not in ("pass", "fail"):
            raise SlateError(f"{point.name}: undecided verdict on line {line.number}: {line.text}")
        found.append((at, state, line.fields["verdict"] == "pass"))
    return found


def monotonic(found):
    """States whose sweep shows a fail at an offset as large as a pass or larger, with the least pass and the largest fail."""
    broken = {}
    for state in sorted({state for _, state, _ in found}):
        passes = [at for at, name, passed in found if name == state and passed]
        fails = [at for at, name, passed in found if name == state and not passed]
        if passes and fails and max(fails) >= min(passes):
            broken[state] = (min(passes), max(fails))
    return broken


def fingerprint(setting, group, points, seeded, sweep):
    """What a stored outcome of a session was made from: its points, benches, seeds and the code that ran it."""
    code = Path(__file__).resolve().parent
    texts = [path.read_text() for folder in (code.parent / "decks", code / "measure") for path in sorted(folder.iterdir()) if path.is_file() and path.suffix != ".pyc"]
    texts += [(code / name).read_text() for name in ("study.py", "characterize.py", "session.py", "config.py", "kit.py")]
    texts.append(json.dumps([setting.label, group, sweep, RESOLUTION, SWEEP_STEP, SWEEP_SPAN, [(point.name, repr(benches(point)), seeded[point]) for point in points]]))
    return hashlib.sha256("\n".join(texts).encode()).hexdigest()


def run_group(setting, group, points, seeded, root=ROOT, sweep=True):
    """One session: the values of its points, then the sweep around each.

    The outcome is kept in the run folder with a fingerprint of what made it,
    so that a study that gains a setting runs only the new sessions.
    """
    folder = root / "build" / "runs" / "study" / slug(setting) / group
    stored = folder / "outcome.json"
    stamp = fingerprint(setting, group, points, seeded, sweep)
    if stored.is_file():
        try:
            data = json.loads(stored.read_text())
        except ValueError:
            data = {}
        by_name = {point.name: point for point in points}
        try:
            if data.get("fingerprint") != stamp:
                raise KeyError("fingerprint")
            return {
                "values": {by_name[name]: value for name, value in data["values"].items()},
                "broken": {by_name[name]: {state: tuple(pair) for state, pair in broken.items()} for name, broken in data["broken"].items()},
                "probed": {by_name[name]: count for name, count in data["probed"].items()},
                "swept": {by_name[name]: count for name, count in data["swept"].items()},
                "rounds": data["rounds"],
                "time_points": data["time_points"],
                "reused": True,
            }
        except KeyError:
            pass  # made from other code, points or seeds: measured again
    outcome = measure_group(setting, group, points, seeded, root, sweep)
    folder.mkdir(parents=True, exist_ok=True)
    stored.write_text(json.dumps({
        "fingerprint": stamp,
        "values": {point.name: value for point, value in outcome["values"].items()},
        "broken": {point.name: broken for point, broken in outcome["broken"].items()},
        "probed": {point.name: count for point, count in outcome["probed"].items()},
        "swept": {point.name: count for point, count in outcome["swept"].items()},
        "rounds": outcome["rounds"],
        "time_points": outcome["time_points"],
    }) + "\n")
    return outcome


def measure_group(setting, group, points, seeded, root=ROOT, sweep=True):
    cell = points[0].cell
    study = configs.Config(name="study", corners=[CORNER], cells=[cell], setting=setting, search="seeded")
    folder = root / "build" / "runs" / "study" / slug(setting) / group
    worker = Worker(study, CORNER, cell, root=root, quiet=True, folder=folder)
    worker.mpw_resolution = RESOLUTION
    worker.session.prepare()
    stores = {point: f"study_{number}" for number, point in enumerate(points)}

    mpw_points = [(benches(point), point.slew1, seeded[point]) for point in points if not point.constraint]
    con_points = [(benches(point), point.slew1, point.slew2, constraint.Seed(seeded[point], resolution=RESOLUTION), stores[point]) for point in points if point.constraint]
    # the finer bisection runs past the seeded count, so the cap allows every point to fall back
    searches, _, _, _ = worker.run_round("values", mpw_points, share=1.0, cpoints=con_points)
    csearches, lines = worker.csearches, worker.lines
    rounds = [dict(worker.rounds[-1])]

    values = {}
    for point in points:
        if point.constraint:
            row = [search for search in csearches if search.key == point.key and same_slew(search.slew1, point.slew1) and same_slew(search.slew2, point.slew2)]
            values[point] = max(search.offset for search in row)
        else:
            pin, pulse = point.key.rsplit("_", 1)
            table = by_slew(searches, pin, pulse)
            row = table[next(slew for slew in table if same_slew(slew, point.slew1))]
            values[point] = max(search.width for search in row.values())
    found = {point: verdicts(lines, point) for point in points}
    swept = {point: 0 for point in points}
    steps = [line for line in lines if line.kind == "step"]

    if sweep:
        mpw_probes, con_probes = [], []
        for number, point in enumerate(points):
            bench = benches(point)
            if point.constraint:
                for index, offset in enumerate(probes(values[point], -1.0)):
                    seed = constraint.Seed(offset + constraint.Q_LEAST, constraint.Q_LEAST, check=True, fallback=False)
                    con_probes.append((bench, point.slew1, point.slew2, seed, f"sweep_{number}_{index}"))
            else:
                for width in probes(values[point], point.slew1 / 0.6):
                    mpw_probes.append((bench, point.slew1, mpw_check_seed(width)))
        # A width probe whose variants all pass at its lower end, or one more than
        # 5% under the limit, is searched wide, which adds verdicts and costs
        # transients; the cap allows every probe to fall back.
        worker.run_round("sweep", mpw_probes, check=True, share=1.0, cpoints=con_probes)
        sweep_lines = worker.lines
        rounds.append(dict(worker.rounds[-1]))
        for point in points:
            probed = verdicts(sweep_lines, point)
            swept[point] = len(probed)
            found[point] += probed
        steps += [line for line in sweep_lines if line.kind == "step"]

    points_per = [float(line.fields["points"]) for line in steps if "points" in line.fields]
    return {
        "values": {point: values[point] for point in points},
        "broken": {point: monotonic(found[point]) for point in points} if sweep else {},
        "probed": {point: len(found[point]) for point in points},
        "swept": swept,
        "rounds": rounds,
        "time_points": points_per,
    }


def judge(reference, outcome, swept=True):
    """Errors against the reference by point, and whether the setting passes.

    A swept setting passes a point only where its sweep gave verdicts.
    """
    rows = []
    passed = True
    for group, result in outcome.items():
        for point, value in result["values"].items():
            error = value - reference[group]["values"][point]
            broken = result["broken"].get(point, {})
            probes_run = result["swept"].get(point, 0)
            ok = abs(error) <= AGREEMENT + 1e-15 and not broken and (probes_run > 0 or not swept)
            passed = passed and ok
            rows.append({"point": point.name, "value_ps": value * 1e12, "error_ps": error * 1e12, "probed": result["probed"][point], "swept": probes_run, "not_monotonic": {state: [at * 1e12 for at in pair] for state, pair in broken.items()}, "passed": ok})
    return rows, passed


def cost(outcome):
    transients = sum(detail["transients"] for result in outcome.values() for detail in result["rounds"])
    seconds = sum(detail["core_seconds"] for result in outcome.values() for detail in result["rounds"])
    points = [count for result in outcome.values() for count in result["time_points"]]
    return {"transients": transients, "core_seconds": seconds, "core_seconds_per_transient": seconds / transients, "time_points_per_transient": sum(points) / len(points)}


def report(entries, path):
    lines = [
        "# Convergence study of the step setting",
        "",
        f"Generated by `python -m slate study` ({time.strftime('%Y-%m-%dT%H:%M:%SZ', time.gmtime())}). Every point is searched under each setting, seeded",
        f"with its committed value in lib/{CORNER}, and compared with the same search under the reference (gear, 1 ps maximum step).",
        f"A setting passes where every point lies within {AGREEMENT * 1e12:g} ps of the reference and a sweep in {SWEEP_STEP * 1e12:g} ps steps over",
        f"{SWEEP_SPAN * 1e12:g} ps either side of each point's own value shows no fail at a larger offset or width than a pass.",
        "Costs are over every transient of the setting, values and sweep, on one core each.",
        "",
        "| setting | passed | worst error (ps) | not monotonic | time points per transient | core-s per transient | transients |",
        "|---|---|---|---|---|---|---|",
    ]
    for entry in entries:
        worst = max((row for row in entry["rows"]), key=lambda row: abs(row["error_ps"]))
        broken = sum(1 for row in entry["rows"] if row["not_monotonic"])
        swept = "not swept" if entry["reference"] else str(broken)
        lines.append(
            f"| {entry['setting']} | {'reference' if entry['reference'] else ('yes' if entry['passed'] else 'no')} | "
            f"{worst['error_ps']:+.2f} ({worst['point']}) | {swept} | {entry['cost']['time_points_per_transient']:.0f} | "
            f"{entry['cost']['core_seconds_per_transient']:.3f} | {entry['cost']['transients']} |"
        )
    lines += ["", "## Every point", "", "| point | " + " | ".join(entry["setting"] for entry in entries) + " |", "|---|" + "---|" * len(entries)]
    names = [row["point"] for row in entries[0]["rows"]]
    for name in names:
        cells_ = []
        for entry in entries:
            row = next(row for row in entry["rows"] if row["point"] == name)
            text = f"{row['value_ps']:.2f}" if entry["reference"] else f"{row['error_ps']:+.2f}"
            if row["not_monotonic"]:
                text += " (not monotonic)"
            cells_.append(text)
        lines.append(f"| {name} | " + " | ".join(cells_) + " |")
    lines += ["", "The reference column gives each value in ps, the others their difference from it."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(root=ROOT, settings=SETTINGS, jobs=1):
    if settings[0] != configs.REFERENCE:
        raise SlateError("the study's first setting must be its reference")
    seeded = seeds(POINTS, root / "lib")
    started = time.time()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        for setting in settings:
            groups = {}
            for point in POINTS:
                groups.setdefault(point.group, []).append(point)
            for group, points in groups.items():
                futures[(setting, group)] = pool.submit(run_group, setting, group, points, seeded, root, setting != configs.REFERENCE)
        outcomes = {}
        for (setting, group), future in futures.items():
            outcomes.setdefault(setting, {})[group] = future.result()
            how = "reused" if outcomes[setting][group].get("reused") else "done"
            print(f"study: {setting.label} {group} {how} after {time.time() - started:.0f} s", file=sys.stderr, flush=True)
    reference = outcomes[configs.REFERENCE]
    entries = []
    for setting in settings:
        rows, passed = judge(reference, outcomes[setting], swept=setting != configs.REFERENCE)
        entries.append({"setting": setting.label, "reference": setting == configs.REFERENCE, "passed": passed if setting != configs.REFERENCE else True, "rows": rows, "cost": cost(outcomes[setting])})
    report(entries, root / "reports" / "study.md")
    data = {"generator": f"slate study {__version__}", "agreement_ps": AGREEMENT * 1e12, "settings": entries}
    (root / "reports" / "study.json").write_text(json.dumps(data, indent=1) + "\n")
    print((root / "reports" / "study.md").read_text())
    passing = [entry for entry in entries if entry["passed"] and not entry["reference"]]
    if not passing:
        print("study: no candidate setting passed", file=sys.stderr)
        return 1
    cheapest = min(passing, key=lambda entry: entry["cost"]["core_seconds_per_transient"])
    print(f"study: cheapest passing setting {cheapest['setting']}", file=sys.stderr)
    return 0
