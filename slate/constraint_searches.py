"""The old and the new setup and hold search on the same grid, in one session per cell and corner.

Both searches chain their seeds over the configuration's constraint grid as
the grid round of `make lib` does, each from its own results: the old one
bisects inside the chained bracket and falls back to the wide search when the
bracket misses; the new one steps by the margins under a push-out rule, caps
the bracket and grows it when it misses. Design review row DR-20.
"""

import sys
import time

from slate.characterize import ROOT, Worker
from slate.errors import SlateError
from slate.measure import constraint
from slate.measure.constraint_tables import chain_seed, new_search, store
from slate.searches import run_and_report
from slate.session import same_slew

# Each search writes a passing offset within its resolution of the boundary,
# so the two written values of a point differ by less than the resolution.
AGREEMENT = constraint.RESOLUTION
METHODS = ("old", "new")


def plan(config, corner, cell):
    """(method, bench, x1, x2, seed, store) of every grid point, the old search's points first."""
    benches = {bench.key: bench for bench in cell.constraints}
    keys = config.constraint_keys(corner, cell.name)
    if not keys:
        raise SlateError(f"{config.path}: no setup or hold table of {cell.name} at {corner} to compare")
    grid = list(config.constraint_grid)
    if not grid:
        raise SlateError(f"{config.path} gives no grid.constraint_ns")
    points = []
    for method in METHODS:
        for key in keys:
            for i, x1 in enumerate(grid):
                for j, x2 in enumerate(grid):
                    seed = chain_seed(key, grid, grid, i, j, prefix=f"c_{method}")
                    if method == "new":
                        seed = new_search(seed, benches[key])
                    points.append((method, benches[key], x1, x2, seed, store(key, i, j, prefix=f"c_{method}")))
    return points


def split(points, searches, label):
    """The searches of each method, matched to the plan in the order the script printed them."""
    expected = [(method, bench, x1, x2, state.name) for method, bench, x1, x2, *_ in points for state in bench.states]
    if len(searches) != len(expected):
        raise SlateError(f"{label}: {len(searches)} searches for {len(expected)} planned")
    found = {method: [] for method in METHODS}
    for (method, bench, x1, x2, state), search in zip(expected, searches):
        if (search.key, search.state) != (bench.key, state) or not (same_slew(search.slew1, x1) and same_slew(search.slew2, x2)):
            raise SlateError(f"{label}: search {search.key} {search.state} at {search.slew1:.4e}, {search.slew2:.4e} s is not the planned {bench.key} at {x1:.4e}, {x2:.4e} s")
        found[method].append((bench, search))
    return found


def run_cell(config, corner, cell_name, root=ROOT, quiet=False):
    started = time.time()
    folder = root / "build" / "runs" / f"constraint-searches-{config.name}" / corner / cell_name
    worker = Worker(config, corner, cell_name, root=root, quiet=quiet, folder=folder)
    worker.session.prepare()
    points = plan(config, corner, worker.cell)
    worker.run_round("compare", [], cpoints=[(bench, x1, x2, seed, name) for _, bench, x1, x2, seed, name in points])
    found = split(points, worker.csearches, worker.label)
    tables = {}
    for method in METHODS:
        for bench, search in found[method]:
            entry = tables.setdefault(bench.key, {"cell": cell_name, "key": bench.key, "rule": constraint.rule(bench), "points": {}})
            point = entry["points"].setdefault(f"{search.slew1:.6e} {search.slew2:.6e}", {})
            point[method] = {
                "offset": search.offset,
                "transients": search.transients,
                "fallback": search.fallback,
                "grown": search.grown,
                "kind": search.kind,
            }
    return {
        "cell": cell_name,
        "corner": corner,
        "run": f"{config.name}/{corner} {time.strftime('%Y-%m-%dT%H:%M:%SZ', time.gmtime(started))}",
        "tables": list(tables.values()),
        "rounds": worker.rounds,
        "core_seconds": sum(worker.core_seconds),
    }


def summarise(table):
    """Transients per search of each method, points that fell back or grew, and the worst difference (s)."""
    points = list(table["points"].values())
    if not points or any(set(point) != set(METHODS) for point in points):
        raise SlateError(f"{table['cell']} {table['key']}: a point lacks one of the two searches")
    out = {"points": len(points)}
    for method in METHODS:
        out[method] = sum(point[method]["transients"] for point in points) / len(points)
        out[f"{method}_fallbacks"] = sum(1 for point in points if point[method]["fallback"])
    out["grown"] = sum(1 for point in points if point["new"]["grown"] > 0)
    out["worst"] = max(abs(point["new"]["offset"] - point["old"]["offset"]) for point in points)
    return out


def report(config, corner, outcomes, path):
    lines = [
        f"# Old and new setup and hold searches, {config.name} at {corner}",
        "",
        "Generated by `python -m slate constraint-searches`. Every table is searched twice over the configuration's",
        "grid in one session per cell, each search chaining its seeds from its own results as the grid round of",
        "`make lib` does. Old: bisection inside the chained bracket, and the wide search when the bracket misses.",
        "New: under a push-out rule the next offset is where the line through the last two margins off the rails",
        "crosses zero, and a band rule bisects; a chained bracket is capped (2.5 ps push-out, 2 ps band) and grows",
        "when it misses. Transients per search count every transient of the point, the first point's wide search",
        f"and any wide fallback included. The two written values must agree within {AGREEMENT * 1e12:.1f} ps.",
        "",
        "| cell | table | rule | points | old, per search | new, per search | old fell back | new grew | worst difference (ps) | verdict |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    misses, by_rule = [], {}
    for outcome in outcomes:
        for table in outcome["tables"]:
            line = summarise(table)
            verdict = "pass" if line["worst"] <= AGREEMENT * (1 + 1e-6) else "MISS"
            if verdict == "MISS":
                misses.append(f"{table['cell']} {table['key']}")
            total = by_rule.setdefault(table["rule"], {"points": 0, "old": 0.0, "new": 0.0})
            total["points"] += line["points"]
            total["old"] += line["old"] * line["points"]
            total["new"] += line["new"] * line["points"]
            lines.append(
                f"| {table['cell']} | {table['key']} | {table['rule']} | {line['points']} | {line['old']:.2f} | {line['new']:.2f} | "
                f"{line['old_fallbacks']} | {line['grown']} | {line['worst'] * 1e12:.2f} | {verdict} |"
            )
    lines += ["", "| rule | searches | old, per search | new, per search |", "|---|---|---|---|"]
    for name, total in sorted(by_rule.items()):
        lines.append(f"| {name} | {total['points']} | {total['old'] / total['points']:.2f} | {total['new'] / total['points']:.2f} |")
    lines += ["", "| cell | run | transients | core-seconds |", "|---|---|---|---|"]
    for outcome in outcomes:
        lines.append(f"| {outcome['cell']} | {outcome['run']} | {sum(r['transients'] for r in outcome['rounds'])} | {outcome['core_seconds']:.1f} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return misses


def main(config, jobs=1, root=ROOT, sessions=None):
    sessions = config.sessions if sessions is None else sessions
    sessions = [(corner, cell) for corner, cell in sessions if config.constraint_keys(corner, cell)]
    if not sessions:
        raise SlateError("no cell with setup and hold tables to compare")
    status = 0
    for missed in run_and_report(config, sessions, jobs, root, "constraint_searches", lambda corner, cell: run_cell(config, corner, cell, root), report).values():
        if missed:
            print(f"old and new values differ by more than {AGREEMENT * 1e12:.1f} ps: {', '.join(missed)}", file=sys.stderr)
            status = 1
    return status
