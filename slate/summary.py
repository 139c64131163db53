"""Short report of a characterisation run: cost per session, and each table beside the kit's."""

import json
import re
import sys

from liberty.parser import parse_liberty

from slate import cells, kit
from slate.characterize import ROOT, results_path
from slate.errors import SlateError
from slate.measure import constraint, mpw
from slate.table import Table1, Table2

CONSTRAINT = {"high": "rise_constraint", "low": "fall_constraint"}
EDGE = {"rise": "rise_constraint", "fall": "fall_constraint"}


def _cell_library(path, cell_name):
    """One cell of a shipped library, parsed on its own, and the library's time scale."""
    text = path.read_text(errors="replace")
    start = re.search(rf"^\s*cell\s*\(\s*{re.escape(cell_name)}\s*\)", text, re.MULTILINE)
    if not start:
        raise SlateError(f"{cell_name} not found in {path}")
    following = re.compile(r"^\s*cell\s*\(", re.MULTILINE).search(text, start.end())
    block = text[start.start() : following.start() if following else len(text)]
    header = kit.read_header(path)
    scale = kit.time_scale(header)
    library = parse_liberty('library (shipped) {\n' + block.rstrip().rstrip("}") + "}\n}\n")
    return library.get_groups("cell")[0], scale


def shipped_tables(path, cell_name):
    """Pulse-width tables of one cell of a shipped library, in seconds."""
    cell, scale = _cell_library(path, cell_name)
    tables = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if str(timing["timing_type"]) != "min_pulse_width":
                continue
            for pulse, name in CONSTRAINT.items():
                for table in timing.get_groups(name):
                    index = [float(x) * scale for x in table.get_array("index_1")[0]]
                    values = [float(x) * scale for x in table.get_array("values")[0]]
                    tables[(pin.args[0], pulse)] = Table1(index, values)
    return tables


def shipped_constraints(path, cell_name):
    """Setup and hold tables of one cell of a shipped library, by (pin, related pin, timing_type, edge), in seconds."""
    cell, scale = _cell_library(path, cell_name)
    tables = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = str(timing["timing_type"]).strip('"')
            if not kind.startswith(("setup_", "hold_")):
                continue
            related = str(timing["related_pin"]).strip('"')
            for edge, name in EDGE.items():
                for table in timing.get_groups(name):
                    index_1 = [float(x) * scale for x in table.get_array("index_1")[0]]
                    index_2 = [float(x) * scale for x in table.get_array("index_2")[0]]
                    values = [[float(x) * scale for x in row] for row in table.get_array("values")]
                    tables[(pin.args[0], related, kind, edge)] = Table2(index_1, index_2, values)
    return tables


def constraint_relaxed_ratio(table, scale, path):
    """Largest relaxed delay of a setup or hold table over the delay guess that set its relaxed run's window."""
    try:
        latch = table["related"] != "CLK"
        ratios = [
            delay / mpw.delay_guess(slew1 if latch else slew2, scale)
            for slew1, row in zip(table["index_1"], table["relaxed"], strict=True)
            for slew2, delay in zip(table["index_2"], row, strict=True)
        ]
    except (KeyError, TypeError, ValueError) as error:
        raise SlateError(f"garbled results file {path}: {table.get('key')}: {error}") from None
    if not ratios or any(not ratio > 0 for ratio in ratios):
        raise SlateError(f"{path}: {table.get('key')} has no relaxed delay, or one that is not positive")
    return max(ratios)


def relaxed_ratio(table, scale, path):
    """Largest relaxed delay over the delay guess, among the points of a table that were searched wide.

    Only a wide search runs a pulse well above the critical width. A seeded
    point measures its delay near the critical width, where it is pushed out,
    and so can an edge-limited one whose cell limit lies just under T/0.6.
    """
    try:
        delays, seeds, fallbacks = table["delays"], table["seeds"], table["fallbacks"]
        wide = [seed is None or fell for seed, fell in zip(seeds, fallbacks, strict=True)]
        ratios = [
            delay / mpw.delay_guess(slew, scale)
            for variant in delays.values()
            for slew, delay, searched in zip(table["index"], variant, wide, strict=True)
            if searched
        ]
    except (KeyError, TypeError, ValueError) as error:
        raise SlateError(f"garbled results file {path}: {table.get('pin')} {table.get('pulse')}: {error}") from None
    if not ratios:
        raise SlateError(f"{path}: {table['pin']} {table['pulse']} has no point searched wide, so no relaxed delay")
    if any(not ratio > 0 for ratio in ratios):
        raise SlateError(f"{path}: {table['pin']} {table['pulse']} has a delay that is not positive")
    return max(ratios)


# design review row DR-21: core-seconds of the sg13g2_dfrbp_1 session at tt
TARGET_FIRST = 2000
TARGET_PLAN = 1300


def seeded_transients(table, path):
    """Transients and count of a setup and hold table's seeded searches: every point but the first, which is searched wide."""
    try:
        counts = [count for row in table["point_transients"] for count in row]
        if len(table["point_transients"]) != len(table["index_1"]) or any(len(row) != len(table["index_2"]) for row in table["point_transients"]):
            raise ValueError("point_transients do not fit the index")
    except (KeyError, TypeError, ValueError) as error:
        raise SlateError(f"garbled results file {path}: {table.get('key')}: {error}") from None
    if len(counts) < 2:
        raise SlateError(f"{path}: {table.get('key')} has no seeded point")
    return sum(counts[1:]), len(counts) - 1


def rule_of(cell, key, path):
    for bench in cells.get(cell).constraints:
        if bench.key == key:
            return constraint.rule(bench)
    raise SlateError(f"{path}: {cell} has no setup or hold table {key}")


def main(config, root=ROOT, corners=None):
    status = 0
    for corner in corners or config.corners:
        shipped = kit.shipped_library(corner)
        lines = [
            f"# Characterisation run, {config.name} at {corner}",
            "",
            "Generated by `python -m slate summary` from the results files of the run. The kit column is the",
            "shipped table of the corner read at the kit's first slew (0.0186 ns); it is shown, not judged here",
            "(signoff's reference check judges the median).",
            "",
            "The delay column is the largest relaxed delay over the seeded window's delay guess at this corner",
            f"(scale {kit.CORNERS[corner].delay_scale:g} of tt), among the points searched wide: the first point and every point",
            "that fell back, which includes each refinement midpoint that joined the grid. It must stay under 1.",
            "The first point of every table must be limited by the cell, not by T/0.6.",
            "",
            "| cell | table | points | edge-limited from (ns) | ours at 0.005 ns (ps) | ours at 0.0186 ns (ps) | kit at 0.0186 ns (ps) | difference | transients per search | delay over guess |",
            "|---|---|---|---|---|---|---|---|---|---|",
        ]
        sessions = []
        over, first = [], []
        constraint_lines = []
        by_rule = {}
        for cell in config.cells_of(corner):
            path = results_path(config.name, corner, cell, root)
            if not path.is_file():
                raise SlateError(f"no results for {cell} at {corner}: {path}")
            results = json.loads(path.read_text())
            kit_tables = shipped_tables(shipped, cell) if shipped else {}
            for table in results["mpw"]:
                ours = Table1(table["index"], table["values"])
                limited = [s for s, flag in zip(table["index"], table["edge_limited"]) if flag]
                searches = len(table["index"]) * len(table["variants"])
                reference = kit_tables.get((table["pin"], table["pulse"]))
                kit_text, difference = "none", ""
                if reference:
                    kit_value = reference(0.0186e-9)
                    kit_text = f"{kit_value * 1e12:.1f}"
                    difference = f"{(ours(0.0186e-9) - kit_value) / kit_value * 100:+.1f}%"
                ratio = relaxed_ratio(table, kit.CORNERS[corner].delay_scale, path)
                if ratio >= 1:
                    over.append(f"{cell} {table['pin']} {table['pulse']} ({ratio:.2f})")
                if table["edge_limited"][0]:
                    first.append(f"{cell} {table['pin']} {table['pulse']} at {table['index'][0] * 1e9:.4g} ns")
                lines.append(
                    f"| {cell} | {table['pin']} {table['pulse']} | {len(table['index'])} | "
                    f"{f'{min(limited) * 1e9:.5g}' if limited else 'none'} | {ours(0.005e-9) * 1e12:.1f} | "
                    f"{ours(0.0186e-9) * 1e12:.1f} | {kit_text} | {difference} | {table['transients'] / searches:.1f} | "
                    f"{ratio:.2f} |"
                )
            kit_constraints = shipped_constraints(shipped, cell) if shipped else {}
            for table in results.get("constraints", []):
                ours = Table2(table["index_1"], table["index_2"], table["values"])
                reference = kit_constraints.get((table["pin"], table["related"], table["timing_type"], table["edge"]))
                kit_text, difference = "none", ""
                if reference:
                    kit_value = reference(0.0186e-9, 0.0186e-9)
                    kit_text = f"{kit_value * 1e12:.1f}"
                    difference = f"{(ours(0.0186e-9, 0.0186e-9) - kit_value) * 1e12:+.1f} ps ({(ours(0.0186e-9, 0.0186e-9) - kit_value) / abs(kit_value) * 100:+.0f}%)"
                ratio = constraint_relaxed_ratio(table, kit.CORNERS[corner].delay_scale, path)
                if ratio >= 1:
                    over.append(f"{cell} {table['key']} ({ratio:.2f})")
                points = len(table["index_1"]) * len(table["index_2"])
                fell = sum(flag for row in table["fallbacks"] for flag in row)
                rule = rule_of(cell, table["key"], path)
                seeded, searches = seeded_transients(table, path)
                total = by_rule.setdefault((cell, rule), [0, 0])
                total[0] += seeded
                total[1] += searches
                constraint_lines.append(
                    f"| {cell} | {table['pin']} {table['timing_type']} {table['edge']} to {table['related']} | {rule} | "
                    f"{len(table['index_1'])} x {len(table['index_2'])} | {ours(0.0186e-9, 0.0186e-9) * 1e12:.1f} | {kit_text} | "
                    f"{difference} | {table['transients'] / points:.1f} | {seeded / searches:.1f} | {fell} | {ratio:.2f} |"
                )
            for session in results["sessions"]:
                sessions.append((cell, results["run"], session))
        if constraint_lines:
            lines += [
                "",
                "Setup and hold tables, index_1 the transition of the constrained pin and index_2 that of the related pin.",
                "The kit column is the shipped table read at (0.0186, 0.0186) ns. Transients per search count the grid",
                "and every added row or column, not the refinement checks. A seeded search is every point but the",
                "first, which is searched wide, and counts the wide search of a point that fell back. A push-out rule",
                "steps by its margin, a band rule bisects. The delay column is the largest relaxed delay over the guess",
                "that set the window of its relaxed run.",
                "",
                "| cell | table | rule | points | ours at (0.0186, 0.0186) ns (ps) | kit (ps) | difference | transients per search | per seeded search | points that fell back | delay over guess |",
                "|---|---|---|---|---|---|---|---|---|---|---|",
                *constraint_lines,
                "",
                "| cell | rule | seeded searches | transients per seeded search |",
                "|---|---|---|---|",
            ]
            cells_seen = []
            for (cell, rule), (count, searches) in by_rule.items():
                lines.append(f"| {cell} | {rule} | {searches} | {count / searches:.2f} |")
                if cell not in cells_seen:
                    cells_seen.append(cell)
            for cell in cells_seen:
                count = sum(total[0] for (name, _), total in by_rule.items() if name == cell)
                searches = sum(total[1] for (name, _), total in by_rule.items() if name == cell)
                lines.append(f"| {cell} | both | {searches} | {count / searches:.2f} |")
        lines += [
            "",
            f"The plan's target for the sg13g2_dfrbp_1 session at tt is {TARGET_PLAN} core-seconds, with {TARGET_FIRST} as the first step",
            "(design review row DR-21); core-seconds are the session's own CPU time.",
            "",
            f"A verdict whose output still moved in the last half of its window is judged again under a window of {constraint.LONG:g} relaxed delays.",
            f"The window is {mpw.SETTLE:g} relaxed delays after a pulse, and after the later crossing of a setup or hold {constraint.SETTLE:g} under a push-out",
            f"rule and {constraint.SETTLE_BAND:g} under a band rule. Any pass more than {mpw.QUIET:.0%} of VDD off its level there runs again, and so does a",
            f"pulse-width fail that no band exit has decided while its output moves by more than {mpw.QUIET:.0%} of VDD. The unsettled column",
            "counts those reruns, which are transients of the session.",
            "",
            "| cell | run | rounds | transients | points that fell back to the wide search | unsettled | core-seconds | core-seconds per transient | largest resident size (MB) |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        for cell, run, session in sessions:
            details = session.get("round_detail", [])
            fell = sum(detail["fallbacks"] for detail in details)
            unsettled = sum(detail["unsettled"] for detail in details) if details and all("unsettled" in detail for detail in details) else "not recorded"
            resident = f"{session['resident_mb']:.0f}" if "resident_mb" in session else "not recorded"
            lines.append(
                f"| {cell} | {run} | {session['rounds']} | {session['transients']} | {fell} | {unsettled} | {session['core_seconds']:.1f} | "
                f"{session['core_seconds'] / session['transients']:.2f} | {resident} |"
            )
        path = config.reports(root) / f"characterize_{config.name}_{corner}.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
        print(path.read_text())
        if over:
            print(f"summary {corner}: a relaxed delay reaches the seeded window's guess: {', '.join(over)}", file=sys.stderr)
            status = 1
        if first:
            print(f"summary {corner}: the first point is edge-limited: {', '.join(first)}", file=sys.stderr)
            status = 1
    return status
