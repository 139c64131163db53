"""Direct simulation at slews that no table saw, against interpolation of the written tables."""

import json
import sys
import time
from dataclasses import dataclass

from slate.measure import constraint_tables
from slate.characterize import FALLBACK_SHARE, ROOT, Worker, by_corner, results_path
from slate.measure.mpw import bound, by_slew, committed_tables
from slate.session import same_slew
from slate.errors import SlateError
from slate.measure.constraint import BOUND
from slate.table import Table1, Table2, unseen_points, unseen_points_2d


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


@dataclass
class Point2:
    """An unseen point of a setup or hold table, held to an absolute bound."""

    slew1: float
    slew2: float
    predicted: float
    simulated: float = None
    lower: float = 0.0
    upper: float = 0.0

    @property
    def measured(self):
        return self.simulated is not None

    @property
    def error(self):
        return self.predicted - self.simulated

    @property
    def limit(self):
        return BOUND

    @property
    def ratio(self):
        return abs(self.error) / self.limit if self.measured else 0.0


def plan2(table):
    """Unseen (slew1, slew2) of a 2-D table, refused if one lies on an index value or a tried midpoint of its axis."""
    points = unseen_points_2d(table["index_1"], table["index_2"])
    for axis in (1, 2):
        seen = list(table[f"index_{axis}"]) + list(table.get(f"tried_{axis}", []))
        for point in points:
            for other in seen:
                if abs(point[axis - 1] - other) <= 1e-6 * max(abs(other), 1e-15):
                    raise SlateError(f"{table['key']}: unseen slew {point[axis - 1]:.6e} s of axis {axis} was seen at {other:.6e} s")
    return points


def judge2(table, searches):
    """Points of one setup or hold table from the searches of its unseen round."""
    lookup = Table2(table["index_1"], table["index_2"], table["values"])
    rows = {}
    for search in searches:
        if search.key == table["key"]:
            slot = next((key for key in rows if same_slew(key[0], search.slew1) and same_slew(key[1], search.slew2)), (search.slew1, search.slew2))
            rows.setdefault(slot, []).append(search)
    points = []
    for slew1, slew2 in plan2(table):
        match = [row for key, row in rows.items() if same_slew(key[0], slew1) and same_slew(key[1], slew2)]
        if len(match) != 1:
            raise SlateError(f"{table['key']}: no simulated value at unseen slews {slew1:.6e} s, {slew2:.6e} s")
        row = match[0]
        predicted = lookup(slew1, slew2)
        if all(search.check for search in row) and not any(search.fallback for search in row):
            if not all(search.kind == 1 for search in row):
                raise SlateError(f"{table['key']}: check at {slew1:.6e} s, {slew2:.6e} s left its bracket with no search")
            points.append(Point2(slew1, slew2, predicted, None, row[0].lower, row[0].upper))
        else:
            if not any(search.inside for search in row):
                raise SlateError(f"{table['key']}: no state found its value at {slew1:.6e} s, {slew2:.6e} s")
            points.append(Point2(slew1, slew2, predicted, max(search.offset for search in row)))
    return points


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


def committed_constraints(config, corner, cell, root=ROOT):
    """The whole committed setup and hold tables that a sample names, in the form of a results file's.

    The sample re-measures only some index values of each table, so its unseen
    check holds the committed table itself to the bound.
    """
    keys = config.constraint_keys(corner, cell.name)
    if not keys:
        return []
    found = constraint_tables.committed(root / config.grid_from / corner / f"{cell.name}.lib", cell, keys)
    benches = {bench.key: bench for bench in cell.constraints}
    return [
        {
            "key": key,
            "pin": benches[key].pin,
            "related": benches[key].related,
            "timing_type": benches[key].timing_type,
            "edge": benches[key].edge,
            "index_1": index_1,
            "index_2": index_2,
            "values": values,
        }
        for key, (index_1, index_2, values) in found.items()
    ]


def committed_pulse_widths(config, corner, cell, results, root=ROOT):
    """The sample's pulse-width tables with the whole committed index and values.

    A sample may re-measure a few index values of each table (mpw_points), so
    its unseen check holds the committed table itself to the bound.
    """
    found = committed_tables(root / config.grid_from / corner / f"{cell.name}.lib", cell)
    tables = []
    for table in results["mpw"]:
        key = f"{table['pin']}_{table['pulse']}"
        if key not in found:
            raise SlateError(f"{cell.name} at {corner}: the committed library has no {table['pin']} {table['pulse']} table")
        index, values = found[key]
        tables.append({**table, "index": index, "values": values})
    return tables


def check_cell(config, corner, cell, root=ROOT, quiet=False):
    path = results_path(config.name, corner, cell, root)
    if not path.is_file():
        raise SlateError(f"no results for {cell} at {corner}: {path} (run characterize first)")
    results = json.loads(path.read_text())
    worker = Worker(config, corner, cell, root=root, quiet=quiet, folder=root / "build" / "runs" / f"unseen-{config.name}" / corner / cell)
    worker.session.prepare()
    benches = {bench.key: bench for bench in worker.cell.mpw}
    # each unseen point is seeded with the width that the table interpolates there
    mpw_tables = committed_pulse_widths(config, corner, worker.cell, results, root) if config.grid_from else results["mpw"]
    points = []
    for table in mpw_tables:
        key = f"{table['pin']}_{table['pulse']}"
        lookup = Table1(table["index"], table["values"])
        points += [(benches[key], slew, lookup(slew)) for slew in plan(table)]
    check = config.unseen == "check"
    benches2 = {bench.key: bench for bench in worker.cell.constraints}
    constraints = committed_constraints(config, corner, worker.cell, root) if config.grid_from else results.get("constraints", [])
    cpoints = []
    for table in constraints:
        lookup = Table2(table["index_1"], table["index_2"], table["values"])
        for x1, x2 in plan2(table):
            seed = constraint_tables.unseen_seed(lookup(x1, x2), check)
            cpoints.append((benches2[table["key"]], x1, x2, seed, f"c_unseen_{len(cpoints)}"))
    started = time.time()
    # a search of make lib runs every point that misses its bracket wide, to give its error
    searches, _, _, transients = worker.run_round("unseen", points, check=check, cpoints=cpoints, share=FALLBACK_SHARE if check else 1.0)
    rows = []
    for table in mpw_tables:
        judged = judge(table, simulated_widths(searches, table))
        rows.append({"cell": cell, "table": table, "points": judged, "worst": worst(judged)})
    for table in constraints:
        judged = judge2(table, worker.csearches)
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


def table_name(table):
    if "key" in table:
        return table["related"], f"{table['timing_type']} {table['edge']}"
    return table["pin"], table["pulse"]


def where_text(point):
    if not point.measured:
        return "every point"
    if isinstance(point, Point2):
        return f"{point.slew1 * 1e9:.5g}, {point.slew2 * 1e9:.5g}"
    return f"{point.slew * 1e9:.5g}"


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
        "the largest error against its own bound. A setup or hold table is sampled at points off the grid in both",
        "axes, every interval of each axis twice, and held to 5 ps. Its slews are those of D and of the related pin.",
        "",
        "| cell | pin | table | results run | points | worst error (ps) | at slew (ns) | bound (ps) | verdict |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    missed = []
    for outcome in outcomes:
        for row in outcome["rows"]:
            point = row["worst"]
            verdict = "pass" if point.ratio <= 1 else "MISS"
            pin = row["table"]["pin"]
            related, name = table_name(row["table"])
            label = f"{pin} {name}" if "key" not in row["table"] else f"{pin} to {related} | {name}"
            if verdict == "MISS":
                missed.append(f"{row['cell']} {pin} {name} ({worst_text(point)} ps)")
            cells = label if "key" in row["table"] else f"{pin} | {name}"
            lines.append(
                f"| {row['cell']} | {cells} | {outcome['run']} | {len(row['points'])} | "
                f"{worst_text(point)} | {where_text(point)} | {point.limit * 1e12:.2f} | {verdict} |"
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

    rows = [row for outcome in outcomes for row in outcome["rows"] if "key" not in row["table"]]
    if not rows:
        return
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


def plot2(outcomes, path):
    """Each setup and hold table's grid and its unseen points, coloured by error against the 5 ps bound."""
    rows = [row for outcome in outcomes for row in outcome["rows"] if "key" in row["table"]]
    if not rows:
        return
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = 2
    lines = (len(rows) + columns - 1) // columns
    figure, axes = plt.subplots(lines, columns, figsize=(9, 3.6 * lines), squeeze=False)
    for axis in axes.ravel()[len(rows):]:
        axis.set_visible(False)
    for axis, row in zip(axes.ravel(), rows):
        table = row["table"]
        grid = [(x1, x2) for x1 in table["index_1"] for x2 in table["index_2"]]
        axis.plot([x1 * 1e9 for x1, _ in grid], [x2 * 1e9 for _, x2 in grid], ".", color="0.6", markersize=3, label="grid")
        measured = [p for p in row["points"] if p.measured]
        checked = [p for p in row["points"] if not p.measured]
        if measured:
            shown = axis.scatter(
                [p.slew1 * 1e9 for p in measured],
                [p.slew2 * 1e9 for p in measured],
                c=[p.error * 1e12 for p in measured],
                cmap="coolwarm",
                vmin=-BOUND * 1e12,
                vmax=BOUND * 1e12,
                marker="s",
                label="unseen, error (ps)",
            )
            figure.colorbar(shown, ax=axis)
        if checked:
            axis.plot([p.slew1 * 1e9 for p in checked], [p.slew2 * 1e9 for p in checked], "gs", fillstyle="none", label="unseen, within 5 ps")
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_title(f"{row['cell']} {table['pin']} {table['timing_type']} {table['edge']}", fontsize=9)
        axis.set_xlabel(f"{table['pin']} transition (ns)")
        axis.set_ylabel(f"{table['related']} transition (ns)")
        axis.legend(fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def table_key(table):
    return table.get("key") or f"{table['pin']}_{table['pulse']}"


def pending_key(cell, corner, table):
    return f"arc:{cell}/{corner}/{table_key(table)}"


def left_out_path(config_name, corner, root=ROOT):
    return root / "build" / "results" / config_name / f"left_out_{corner}.json"


def leave_out(config, corner, outcomes, root=ROOT, rows=None):
    """Record every table that missed its bound, so that write leaves it out, and give each a pending row.

    A table that passes loses its row. Returns the tables left out.
    """
    from slate import pending

    rows = rows or root / "signoff" / "pending"
    tables = []
    for outcome in outcomes:
        for row in outcome["rows"]:
            point, key = row["worst"], pending_key(outcome["cell"], corner, row["table"])
            if point.ratio > 1:
                tables.append({"cell": outcome["cell"], "run": outcome["run"], "table": table_key(row["table"]), "error": point.error, "bound": point.limit})
                pending.set_row(
                    key,
                    f"left out of the library: the unseen check misses by {point.error * 1e12:+.2f} ps against {point.limit * 1e12:.2f} ps (run {outcome['run']})",
                    rows,
                )
            else:
                pending.remove_row(key, rows)
    # cells that this run did not check keep their entries
    path = left_out_path(config.name, corner, root)
    checked = {outcome["cell"] for outcome in outcomes}
    kept = []
    if path.is_file():
        try:
            kept = [entry for entry in json.loads(path.read_text())["tables"] if entry["cell"] not in checked]
        except (ValueError, KeyError, TypeError) as error:
            raise SlateError(f"{path}: not a list of tables left out: {error}") from None
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"tables": kept + tables}, indent=1) + "\n")
    return tables


def main(config, jobs=1, root=ROOT, sessions=None, leave=False):
    """Check every session; a miss fails, or with leave, is left out of the library and listed in signoff/pending."""
    status = 0
    sessions = config.sessions if sessions is None else sessions
    if not sessions:
        raise SlateError("no session to check")
    done = by_corner(sessions, lambda corner, cell: check_cell(config, corner, cell, root), jobs)
    for corner, outcomes in done.items():
        path = config.reports(root) / f"unseen_{config.name}_{corner}.md"
        missed = report(config, corner, outcomes, path)
        plot(outcomes, root / "build" / "reports" / f"unseen_{config.name}_{corner}.png")
        plot2(outcomes, root / "build" / "reports" / f"unseen_{config.name}_{corner}_constraints.png")
        print(path.read_text())
        if leave:
            left = leave_out(config, corner, outcomes, root)
            if left:
                print(f"unseen-slew check at {corner} left out: {', '.join(missed)}", file=sys.stderr)
        elif missed:
            print(f"unseen-slew check missed: {', '.join(missed)}", file=sys.stderr)
            status = 1
    return status
