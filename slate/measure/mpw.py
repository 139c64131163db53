"""Minimum pulse width by bisection, run inside the session's control script."""

import math
from dataclasses import dataclass

from slate.errors import MeasureError, SlateError
from slate.session import FAST_RAMP, LAST_FRACTION, MAX_STEP, number, pwl, render, same_slew, short, spice_number, template
from slate.table import MAX_ADDITIONS, Table1, read_library, refine_candidates, select_points

BAND = 0.1  # share of VDD around the expected level
STEPS = 12
DOUBLINGS = 4
RESOLUTION = 0.25e-12  # bracket width at which a seeded bisection stops (s)

LAST_STEP = LAST_FRACTION * MAX_STEP

# The window after the pulse, in relaxed delays, for pulse widths and for
# setup and hold alike. A pass whose output is still more than QUIET of VDD
# off its expected level in the last half of that window runs again with the
# window STRETCH times longer, 20 relaxed delays, and only that run is judged.
# So does a pulse-width fail whose output moves by more than QUIET there
# before a band exit has decided it.
SETTLE = 5
STRETCH = 4
QUIET = 0.02

# worst case of one wide search: relaxed upper bracket, one re-run when the
# settling window grows, the doublings, the lower bracket and the bisection
WIDE_TRANSIENTS = 1 + 1 + DOUBLINGS + 1 + STEPS

# Scalars that the script keeps across transients. Each must exist before the
# first tran, so that it lives in the const plot and not in a tran plot.
STATE_NAMES = (
    "slew ramp t0 seed phase bound span lower upper fell wrong inside window widened measured excess doublings "
    "steps result edge kind delay st cur lo hi width flat ta tb tc tstop tlast pass rerun tedge tries settled "
    "stretch late moving again"
).split()


# Every relaxed delay that the wide search measured on the committed tt tables
# lies under this line, at 0.93 of it at most (sg13g2_dfrbp_2 RESET_B low at
# 0.6408 ns, reports/search_lib_tt.md, which gives the largest ratio each run).
# Other corners scale it by their delay_scale (slate/kit.py), and the summary
# of each run gives the largest ratio of a relaxed delay to it, per table.
def delay_guess(slew, scale=1.0):
    """A relaxed delay at least as long as the cell's, for the settling window before one is measured (s)."""
    if isinstance(scale, bool) or not isinstance(scale, (int, float)) or not scale > 0:
        raise MeasureError(f"delay scale {scale!r} is not a positive number")
    return (3.5e-10 + 0.25 * slew) * scale


def bound(value):
    """The unseen-slew bound of a pulse width: 5% or 2 ps, whichever is larger."""
    return max(0.05 * abs(value), 2e-12)


def bracket(seed, slew):
    """Lower and upper end of a seeded search, as the control script computes them."""
    ramp = slew / 0.6
    q = max(0.25 * bound(seed), 0.5e-12)
    return max(seed - q, ramp), max(seed, ramp) + q


# The script stops a seeded bisection when the bracket is within this, a hair
# over the resolution, so that a bracket of exactly 2^k resolutions takes k
# steps in both the script and the count.
STOP = RESOLUTION * (1 + 1e-6)


def bisection_steps(low, high):
    return max(0, math.ceil(math.log2((high - low) / STOP)))


def seeded_transients(seed, slew, states):
    """Transients of a seeded search that confirms its bracket, at worst.

    Each state runs at the lower end, then at the upper end, and bisects.
    """
    low, high = bracket(seed, slew)
    return states * (2 + bisection_steps(low, high))


def check_bracket(seed, slew):
    """Lower and upper end of an unseen-point check around the interpolated width.

    A simulated width W is within its bound of the seed when W - seed is at most
    max(5% of W, 2 ps) above or below it, which puts the ends at seed/0.95 and
    seed/1.05 (or 2 ps either side) and the lower end never under T/0.6.
    """
    ramp = slew / 0.6
    seed = max(seed, ramp)
    upper = max(seed / 0.95, seed + 2e-12)
    lower = max(min(seed / 1.05, seed - 2e-12), ramp)
    return lower, upper


def point_transients(seed, slew, states, check=False):
    """The count that a point is priced at: one transient a state where the seed is edge-limited."""
    if seed is None or seed == "chain":
        return states * WIDE_TRANSIENTS
    if seed <= slew / 0.6 * (1 + 1e-5):
        return states
    if check:
        return 2 * states
    return seeded_transients(seed, slew, states)


def refuse_do_nothing(cell, bench, variant):
    if variant.judge == "pulse":
        if variant.before != variant.expect:
            raise MeasureError(
                f"{cell.name} {bench.pin} {bench.pulse} {variant.name}: a pulse verdict must return to the level it "
                f"started from, not go from {variant.before} to {variant.expect}"
            )
        # the verdict measures how high the output swings, so it starts low
        if variant.expect != 0:
            raise MeasureError(
                f"{cell.name} {bench.pin} {bench.pulse} {variant.name}: a pulse verdict judges an output pulse up from 0, "
                f"not one from {variant.expect}"
            )
        return
    if variant.judge != "level":
        raise MeasureError(f"{cell.name} {bench.pin} {bench.pulse} {variant.name}: unknown verdict kind {variant.judge!r}")
    if variant.before == variant.expect:
        raise MeasureError(
            f"{cell.name} {bench.pin} {bench.pulse} {variant.name}: the prepared {variant.judged} already equals "
            f"its expected level {variant.expect}, so any pulse would pass"
        )


def _levels(variant, pin, vdd, until):
    """PWL points of an input from its start level through its prepare edges."""
    level = variant.start[pin] * vdd
    points = [(0.0, level)]
    for time_ns, name, value in variant.prepare:
        if name != pin:
            continue
        start = time_ns * 1e-9
        if start + FAST_RAMP >= until:
            raise MeasureError(f"prepare edge of {pin} at {time_ns} ns runs into the pulse")
        points += [(start, level), (start + FAST_RAMP, value * vdd)]
        level = value * vdd
    return points, level


def _judge(variant, vdd):
    """Lines that set pass from the judged vector, and the fields they add to the step line."""
    if variant.judge == "pulse":
        # one excursion out of the band that reaches the far rail, then back for good
        lines = [
            "  let peak = vecmax(vq * after)",
            f"  let pass = inband[n-1] * (exits gt 0.5) * (exits lt 1.5) * (peak ge {spice_number((1 - BAND) * vdd)})",
        ]
        fields = f" peak=$&peak peak_level={spice_number((1 - BAND) * vdd)}"
    else:
        lines = ["  let pass = inband[n-1] * (exits lt 0.5)"]
        fields = ""
    return "\n".join(lines), fields


def _undecided(variant):
    """Script test that a failing output can still pass under a longer window: no band exit has failed it yet."""
    return "exits lt 1.5" if variant.judge == "pulse" else "exits lt 0.5"


def _tag(index):
    return f"s{index + 1}"


def check_window(settle, stretch, quiet):
    """The script reruns an unsettled verdict until its window has been stretched, so the stretch must lengthen it."""
    for name, value in (("settle", settle), ("stretch", stretch), ("quiet", quiet)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasureError(f"window {name} {value!r} is not a number")
    if not settle > 0:
        raise MeasureError(f"window settle {settle!r} is not a positive number")
    if not quiet >= 0:
        raise MeasureError(f"window quiet {quiet!r} is not a non-negative number")
    if not stretch > 1:
        raise MeasureError(f"window stretch {stretch!r} must be above 1, or an unsettled verdict would run again without end")


def state_block(cell, corner, bench, variant, index, slew, bisect=True, resolution=RESOLUTION):
    """Control-script text of one stored state at one point."""
    refuse_do_nothing(cell, bench, variant)
    check_window(SETTLE, STRETCH, QUIET)
    vdd = corner.vdd
    t0 = variant.pulse_start * 1e-9
    idle = 0.0 if bench.pulse == "high" else vdd
    active = vdd - idle

    statics, prefix = [], None
    for pin in cell.inputs:
        points, level = _levels(variant, pin, vdd, t0)
        if pin == bench.pin:
            if abs(level - idle) > 1e-9:
                raise MeasureError(f"{cell.name} {bench.pin} {bench.pulse} {variant.name}: pin idles at {level} V, not {idle} V")
            prefix = pwl(points)
            continue
        statics.append(f"alter @v{pin.lower()}[pwl] = [ {pwl(points + [(t0, level)])} ]")

    judge, fields = _judge(variant, vdd)
    moves_up = variant.expect == 1 if variant.judge == "level" else variant.expect == 0
    return render(
        template("mpw_state.ctl"),
        {
            "pin": bench.pin,
            "pulse": bench.pulse,
            "variant": variant.name,
            "tag": _tag(index),
            "statics": "\n".join(statics),
            "delay_guess": spice_number(delay_guess(slew, corner.delay_scale)),
            "source": f"v{bench.pin.lower()}",
            "prefix": prefix,
            "idle": spice_number(idle),
            "active": spice_number(active),
            "tstep": "$&step_max",
            "last_step": "step_last",
            "tmax": "$&step_max",
            "judged": variant.judged,
            "expect_volts": spice_number(variant.expect * vdd),
            "band": spice_number(BAND * vdd),
            "judge": judge,
            "fields": fields,
            "edge_time": "t0 + ramp / 2" if variant.active_edge == "first" else "tb + ramp / 2",
            "half": spice_number(vdd / 2),
            "direction": "rise" if moves_up else "fall",
            "doublings": DOUBLINGS,
            "steps": STEPS,
            "resolution": spice_number(resolution * (1 + 1e-6)),
            "bisect": 1 if bisect else 0,
            "settle": SETTLE,
            "stretch": STRETCH,
            "quiet": spice_number(QUIET * vdd),
            "undecided": _undecided(variant),
        },
    )


def point_block(cell, corner, bench, slew, seed=None, check=False, resolution=RESOLUTION):
    """Control-script text of one point of a table, every stored state in turn.

    seed is a width in seconds, "chain" for the written width of the previous
    point of the same table in this script, or None for the wide search. A
    check runs each state at the ends of check_bracket and does not bisect, so
    it only tells whether the width lies within its bound of the seed; a point
    outside falls back to the wide search and is measured.
    """
    if check and (seed is None or seed == "chain"):
        raise MeasureError(f"{cell.name} {bench.pin} {bench.pulse}: a check needs a seed in seconds")
    if seed is None:
        seed_text = "-1"
    elif seed == "chain":
        seed_text = f"last_{bench.key}"
    else:
        if isinstance(seed, bool) or not isinstance(seed, (int, float)) or not 0 < seed < 1e-6:
            raise MeasureError(f"{cell.name} {bench.pin} {bench.pulse}: seed {seed!r} s is not a width in seconds")
        seed_text = spice_number(seed)
    tags = [_tag(index) for index in range(len(bench.variants))]
    results = []
    for tag, variant in zip(tags, bench.variants):
        head = f"{bench.pin} {bench.pulse} {variant.name} slew=$&slew"
        results += [
            f"if kind_{tag} eq 5",
            f'  echo "slate fail mpw {head} reason=upper_bracket_fails transients=$&count_{tag}"',
            "else",
            f'  echo "slate mpw {head} width=$&result_{tag} steps=$&steps_{tag} edge_limited=$&edge_{tag} '
            f'below=$&below_{tag} transients=$&count_{tag} delay=$&delay_{tag} seed=$&seed fallback=$&fell '
            f'check={1 if check else 0} lower=$&lower upper=$&upper"',
            "end",
        ]
    results.append(f"let last_{bench.key} = result_{tags[0]}")
    for tag in tags[1:]:
        results += [f"if result_{tag} gt last_{bench.key}", f"  let last_{bench.key} = result_{tag}", "end"]
    states = [state_block(cell, corner, bench, variant, index, slew, bisect=not check, resolution=resolution) for index, variant in enumerate(bench.variants)]
    bracket_lines = ""
    if check:
        lower, upper = check_bracket(seed, slew)
        # a lower end on T/0.6 is the script's own ramp, so that rounding cannot lift it above
        lower_text = "ramp" if lower <= slew / 0.6 * (1 + 1e-5) else spice_number(lower)
        bracket_lines = f"let lower = {lower_text}\nlet upper = {spice_number(upper)}"
    return render(
        template("mpw_point.ctl"),
        {
            "pin": bench.pin,
            "pulse": bench.pulse,
            "slew": spice_number(slew),
            "t0": spice_number(bench.variants[0].pulse_start * 1e-9),
            "seed": seed_text,
            "bracket": bracket_lines,
            "counts": "\n".join(f"let count_{tag} = 0" for tag in tags),
            "states": "\n".join(states),
            "wrong": " + ".join(f"(kind_{tag} eq 3)" for tag in tags),
            "inside": " + ".join(f"(kind_{tag} eq 1)" for tag in tags),
            "results": "\n".join(results),
        },
    )


def init_block(cell, cap, extra=(), max_step=MAX_STEP):
    """Declarations of every scalar the script keeps, the session's transient cap and its maximum step."""
    names = list(STATE_NAMES) + list(extra)
    for bench in cell.mpw:
        names.append(f"last_{bench.key}")
        for index in range(len(bench.variants)):
            tag = _tag(index)
            names += [f"{kind}_{tag}" for kind in ("count", "result", "edge", "kind", "below", "steps", "delay")]
    lines = [f"let {name} = 0" for name in dict.fromkeys(names)]
    lines += ["let total = 0", f"let cap = {int(cap)}", f"let step_max = {spice_number(max_step)}", f"let step_last = {spice_number(LAST_FRACTION * max_step)}", f"let step_short = {spice_number(short(max_step))}"]
    return render(template("init.ctl"), {"declarations": "\n".join(lines), "saved": " ".join(saved(cell))})


def saved(cell):
    """The vectors that any judge of the session reads."""
    return [f"v({pin})" for pin in cell.outputs] + [f"i(v{pin.lower()})" for pin in cell.inputs]


@dataclass
class Search:
    pin: str
    pulse: str
    variant: str
    slew: float
    width: float
    edge_limited: bool
    steps: int
    transients: int
    delay: float
    below: bool = False  # passed at the lower end of a seeded bracket; width is that end
    seed: float = 0.0  # 0 for a wide search
    fallback: bool = False  # the seeded bracket was wrong and the wide search ran
    check: bool = False  # only bracketed, not bisected: width is the passing end
    lower: float = 0.0  # ends of the seeded bracket
    upper: float = 0.0


def check_search(steps, lines_label):
    """Verdicts of one search must be monotonic in width."""
    passes = [number(line, "width") for line in steps if line.fields.get("verdict") == "pass"]
    fails = [number(line, "width") for line in steps if line.fields.get("verdict") == "fail"]
    for line in steps:
        if line.fields.get("verdict") not in ("pass", "fail"):
            raise MeasureError(f"{lines_label}: undecided verdict on line {line.number}: {line.text}")
    if passes and fails and min(passes) <= max(fails):
        raise MeasureError(
            f"{lines_label}: verdicts not monotonic, pass at {min(passes):.4e} s but fail at {max(fails):.4e} s"
        )


def written_at(steps, value, field, label):
    """A written value must be an offset (or width) at which a transient of its own search passed."""
    for step in steps:
        if step.fields.get("verdict") == "pass" and abs(number(step, field) - value) <= 1e-5 * max(abs(value), 1e-13):
            return
    raise MeasureError(f"{label}: {field} {value:.6e} s was not a passing transient of its search")


def _check_start(line, vdd, label):
    """A pulse must have something to change: the judged output must not already be where the verdict wants it."""
    start, expect = number(line, "qstart"), number(line, "expect")
    if "peak_level" in line.fields:
        if abs(start - expect) > BAND * vdd:
            raise MeasureError(f"{label}: {line.text[6:]}: the output does not start at the level its pulse must return to")
    elif abs(start - expect) <= BAND * vdd:
        raise MeasureError(f"{label}: {line.text[6:]}: the output already sits at its expected level before the pulse")


def collect(lines, vdd, label):
    """Searches from a checked session's lines, with the do-nothing and monotonic checks."""
    searches, steps = [], {}
    for line in lines:
        if line.kind == "step" and line.words[:1] == ["mpw"]:
            if len(line.words) < 4:
                raise MeasureError(f"{label}: step line {line.number} lacks pin, pulse or state: {line.text}")
            _check_start(line, vdd, label)
            steps.setdefault(tuple(line.words[1:4]), []).append(line)
        elif line.kind == "mpw":
            if len(line.words) < 3:
                raise MeasureError(f"{label}: result line {line.number} lacks pin, pulse or state: {line.text}")
            pin, pulse, variant = line.words[:3]
            own = steps.pop((pin, pulse, variant), [])
            if not own:
                raise MeasureError(f"{label}: result line {line.number} has no transient of its own: {line.text}")
            check_search(own, f"{label} {pin} {pulse} {variant} slew={line.fields.get('slew')}")
            counted = number(line, "transients")
            if counted != len(own):
                raise MeasureError(
                    f"{label}: result line {line.number} counts {line.fields['transients']} transients, "
                    f"but {len(own)} step lines came before it: {line.text}"
                )
            written_at(own, number(line, "width"), "width", f"{label}: result line {line.number}")
            seed = number(line, "seed")
            searches.append(
                Search(
                    pin=pin,
                    pulse=pulse,
                    variant=variant,
                    slew=number(line, "slew"),
                    width=number(line, "width"),
                    edge_limited=number(line, "edge_limited") > 0.5,
                    steps=int(number(line, "steps")),
                    transients=int(number(line, "transients")),
                    delay=number(line, "delay"),
                    below=number(line, "below") > 0.5,
                    seed=max(seed, 0.0),
                    fallback=number(line, "fallback") > 0.5,
                    check=number(line, "check") > 0.5,
                    lower=number(line, "lower"),
                    upper=number(line, "upper"),
                )
            )
    return searches


# the pulse-width part of a session

def by_slew(searches, pin, pulse):
    """{slew: {variant: search}} of one table, with slews matched as ngspice echoes them."""
    table = {}
    for search in searches:
        if (search.pin, search.pulse) == (pin, pulse):
            slot = next((key for key in table if same_slew(key, search.slew)), search.slew)
            table.setdefault(slot, {})[search.variant] = search
    return table


def committed_tables(library, cell):
    """Index and values of every pulse-width table of a committed library file (s)."""
    parsed, scale = read_library(library)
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


def find(table, slew):
    for key in table:
        if same_slew(key, slew):
            return key
    raise SlateError(f"no result at slew {slew:.6e} s")


def width(row):
    """The written width of a point: the widest of its variants."""
    return max(search.width for search in row.values())


class Rounds:
    """Pulse widths of one session: the grid's points, the refinement rounds and the written tables."""

    def __init__(self, worker):
        self.worker = worker
        self.benches = {bench.key: bench for bench in worker.cell.mpw}
        self.grids = {}
        self.measured = {}
        self.tried = {}
        self.misses = {}

    def planned(self):
        """Index of every table, with the seed of each point (None for a wide search)."""
        config, worker = self.worker.config, self.worker
        if config.grid_from:
            library = worker.root / config.grid_from / worker.corner.name / f"{worker.cell.name}.lib"
            committed = {
                key: select_points(index, values, config.mpw_points, f"{library} {key}")
                for key, (index, values) in committed_tables(library, worker.cell).items()
            }
            if config.search == "wide":
                return {key: (index, [None] * len(index)) for key, (index, _) in committed.items()}
            return {key: (index, list(values)) for key, (index, values) in committed.items()}
        grid = list(config.mpw_grid)
        later = "chain" if config.search == "seeded" else None
        return {bench.key: (list(grid), [None] + [later] * (len(grid) - 1)) for bench in worker.cell.mpw}

    def points(self, planned):
        return [(self.benches[key], slew, seed) for key, (grid, seeds) in planned.items() for slew, seed in zip(grid, seeds)]

    def take(self, planned, searches):
        """The grid round's widths; every planned point must have one."""
        self.grids = {key: list(grid) for key, (grid, _) in planned.items()}
        self.measured = {key: {} for key in self.grids}
        self.tried = {key: [] for key in self.grids}
        self._store(self.measured, searches)
        for key, grid in self.grids.items():
            missing = [s for s in grid if not any(same_slew(s, m) for m in self.measured[key])]
            if missing:
                raise SlateError(f"{self.worker.label}: {key} has no result at slew(s) {missing}")

    @staticmethod
    def _store(measured, searches):
        for key, table in measured.items():
            table.update(by_slew(searches, *key.rsplit("_", 1)))

    def _values(self, key):
        grid, measured = self.grids[key], self.measured[key]
        return [width(measured[find(measured, s)]) for s in grid]

    def refine(self):
        """Add interval midpoints where interpolation misses them by more than half the bound; returns transients."""
        transients = 0
        done = {key: set() for key in self.grids}
        additions = {key: 0 for key in self.grids}
        round_number = 0
        while True:
            candidates = []
            for key, grid in self.grids.items():
                for low, high, middle in zip(grid, grid[1:], refine_candidates(grid)):
                    if (low, high) not in done[key]:
                        candidates.append((key, low, high, float(middle)))
            if not candidates:
                return transients
            round_number += 1
            points = []
            for key, _, _, middle in candidates:
                seed = None
                if self.worker.config.search == "seeded":
                    seed = Table1(self.grids[key], self._values(key))(middle)
                points.append((self.benches[key], middle, seed))
            # A midpoint joins the grid only when interpolation misses it by
            # more than half the bound, twice the seeded bracket, so every
            # addition falls back to the wide search; the cap allows all of them.
            searches, _, _, count = self.worker.run_round(f"refine{round_number}", points, share=1.0)
            transients += count
            fresh = {key: {} for key in self.grids}
            self._store(fresh, searches)
            for key, low, high, middle in candidates:
                row = fresh[key][find(fresh[key], middle)]
                simulated = width(row)
                grid = self.grids[key]
                predicted = Table1(grid, self._values(key))(middle)
                error = abs(predicted - simulated)
                if error > 0.5 * bound(simulated):
                    if additions[key] < MAX_ADDITIONS:
                        additions[key] += 1
                        grid.append(middle)
                        grid.sort()
                        self.measured[key][middle] = row
                        continue
                    self.misses.setdefault(key, []).append({"slew": middle, "error": error, "bound": bound(simulated), "simulated": simulated})
                self.tried[key].append(middle)
                done[key].add((low, high))

    def results(self):
        tables = []
        for bench in self.worker.cell.mpw:
            grid = sorted(self.grids[bench.key])
            measured = self.measured[bench.key]
            rows = [measured[find(measured, slew)] for slew in grid]
            tables.append(
                {
                    "pin": bench.pin,
                    "pulse": bench.pulse,
                    "index": grid,
                    "values": [width(row) for row in rows],
                    "edge_limited": [all(row[v.name].edge_limited for v in bench.variants) for row in rows],
                    "variants": {v.name: [row[v.name].width for row in rows] for v in bench.variants},
                    "below": {v.name: [row[v.name].below for row in rows] for v in bench.variants},
                    # the relaxed delay where a point was searched wide, else that at the passing bracket end
                    "delays": {v.name: [row[v.name].delay for row in rows] for v in bench.variants},
                    "seeds": [row[bench.variants[0].name].seed or None for row in rows],
                    "fallbacks": [row[bench.variants[0].name].fallback for row in rows],
                    "tried_midpoints": sorted(self.tried[bench.key]),
                    "refinement_misses": self.misses.get(bench.key, []),
                    "transients": sum(row[v.name].transients for row in rows for v in bench.variants),
                    "point_transients": [sum(row[v.name].transients for v in bench.variants) for row in rows],
                }
            )
        return tables
