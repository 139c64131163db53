"""Direct simulation at slews that no table saw, against interpolation of the written tables."""

import json
import sys
import time
from dataclasses import dataclass

from slate.characterize import ROOT, Worker, bound, by_corner, by_slew, results_path, same_slew
from slate.errors import SlateError
from slate.table import Table1, unseen_points


@dataclass
class Point:
    slew: float
    predicted: float
    simulated: float = None  # None where a check only bracketed the width
    lower: float = 0.0  # a checked width lies above lower ...
    upper: float = 0.0  # ... and at or below upper

    @property
    def measured(self):
        return self.simulated is not None

    @property
    def error(self):
        return self.predicted - self.simulated

    @property
    def limit(self):
        return bound(self.simulated if self.measured else self.predicted)

    @property
    def ratio(self):
        """Error over bound; a checked point is within its bound by construction and counts as 0."""
        return abs(self.error) / self.limit if self.measured else 0.0


def plan(table):
    """Unseen slews of one table, refused if one coincides with a grid point or a tried midpoint."""
    points = [float(x) for x in unseen_points(table["index"])]
    seen = list(table["index"]) + list(table.get("tried_midpoints", []))
    for point in points:
        for other in seen:
            if abs(point - other) <= 1e-6 * max(abs(point), 1e-15):
                raise SlateError(f"{table['pin']} {table['pulse']}: unseen slew {point:.6e} s was seen at {other:.6e} s")
    return points


def worst(points):
    """The point with the largest error against its own bound."""
    if not points:
        raise SlateError("no unseen point to judge")
    return max(points, key=lambda point: point.ratio)


def judge(table, simulated):
    """Points of one table from {slew: width} or {slew: (lower, upper)} of a check."""
    lookup = Table1(table["index"], table["values"])
    points = []
    for slew in plan(table):
        match = [value for key, value in simulated.items() if same_slew(key, slew)]
        if len(match) != 1:
            raise SlateError(f"{table['pin']} {table['pulse']}: no simulated width at unseen slew {slew:.6e} s")
        if isinstance(match[0], tuple):
            points.append(Point(slew, lookup(slew), None, *match[0]))
        else:
            points.append(Point(slew, lookup(slew), match[0]))
    return points


def simulated_widths(searches, table):
    """The written width at each unseen slew, or the bracket that a check put it in."""
    found = {}
    for slew, states in by_slew(searches, table["pin"], table["pulse"]).items():
        row = list(states.values())
        if row[0].check and not any(search.fallback for search in row):
            found[slew] = (row[0].lower, row[0].upper)
        else:
            found[slew] = max(search.width for search in row)
    return found


def check_cell(config, corner, cell, root=ROOT, quiet=False):
    path = results_path(config.name, corner, cell, root)
    if not path.is_file():
        raise SlateError(f"no results for {cell} at {corner}: {path} (run characterize first)")
    results = json.loads(path.read_text())
    worker = Worker(config, corner, cell, root=root, quiet=quiet, folder=root / "build" / "runs" / f"unseen-{config.name}" / corner / cell)
    worker.session.prepare()
    benches = {bench.key: bench for bench in worker.cell.mpw}
    # each unseen point is seeded with the width that the table interpolates there
    points = []
    for table in results["mpw"]:
        key = f"{table['pin']}_{table['pulse']}"
        lookup = Table1(table["index"], table["values"])
        points += [(benches[key], slew, lookup(slew)) for slew in plan(table)]
    started = time.time()
    check = config.unseen == "check"
    searches, _, _, transients = worker.run_round("unseen", points, check=check)
    rows = []
    for table in results["mpw"]:
        judged = judge(table, simulated_widths(searches, table))
        rows.append({"cell": cell, "table": table, "points": judged, "worst": worst(judged)})
    return {
        "cell": cell,
        "run": results["run"],
        "rows": rows,
        "transients": transients,
        "fallbacks": worker.rounds[-1]["fallbacks"],
        "cap": worker.rounds[-1]["cap"],
        "core_seconds": sum(worker.core_seconds),
        "seconds": time.time() - started,
    }


def worst_text(point):
    if point.measured:
        return f"{point.error * 1e12:+.2f}"
    return "within bound"


def report(config, corner, outcomes, path):
    if config.unseen == "check":
        method = [
            "interval of its index. Each point is run at two widths around the width that linear interpolation of",
            "the table gives there, the widths at which the error would reach its bound. A point whose width lies",
            "between them is within its bound. A point outside is searched in full and its error is given.",
        ]
    else:
        method = [
            "interval of its index and compared with linear interpolation of the table. Each point is searched in a",
            "bracket around the interpolated width, and with the wide search where the width lies outside it.",
        ]
    lines = [
        f"# Unseen-slew check, {config.name} at {corner}",
        "",
        "Generated by `python -m slate unseen`. Each table is simulated directly at 0.3 and 0.7 of every",
        *method,
        "The bound is 5% or 2 ps, whichever is larger, of the simulated width; the worst point is the one with",
        "the largest error against its own bound.",
        "",
        "| cell | pin | pulse | results run | points | worst error (ps) | at slew (ns) | bound (ps) | verdict |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    missed = []
    for outcome in outcomes:
        for row in outcome["rows"]:
            point = row["worst"]
            verdict = "pass" if point.ratio <= 1 else "MISS"
            if verdict == "MISS":
                missed.append(f"{row['cell']} {row['table']['pin']} {row['table']['pulse']}")
            where = f"{point.slew * 1e9:.5g}" if point.measured else "every point"
            lines.append(
                f"| {row['cell']} | {row['table']['pin']} | {row['table']['pulse']} | {outcome['run']} | {len(row['points'])} | "
                f"{worst_text(point)} | {where} | {point.limit * 1e12:.2f} | {verdict} |"
            )
    lines += ["", "| cell | transients | cap | points that fell back | core-seconds |", "|---|---|---|---|---|"]
    for outcome in outcomes:
        lines.append(
            f"| {outcome['cell']} | {outcome['transients']} | {outcome['cap']} | {outcome['fallbacks']} | {outcome['core_seconds']:.1f} |"
        )
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return missed


def plot(outcomes, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = [row for outcome in outcomes for row in outcome["rows"]]
    figure, axes = plt.subplots(len(rows), 1, figsize=(7, 2.6 * len(rows)), squeeze=False)
    for axis, row in zip(axes[:, 0], rows):
        table = row["table"]
        axis.plot([x * 1e9 for x in table["index"]], [y * 1e9 for y in table["values"]], "o-", label="table")
        measured = [p for p in row["points"] if p.measured]
        checked = [p for p in row["points"] if not p.measured]
        if measured:
            axis.plot([p.slew * 1e9 for p in measured], [p.simulated * 1e9 for p in measured], "x", label="unseen, ngspice")
        if checked:
            axis.errorbar(
                [p.slew * 1e9 for p in checked],
                [(p.lower + p.upper) / 2 * 1e9 for p in checked],
                yerr=[(p.upper - p.lower) / 2 * 1e9 for p in checked],
                fmt="none",
                label="unseen, ngspice bracket",
            )
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_title(f"{row['cell']} {table['pin']} {table['pulse']}", fontsize=9)
        axis.set_xlabel("transition (ns)")
        axis.set_ylabel("width (ns)")
        axis.legend(fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(config, jobs=1, root=ROOT, sessions=None):
    status = 0
    sessions = config.sessions if sessions is None else sessions
    if not sessions:
        raise SlateError("no session to check")
    done = by_corner(sessions, lambda corner, cell: check_cell(config, corner, cell, root), jobs)
    for corner, outcomes in done.items():
        path = root / "reports" / f"unseen_{config.name}_{corner}.md"
        missed = report(config, corner, outcomes, path)
        plot(outcomes, root / "build" / "reports" / f"unseen_{config.name}_{corner}.png")
        print(path.read_text())
        if missed:
            print(f"unseen-slew check missed: {', '.join(missed)}", file=sys.stderr)
            status = 1
    return status
