import copy
import json
import math
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from slate import cells, config, kit, liberty
from slate.characterize import Worker, session_cap
from slate.table import MAX_ADDITIONS
from slate.config import Config
from slate.measure import constraint_tables
from slate.measure.constraint_tables import Q_ADDED, Q_FIRST_STEP, Refinement, added_seed, chain_seed, check_seed, store, unseen_seed
from slate.errors import MeasureError, SessionError, SlateError
from slate.liberty import LibertyError
from slate.measure import constraint, mpw
from slate.measure.constraint import BOUND, Q_LEAST, STOP, Search, Seed
from slate.session import Session, parse_lines
from slate.table import Table2

import test_sta

from lib_setting import SETTING

TT = kit.CORNERS["tt"]
VDD = TT.vdd
PS = 1e-12
NS = 1e-9
LAST = 2.5074e-9

RELATED = {
    "sg13g2_dfrbp_1": ("CLK", "rising"),
    "sg13g2_dfrbp_2": ("CLK", "rising"),
    "sg13g2_sdfbbp_1": ("CLK", "rising"),
    "sg13g2_dlhq_1": ("GATE", "falling"),
    "sg13g2_dllrq_1": ("GATE_N", "rising"),
}
KEYS = ["D_setup_rise", "D_setup_fall", "D_hold_rise", "D_hold_fall"]


def bench_of(name, key):
    return next(bench for bench in cells.get(name).constraints if bench.key == key)


def every_bench():
    return [(cell, bench) for cell in cells.CELLS.values() for bench in cell.constraints]


# bench table

# judge, Q target and Q before the judged edges, by table
FLOP = {
    "D_setup_rise": ("capture", 1, 0),
    "D_setup_fall": ("capture", 0, 1),
    "D_hold_rise": ("capture", 0, 1),
    "D_hold_fall": ("capture", 1, 0),
}
LATCH = {
    "D_setup_rise": ("capture", 1, 0),
    "D_setup_fall": ("capture", 0, 1),
    "D_hold_rise": ("keep", 0, 0),
    "D_hold_fall": ("keep", 1, 1),
}


@pytest.mark.parametrize("name", RELATED)
def test_bench_table(name):
    cell = cells.get(name)
    related, sense = RELATED[name]
    expected = LATCH if cell.kind == "latch" else FLOP
    assert [bench.key for bench in cell.constraints] == KEYS
    for bench in cell.constraints:
        kind, edge = bench.key.split("_")[1:]
        assert (bench.pin, bench.related, bench.judged) == ("D", related, "Q")
        assert bench.timing_type == f"{kind}_{sense}"
        assert (bench.kind, bench.edge) == (kind, edge)
        assert (bench.old, bench.new) == ((0, 1) if edge == "rise" else (1, 0))
        assert (bench.judge, bench.target, bench.before) == expected[bench.key], bench.key
        assert bench.latch == (cell.kind == "latch")
        assert len(bench.states) == 1


def test_clock_gate_has_no_setup_or_hold():
    assert cells.get("sg13g2_slgcp_1").constraints == ()


def settle(cell, state):
    """Input levels and Q once the prepare edges are done, from the cell's function."""
    levels = dict(state.start)
    q = None

    def data():
        return levels["SCD"] if levels.get("SCE") else levels["D"]

    def transparent():
        return {"sg13g2_dlhq_1": levels.get("GATE") == 1, "sg13g2_dllrq_1": levels.get("GATE_N") == 0}.get(cell.name, False)

    if transparent():
        q = data()
    for _, pin, level in sorted(state.prepare):
        rising = pin == "CLK" and levels["CLK"] == 0 and level == 1
        levels[pin] = level
        if rising and cell.kind == "ff":
            q = data()
        if transparent():
            q = data()
        if levels.get("RESET_B") == 0:
            q = 0
        if levels.get("SET_B") == 0:
            q = 1
    return levels, q


@pytest.mark.parametrize("cell, bench", every_bench(), ids=lambda item: getattr(item, "key", getattr(item, "name", "")))
def test_prepared_state(cell, bench):
    state = bench.states[0]
    levels, q = settle(cell, state)
    assert q == bench.before
    assert levels["D"] == bench.old
    assert levels[bench.related] == (1 if bench.related_edge == "fall" else 0)
    assert all(time_ns + constraint.FAST_RAMP / NS < state.ready for time_ns, _, _ in state.prepare)
    if cell.kind == "ff" and bench.kind == "hold":
        # D was at the new value when the first pulse loaded Q
        assert state.start["D"] == bench.new


@pytest.mark.parametrize("cell, bench", every_bench(), ids=lambda item: getattr(item, "key", getattr(item, "name", "")))
def test_relaxed_bench_moves_q_to_the_target(cell, bench):
    relaxed = constraint.relaxed_bench(cell, bench)
    assert relaxed.kind == "setup"
    assert relaxed.new == bench.target
    assert (relaxed.pin, relaxed.related) == (bench.pin, bench.related)


def test_relaxed_runs_shared_by_slew():
    latch_setup, latch_hold = bench_of("sg13g2_dlhq_1", "D_setup_fall"), bench_of("sg13g2_dlhq_1", "D_hold_rise")
    flop = bench_of("sg13g2_dfrbp_1", "D_setup_rise")
    # through the open latch the delay follows D's slew, at a flip-flop the clock's
    assert constraint.relaxed_key(latch_setup, 1.86e-11, 1.86e-11) == constraint.relaxed_key(latch_setup, 1.86e-11, 2.5074e-9)
    assert constraint.relaxed_key(latch_setup, 1.86e-11, 1.86e-11) == constraint.relaxed_key(latch_hold, 1.86e-11, 9.66e-11)
    assert constraint.relaxed_key(latch_setup, 1.86e-11, 1.86e-11) != constraint.relaxed_key(latch_setup, 9.66e-11, 1.86e-11)
    assert constraint.relaxed_key(flop, 1.86e-11, 1.86e-11) == constraint.relaxed_key(flop, 2.5074e-9, 1.86e-11)
    assert constraint.relaxed_key(flop, 1.86e-11, 1.86e-11) != constraint.relaxed_key(flop, 1.86e-11, 9.66e-11)


# captured step lines

SLEW1, SLEW2 = 1.86e-11, 9.66e-11
RELAXED = 1.66584e-10
WINDOW = constraint.SETTLE * RELAXED
TSTOP = "4.59368E-09"

ARCS = {
    "flop setup": ("sg13g2_dfrbp_1", "D_setup_rise"),
    "flop hold": ("sg13g2_dfrbp_1", "D_hold_rise"),
    "latch setup": ("sg13g2_dlhq_1", "D_setup_fall"),
    "latch hold": ("sg13g2_dlhq_1", "D_hold_rise"),
}

# a wide search as the deck runs it: far end, near end, then halvings
WIDE = [(2.31e-10, "pass", 0), (-2.31e-10, "fail", 1), (0.0, "fail", 2), (1.155e-10, "pass", 2), (5.775e-11, "fail", 2), (8.6625e-11, "pass", 2)]
WIDE_RESULT = dict(offset=8.6625e-11, kind=4, steps=4)

# a seeded search around 90 ps with a 10 ps bracket
SEEDED = [(8e-11, "fail", 10), (1e-10, "pass", 11), (9e-11, "pass", 12), (8.5e-11, "fail", 12), (8.75e-11, "pass", 12)]
SEEDED_RESULT = dict(offset=8.75e-11, kind=1, steps=3, seed=9e-11, span=1e-11, lower=8e-11, upper=1e-10)


def spice(value):
    # ngspice echoes six significant digits
    return f"{value:.6G}"


def echo_bodies(block):
    """Text of each echo of a rendered block, by its words up to the table name."""
    bodies = {}
    for text in block.splitlines():
        text = text.strip()
        if text.startswith('echo "slate '):
            body = text[len('echo "') : -1]
            words = body.split()[1:]
            bodies.setdefault(" ".join(words[:2]) if words[0] in ("step", "fail", "fallback") else words[0], body)
    return bodies


def fill(body, values):
    text = re.sub(r"\$&(\w+)", lambda match: str(values[match.group(1)]), body)
    return text.replace("$verdict", values.get("verdict", ""))


class Captured:
    """Lines of one point of one arc in the form that the decks echo them."""

    def __init__(self, arc):
        name, key = ARCS[arc]
        self.cell = cells.get(name)
        self.bench = bench_of(name, key)
        point = constraint.point_block(self.cell, TT, self.bench, SLEW1, SLEW2, Seed(), "r1", "c_point")
        relaxed = constraint.relaxed_block(self.cell, TT, self.bench, SLEW1, SLEW2, "r1")
        self.bodies = {**echo_bodies(point), **echo_bodies(relaxed)}
        self.before = self.bench.before * VDD
        self.target = self.bench.target * VDD
        self.relaxed_before = constraint.relaxed_bench(self.cell, self.bench).before * VDD

    @staticmethod
    def rail(level):
        return "5.43047E-08" if level == 0 else "1.19999"

    def step(self, offset, verdict, stage=2, qstart=None):
        passed = verdict == "pass"
        if self.bench.judge == "keep":
            qend = self.target if passed else VDD - self.target
        else:
            qend = self.target if passed else self.before
        values = {
            "slew1": spice(SLEW1),
            "slew2": spice(SLEW2),
            "offset": spice(offset),
            "verdict": verdict,
            "cur": stage,
            "tend": TSTOP,
            "tstop": TSTOP,
            "n": 620,
            "qstart": self.rail(self.before) if qstart is None else qstart,
            "qend": self.rail(qend),
            "qlim": self.rail(qend),
            "tlim": "1.19874E-09",
            "qworst": "0.0134" if passed else "1.19",
            "margin": "0.5" if passed else "-0.5",
            "late": "1.1E-06" if passed else "1.19",
        }
        return fill(self.bodies["step con"], values)

    def result(self, offset, kind, steps, transients, seed=0.0, span=0.0, fallback=0, lower=0.0, upper=0.0):
        values = {
            "slew1": spice(SLEW1),
            "slew2": spice(SLEW2),
            "result_s1": spice(offset),
            "kind_s1": kind,
            "steps_s1": steps,
            "count_s1": transients,
            "delay_s1": "1.81287E-10" if self.bench.judge == "capture" else "0",
            "delay": spice(RELAXED),
            "seed": spice(seed),
            "span": spice(span),
            "fell": fallback,
            "lower": spice(lower),
            "upper": spice(upper),
            "grown_s1": 0,
        }
        return fill(self.bodies["con"], values)

    def fallback(self, seed, span, reason):
        values = {"slew1": spice(SLEW1), "slew2": spice(SLEW2), "seed": spice(seed), "lower": spice(seed - span), "upper": spice(seed + span)}
        return fill(self.bodies["fallback con"], values).replace("reason=wrong_seed", f"reason={reason}")

    def relaxed(self, delay=RELAXED, window=WINDOW, qstart=None):
        values = {
            "slew1": spice(SLEW1),
            "slew2": spice(SLEW2),
            "verdict": "pass",
            "tend": TSTOP,
            "tstop": TSTOP,
            "n": 620,
            "qstart": self.rail(self.relaxed_before) if qstart is None else qstart,
            "qend": self.rail(VDD - self.relaxed_before),
            "relaxed_r1": spice(delay),
            "window": spice(window),
        }
        return [fill(self.bodies["step relaxed"], values), fill(self.bodies["relaxed"], values)]

    def search(self, verdicts=WIDE, result=WIDE_RESULT, transients=None, **changes):
        found = dict(result, **changes)
        lines = [self.step(offset, verdict, stage) for offset, verdict, stage in verdicts]
        count = len(verdicts) if transients is None else transients
        return lines + [self.result(transients=count, **found)]


def collect(*texts):
    log = "\n".join(["Circuit: * SLATE testbench", "No. of Data Rows : 463", *texts, "slate end"]) + "\n"
    return constraint.collect(parse_lines(log), VDD, "case")


@pytest.fixture(params=ARCS, ids=ARCS)
def arc(request):
    return Captured(request.param)


def test_captured_lines_parse(arc):
    lines = parse_lines("\n".join([*arc.relaxed(), *arc.search()]))
    assert [line.kind for line in lines] == ["step", "relaxed"] + ["step"] * len(WIDE) + ["con"]
    assert lines[2].words == ["con", arc.bench.key, "d"]
    assert lines[-1].words == [arc.bench.key, "d"]
    judge_fields = {"qworst"} if arc.bench.judge == "keep" else {"qlim", "tlim"}
    assert judge_fields <= set(lines[2].fields)
    assert float(lines[2].fields["before"]) == arc.before


def test_wide_search_read_back(arc):
    searches, relaxed = collect(*arc.relaxed(), *arc.search())
    assert relaxed == [(relaxed_label(arc), SLEW1, SLEW2, RELAXED)]
    (search,) = searches
    assert (search.key, search.state, search.slew1, search.slew2) == (arc.bench.key, "d", SLEW1, SLEW2)
    assert (search.offset, search.kind, search.steps, search.transients) == (8.6625e-11, 4, 4, 6)
    assert search.relaxed == RELAXED
    assert search.delay == (1.81287e-10 if arc.bench.judge == "capture" else 0.0)
    assert (search.seed, search.fallback, search.check, search.lower, search.upper) == (0.0, False, False, 0.0, 0.0)
    assert search.inside


def relaxed_label(arc):
    relaxed = constraint.relaxed_bench(arc.cell, arc.bench)
    return f"D_{relaxed.edge}_{'latch' if relaxed.latch else relaxed.related}"


def test_seeded_search_read_back(arc):
    (search,), _ = collect(*arc.relaxed(), *arc.search(SEEDED, SEEDED_RESULT))
    assert (search.offset, search.kind, search.steps, search.transients) == (8.75e-11, 1, 3, 5)
    assert (search.seed, search.lower, search.upper, search.fallback) == (9e-11, 8e-11, 1e-10, False)
    assert search.inside


def test_negative_offset_read_back(arc):
    steps = [(2.31e-10, "pass", 0), (-2.31e-10, "fail", 1), (0.0, "pass", 2), (-1.155e-10, "fail", 2), (-5.775e-11, "pass", 2)]
    (search,), _ = collect(*arc.search(steps, WIDE_RESULT, offset=-5.775e-11, steps=3))
    assert search.offset == -5.775e-11


def test_fallback_search_read_back(arc):
    # the seeded bracket's lower end passes, so the point falls back to the wide search
    seeded = [arc.step(8.65508e-11, "pass", 10)]
    lines = seeded + [arc.fallback(9.65508e-11, 1e-11, "seed_high")] + [arc.step(*step) for step in WIDE]
    result = arc.result(8.6625e-11, 4, 4, len(WIDE) + 1, seed=9.65508e-11, span=1e-11, fallback=1, lower=8.65508e-11, upper=1.06551e-10)
    (search,), _ = collect(*lines, result)
    assert search.fallback and search.kind == 4 and search.transients == 7


def test_fallback_verdicts_checked_across_both_searches(arc):
    # the seeded upper end fails above an offset that the wide search passes
    seeded = [arc.step(8.65508e-11, "fail", 10), arc.step(1.06551e-10, "fail", 11)]
    lines = seeded + [arc.fallback(9.65508e-11, 1e-11, "wrong_seed")] + [arc.step(*step) for step in WIDE]
    result = arc.result(8.6625e-11, 4, 4, len(WIDE) + 2, seed=9.65508e-11, span=1e-11, fallback=1, lower=8.65508e-11, upper=1.06551e-10)
    with pytest.raises(MeasureError, match="verdicts not monotonic"):
        collect(*lines, result)


@pytest.mark.parametrize("order", [1, -1], ids=["in search order", "reversed"])
def test_pass_below_a_fail_refused(arc, order):
    steps = [(2.31e-10, "pass", 0), (-2.31e-10, "fail", 1), (0.0, "pass", 2), (1.155e-10, "fail", 2)][::order]
    with pytest.raises(MeasureError, match=r"verdicts not monotonic, pass at 0\.0000e\+00 s but fail at 1\.1550e-10 s"):
        collect(*arc.search(steps, WIDE_RESULT, offset=0.0, steps=2))


def test_pass_and_fail_at_one_offset_refused(arc):
    steps = WIDE + [(5.775e-11, "pass", 2)]
    with pytest.raises(MeasureError, match="verdicts not monotonic"):
        collect(*arc.search(steps, WIDE_RESULT))


def test_pass_just_above_a_fail_taken(arc):
    steps = WIDE + [(5.77501e-11, "pass", 2)]
    (search,), _ = collect(*arc.search(steps, WIDE_RESULT))
    assert search.transients == len(steps)


@pytest.mark.parametrize("verdict", ["maybe", "", None], ids=["unknown", "empty", "missing"])
def test_undecided_verdict_refused(arc, verdict):
    lines = arc.search()
    if verdict is None:
        lines[2] = lines[2].replace("verdict=fail ", "")
    else:
        lines[2] = lines[2].replace("verdict=fail", f"verdict={verdict}")
    assert "verdict=fail" not in lines[2]
    with pytest.raises(MeasureError, match="undecided verdict on line"):
        collect(*lines)


@pytest.mark.parametrize("change", [-1, 1], ids=["one fewer", "one more"])
def test_transient_count_must_match_steps(arc, change):
    with pytest.raises(MeasureError, match=f"counts {len(WIDE) + change} transients, but {len(WIDE)} step lines"):
        collect(*arc.search(transients=len(WIDE) + change))


def test_step_lines_without_result_line_refused(arc):
    with pytest.raises(MeasureError, match=f"transients with no result line: {arc.bench.key} d"):
        collect(*arc.relaxed(), *arc.search()[:-1])


def test_result_line_without_step_lines_refused(arc):
    with pytest.raises(MeasureError, match="has no transient of its own"):
        collect(arc.search()[-1])


def test_result_line_of_another_state_refused(arc):
    lines = arc.search()
    lines[-1] = lines[-1].replace(f" {arc.bench.key} d ", f" {arc.bench.key} e ")
    with pytest.raises(MeasureError, match="has no transient of its own"):
        collect(*lines)


@pytest.mark.parametrize("kind", [0, 5, 6])
def test_result_kind_out_of_range_refused(arc, kind):
    with pytest.raises(MeasureError, match=f"has kind {kind}"):
        collect(*arc.search(kind=kind))


# The band is 10% of VDD (0.12 V) around the level the preparation leaves.
@pytest.mark.parametrize(
    "distance, refused",
    [(0.1199, False), (0.1201, True), (-0.1199, False), (-0.1201, True)],
    ids=["inside toward mid-rail", "past toward mid-rail", "inside beyond the rail", "past beyond the rail"],
)
def test_prepared_output_band(arc, distance, refused):
    toward_middle = 1 if arc.before == 0 else -1
    qstart = spice(arc.before + toward_middle * distance)
    lines = arc.search()
    lines[2] = arc.step(*WIDE[2], qstart=qstart)
    if refused:
        with pytest.raises(MeasureError, match="not at its prepared level"):
            collect(*lines)
    else:
        collect(*lines)


@pytest.mark.parametrize("distance, refused", [(0.1199, False), (0.1201, True)], ids=["inside", "past"])
def test_relaxed_run_prepared_output_band(arc, distance, refused):
    toward_middle = 1 if arc.relaxed_before == 0 else -1
    lines = arc.relaxed(qstart=spice(arc.relaxed_before + toward_middle * distance))
    if refused:
        with pytest.raises(MeasureError, match="not at its prepared level"):
            collect(*lines)
    else:
        collect(*lines)


@pytest.mark.parametrize(
    "delay, refused",
    [(1e-15, False), (0.0, True), (-1.2e-11, True), (WINDOW * 0.9999, False), (WINDOW, True), (WINDOW * 1.0001, True)],
    ids=["just above zero", "zero", "negative", "just inside the window", "at the window", "past the window"],
)
def test_relaxed_delay_window(arc, delay, refused):
    lines = arc.relaxed(delay=delay)
    if refused:
        with pytest.raises(MeasureError, match="out of its window"):
            collect(*lines)
    else:
        assert collect(*lines)[1][0][3] == float(spice(delay))


@pytest.mark.parametrize(
    "line, old, new",
    [
        (4, "offset=0 ", "offset=0.0.1 "),
        (4, "offset=0 ", "offset=nan "),
        (4, "offset=0 ", "offset=1E-10s "),
        (2, "qstart=", "qstart=x"),
        (-1, "kind=4", "kind=four"),
        (-1, "transients=6", "transients=6.0.0"),
        (1, "delay=", "delay=inf"),
    ],
    ids=["two points", "nan", "unit", "qstart", "kind", "transients", "relaxed delay"],
)
def test_garbled_number_refused(arc, line, old, new):
    lines = arc.relaxed() + arc.search()
    assert old in lines[line]
    lines[line] = lines[line].replace(old, new, 1)
    with pytest.raises(SessionError, match="garbled value"):
        collect(*lines)


@pytest.mark.parametrize(
    "line, field",
    [(2, "before"), (2, "qstart"), (2, "offset"), (-1, "transients"), (-1, "kind"), (-1, "relaxed"), (1, "window")],
)
def test_missing_field_refused(arc, line, field):
    lines = arc.relaxed() + arc.search()
    lines[line] = re.sub(rf" {field}=\S+", "", lines[line])
    with pytest.raises(SessionError, match=f"has no {field}"):
        collect(*lines)


def test_step_line_without_state_refused(arc):
    lines = arc.search()
    lines[0] = lines[0].replace(f" {arc.bench.key} d ", f" {arc.bench.key} ")
    with pytest.raises(MeasureError, match="lacks its table or state"):
        collect(*lines)


# the written offset must be one at which a transient of its own search passed
def test_written_offset_at_a_failing_offset_refused(arc):
    with pytest.raises(MeasureError):
        collect(*arc.search(offset=5.775e-11))


# captured sessions

# Logs that ngspice 45 printed for Worker.run_round at tt on 2026-12-20, both
# pins at 0.0186 ns and every point searched wide; captured once, not rewritten.
CASES = Path(__file__).resolve().parent / "cases"
SESSIONS = {
    "sg13g2_dfrbp_1": ("constraint_session_dfrbp.txt", 4),
    "sg13g2_dlhq_1": ("constraint_session_dlhq.txt", 3),
}
BAND_VOLTS = constraint.BAND * VDD


def checked(name, log=None):
    """Searches and relaxed delays of a captured log, through the session check as run_round reads them."""
    file, points = SESSIONS[name]
    session = Session(cells.get(name), TT, CASES, expected=points)
    lines = session.check(log if log is not None else (CASES / file).read_text())
    return constraint.collect(lines, VDD, name), lines


def test_captured_flop_session():
    (searches, relaxed), _ = checked("sg13g2_dfrbp_1")
    assert relaxed == [("D_rise_CLK", 1.86e-11, 1.86e-11, 1.78725e-10), ("D_fall_CLK", 1.86e-11, 1.86e-11, 1.59291e-10)]
    setup, hold = searches
    assert (setup.key, setup.offset, setup.kind, setup.transients, setup.relaxed) == ("D_setup_rise", 1.20463e-10, 4, 12, 1.78725e-10)
    assert (hold.key, hold.offset, hold.kind, hold.transients, hold.relaxed) == ("D_hold_rise", -4.1959e-11, 4, 12, 1.59291e-10)
    for search in searches:
        assert 0 < search.delay <= constraint.PUSH_OUT * search.relaxed


def test_captured_latch_session():
    (searches, relaxed), _ = checked("sg13g2_dlhq_1")
    assert relaxed == [("D_fall_latch", 1.86e-11, 1.86e-11, 1.45881e-10)]
    setup, hold = searches
    assert (setup.key, setup.offset, setup.kind, setup.transients, setup.relaxed) == ("D_setup_fall", 4.51172e-11, 4, 12, 1.45881e-10)
    assert (hold.key, hold.offset, hold.kind, hold.transients, hold.delay) == ("D_hold_rise", -9.06855e-11, 4, 12, 0.0)


def captured_steps():
    found = []
    for name in SESSIONS:
        _, lines = checked(name)
        found += [(name, line) for line in lines if line.kind == "step" and line.words[0] == "con"]
    return found


# The verdict of every captured step follows the pass rule of its arc, as far
# as the printed levels show it; exits from the band are not printed.
@pytest.mark.parametrize("name, line", captured_steps(), ids=lambda item: item if isinstance(item, str) else f"{item.words[1]}@{item.fields['offset']}")
def test_captured_verdict_follows_the_pass_rule(name, line):
    bench = bench_of(name, line.words[1])
    target = bench.target * VDD
    passed = line.fields["verdict"] == "pass"
    settled = abs(float(line.fields["qend"]) - target) <= BAND_VOLTS
    if bench.judge == "keep":
        assert passed == (float(line.fields["qworst"]) <= BAND_VOLTS)
        assert settled or not passed
    else:
        in_time = (float(line.fields["qlim"]) > VDD / 2) == bool(bench.target)
        assert passed <= (settled and in_time)


@pytest.mark.parametrize("name", SESSIONS)
def test_captured_verdict_turned_refused(name):
    file, _ = SESSIONS[name]
    log = (CASES / file).read_text()
    # the near end of the first search fails; made to pass, it lies below every fail after it
    near = next(text for text in log.splitlines() if text.startswith("slate step con") and "stage=1 " in text)
    with pytest.raises(MeasureError, match="verdicts not monotonic"):
        checked(name, log.replace(near, near.replace("verdict=fail", "verdict=pass")))


@pytest.mark.parametrize("name", SESSIONS)
def test_captured_step_dropped_refused(name):
    file, _ = SESSIONS[name]
    log = (CASES / file).read_text()
    last = [text for text in log.splitlines() if text.startswith("slate step con")][-1]
    with pytest.raises(MeasureError, match="counts 12 transients, but 11 step lines"):
        checked(name, log.replace(last + "\n", ""))


# meas when

def nesting_of_when(block):
    """The enclosing if and while lines of every `meas ... when` of a control script."""
    stack, found = [], []
    for text in block.splitlines():
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] in ("if", "while", "repeat", "dowhile", "foreach"):
            stack.append(" ".join(words))
        elif words[0] == "else":
            stack[-1] = "else of " + stack[-1]
        elif words[0] == "end":
            stack.pop()
        elif words[0] == "meas" and "when" in words:
            found.append(list(stack))
    assert stack == []
    return found


@pytest.mark.parametrize("cell, bench", every_bench(), ids=lambda item: getattr(item, "key", getattr(item, "name", "")))
@pytest.mark.parametrize("bisect", [True, False], ids=["bisect", "check"])
def test_meas_when_only_on_a_passing_run(cell, bench, bisect):
    block = constraint.state_block(cell, TT, bench, bench.states[0], 0, bisect)
    whens = nesting_of_when(block)
    if bench.judge == "keep":
        assert whens == []
        assert "let qworst = vecmax(" in block
    else:
        assert len(whens) == 1
        assert whens[0][-1] == "if pass gt 0.5"
        judge = block[block.index("let inband") : block.index("meas tran tq when")]
        assert judge.count("let pass =") == 1


@pytest.mark.parametrize("cell, bench", every_bench(), ids=lambda item: getattr(item, "key", getattr(item, "name", "")))
def test_relaxed_meas_when_follows_quit_on_fail(cell, bench):
    block = constraint.relaxed_block(cell, TT, bench, SLEW1, SLEW2, "r1")
    assert nesting_of_when(block) == [[]]
    before = block[: block.index("meas tran tq when")].rstrip().splitlines()
    assert before[-4] == "if pass lt 0.5"
    assert before[-2:] == ["  quit", "end"]


# point blocks

SEEDS = {
    "wide": (Seed(), None),
    "numeric": (Seed(-4.5e-11), "let seed = -4.500000e-11"),
    "in-script": (Seed("c_d_setup_rise_0_0", Q_FIRST_STEP), "let seed = c_d_setup_rise_0_0"),
    "check": (check_seed(4.5e-11), "let seed = 4.500000e-11"),
}


@pytest.mark.parametrize("cell, bench", every_bench(), ids=lambda item: getattr(item, "key", getattr(item, "name", "")))
@pytest.mark.parametrize("seed", SEEDS)
def test_point_block_renders(cell, bench, seed):
    chosen, line = SEEDS[seed]
    block = constraint.point_block(cell, TT, bench, SLEW1, LAST, chosen, "r2", "c_point")
    assert "{{" not in block and "}}" not in block
    assert block.startswith(f"* point con {bench.key} slew1=1.860000e-11 slew2=2.507400e-09\n")
    assert "let delay = relaxed_r2\n" in block
    assert f"let phase = {1 if chosen.wide else 0}\n" in block
    if line:
        assert f"{line}\nlet span = " in block
        assert "if span lt 1.250000e-12\n  let span = 1.250000e-12\nend" in block
    assert f"  if {0 if chosen.check else 1} lt 0.5\n" in block
    assert f"    if {1 if chosen.fallback else 0} gt 0.5\n" in block
    assert "let c_point = result_s1\n" in block


@pytest.mark.parametrize("value", [1e-6, -1e-6, math.nan, math.inf, True, 45.0], ids=["1 us", "-1 us", "nan", "inf", "bool", "ps as s"])
def test_seed_that_is_no_time_refused(value):
    bench = bench_of("sg13g2_dlhq_1", "D_setup_fall")
    with pytest.raises(MeasureError, match="is not a time in seconds"):
        constraint.point_block(cells.get("sg13g2_dlhq_1"), TT, bench, SLEW1, SLEW2, Seed(value), "r1", "c_point")


@pytest.mark.parametrize("value", [0.0, -0.999e-6, 0.999e-6], ids=["zero", "just over -1 us", "just under 1 us"])
def test_seed_just_inside_a_microsecond_taken(value):
    bench = bench_of("sg13g2_dlhq_1", "D_setup_fall")
    block = constraint.point_block(cells.get("sg13g2_dlhq_1"), TT, bench, SLEW1, SLEW2, Seed(value), "r1", "c_point")
    assert f"let seed = {value:.6e}\n" in block


# Every scalar that a point keeps from one transient to the next must be
# declared before the first transient.
PER_TRANSIENT = {"vq", "n", "k", "tend", "qend", "after", "inband", "exits", "qworst", "tail"}


@pytest.mark.parametrize("name", RELATED)
def test_kept_scalars_declared(name):
    cell = cells.get(name)
    stores = [store(bench.key, 1, 1) for bench in cell.constraints]
    extra = constraint.state_names(cell) + ["relaxed_r1"] + stores
    extra += [name for bench, stored in zip(cell.constraints, stores) for name in constraint.slope_names(bench, stored)]
    declared = set(re.findall(r"^let (\w+) = ", mpw.init_block(cell, 100, extra), re.MULTILINE))
    for bench, stored in zip(cell.constraints, stores):
        seed = chain_seed(bench.key, [1e-11, 2e-11], [1e-11, 2e-11], 1, 1)
        text = constraint.point_block(cell, TT, bench, SLEW1, SLEW2, seed, "r1", stored)
        text += constraint.relaxed_block(cell, TT, bench, SLEW1, SLEW2, "r1")
        assigned = set(re.findall(r"^\s*let (\w+) = ", text, re.MULTILINE))
        assert assigned - PER_TRANSIENT <= declared, sorted(assigned - PER_TRANSIENT - declared)


# pricing

def test_wide_price():
    # near and far end, two doublings and at most 18 halvings
    assert constraint.WIDE_TRANSIENTS == 22
    assert constraint.point_transients(None, 1) == 22
    assert constraint.point_transients(None, 2) == 44


def test_in_script_seed_priced_wide():
    assert constraint.point_transients("c_d_setup_rise_0_0", 1) == 22
    assert constraint.point_transients("c_d_setup_rise_0_1 + (c_d_setup_rise_0_1 - c_d_setup_rise_0_0) * 1.0", 2) == 44


def test_numeric_seed_price():
    # 2 x 1.25 ps halved three times is 0.3125 ps, twice only 0.625 ps
    assert constraint.bisection_steps(-Q_LEAST, Q_LEAST) == 3
    assert constraint.point_transients(4.5e-11, 1) == 5
    assert constraint.point_transients(4.5e-11, 2) == 10
    assert constraint.seeded_transients(Q_LEAST, 1) == 5


def test_added_seed_price():
    # 20 ps halved five times is 0.625 ps, six times 0.3125 ps
    assert constraint.point_transients(4.5e-11, 1, q=Q_ADDED) == 8


# The deck widens a seeded bracket to Q_LEAST on each side before it starts.
@pytest.mark.parametrize("q", [0.5 * PS, 0.0], ids=["0.5 ps", "zero"])
def test_narrow_bracket_priced_as_the_script_widens_it(q):
    assert constraint.point_transients(4.5e-11, 1, q=q) == 5


def test_check_price():
    assert constraint.point_transients(4.5e-11, 1, check=True) == 2
    assert constraint.point_transients(4.5e-11, 2, check=True, q=BOUND) == 4


@pytest.mark.parametrize(
    "low, high, steps",
    [
        (0.0, 4 * STOP, 2),
        (0.0, 4 * STOP * (1 + 1e-9), 3),
        (-2 * STOP, 2 * STOP, 2),
        (-2 * STOP * (1 + 1e-9), 2 * STOP, 3),
        (0.0, STOP, 0),
        (0.0, STOP * (1 + 1e-9), 1),
        (0.0, 0.5 * STOP, 0),
    ],
    ids=["at 4", "just past 4", "at 4 around zero", "just past 4 around zero", "at 1", "just past 1", "under 1"],
)
def test_bisection_steps_at_a_power_of_two(low, high, steps):
    assert constraint.bisection_steps(low, high) == steps


def test_wide_bracket_fits_the_steps():
    # both ramps at the last index point, with both doublings
    ramp = LAST / 0.6
    far = ramp + constraint.MARGIN
    assert constraint.bisection_steps(-far, far) == 15
    assert constraint.bisection_steps(-far, 4 * far) <= constraint.MAX_STEPS


def cpoint(bench, seed, name):
    return (bench, SLEW1, SLEW2, seed, name)


def test_session_cap_of_constraint_points():
    bench = bench_of("sg13g2_dlhq_1", "D_setup_fall")
    cpoints = [
        cpoint(bench, Seed(), "c_0_0"),
        cpoint(bench, Seed("c_0_0", Q_FIRST_STEP), "c_0_1"),
        cpoint(bench, Seed(4.5e-11), "c_1"),
        cpoint(bench, check_seed(4.5e-11), "c_2"),
    ]
    # 22 + 22 + 5 + 2 priced, one relaxed run, and one wide point again for the three that may fall back
    assert session_cap([], cpoints=cpoints, relaxed=1) == 51 + 1 + 22


@pytest.mark.parametrize("fallbacks, share", [(4, 1), (5, 2)], ids=["at one point", "just past one point"])
def test_session_cap_share(fallbacks, share):
    bench = bench_of("sg13g2_dlhq_1", "D_setup_fall")
    cpoints = [cpoint(bench, Seed(4.5e-11), f"c_{n}") for n in range(fallbacks)]
    assert session_cap([], cpoints=cpoints, relaxed=2) == 5 * fallbacks + 2 + share * 22


def test_session_cap_keeps_one_wide_point_for_checks():
    bench = bench_of("sg13g2_dlhq_1", "D_setup_fall")
    cpoints = [cpoint(bench, check_seed(4.5e-11), f"c_{n}") for n in range(8)]
    assert session_cap([], cpoints=cpoints, relaxed=1) == 8 * 2 + 1 + 22


def test_session_cap_with_pulse_width_points():
    cell = cells.get("sg13g2_dlhq_1")
    gate = cell.mpw[0]
    cpoints = [cpoint(bench_of(cell.name, "D_setup_fall"), Seed(), "c_0"), cpoint(bench_of(cell.name, "D_hold_rise"), unseen_seed(4.5e-11, False), "c_1")]
    # 38 for the wide pulse-width point of two states, 22 + 7 (an unseen seed brackets 2 x 5 ps: 2 ends and 5 halvings); the share is one point of the widest, 38
    assert session_cap([(gate, 9.66e-11, None)], cpoints=cpoints, relaxed=1) == 38 + 22 + 7 + 1 + 38


def test_session_cap_empty():
    assert session_cap([], cpoints=()) == 0


# chain seeds

INDEX_1 = [0.0186e-9, 0.0966e-9, 0.3294e-9]
INDEX_2 = [0.0186e-9, 0.0966e-9, 0.174e-9]
KEY = "D_setup_rise"

# made-up values of points measured earlier in the script
MEASURED = {
    store(KEY, 0, 0): 90 * PS,
    store(KEY, 0, 1): 80 * PS,
    store(KEY, 1, 0): 100 * PS,
    store(KEY, 1, 1): 93 * PS,
    store(KEY, 0, 2): 71 * PS,
    store(KEY, 2, 1): 140 * PS,
    store(KEY, 1, 2): 88 * PS,
}


def evaluate(expression):
    """A control-script expression over the stored values, in Python."""
    if not isinstance(expression, str):
        return expression
    assert set(re.findall(r"[A-Za-z_]\w*", expression)) - {"abs", "e"} <= set(MEASURED), expression
    return eval(expression, {"__builtins__": {}, "abs": abs}, MEASURED)


def test_chain_seed_first_point_wide():
    assert chain_seed(KEY, INDEX_1, INDEX_2, 0, 0) == Seed()


@pytest.mark.parametrize("i, j", [(0, 1), (1, 0)])
def test_chain_seed_next_to_the_first(i, j):
    seed = chain_seed(KEY, INDEX_1, INDEX_2, i, j)
    assert seed.value == "c_d_setup_rise_0_0"
    assert seed.q == Q_FIRST_STEP
    assert evaluate(seed.value) == 90 * PS


def test_chain_seed_along_the_first_row():
    # the square roots of index_2 (in sqrt ns) are 0.136382, 0.310805 and
    # 0.417133, ratio 0.609595; the step is (80 - 90) * 0.609595 = -6.09595 ps,
    # so 73.9041 ps with q = 3.04797 ps
    seed = chain_seed(KEY, INDEX_1, INDEX_2, 0, 2)
    assert evaluate(seed.value) == pytest.approx(73.9041 * PS, abs=1e-4 * PS)
    assert evaluate(seed.q) == pytest.approx(3.04797 * PS, abs=1e-5 * PS)


def test_chain_seed_down_the_first_column():
    # the square roots of index_1 are 0.136382, 0.310805 and 0.573934, ratio
    # 1.508560; the step is (100 - 90) * 1.508560 = 15.0856 ps, so 115.0856 ps
    # with q = 7.5428 ps
    seed = chain_seed(KEY, INDEX_1, INDEX_2, 2, 0)
    assert evaluate(seed.value) == pytest.approx(115.0856 * PS, abs=1e-4 * PS)
    assert evaluate(seed.q) == pytest.approx(7.5428 * PS, abs=1e-4 * PS)


def test_chain_seed_names_the_neighbour_for_its_slope():
    # the point above in the same column, or in the first row the one to its left
    assert chain_seed(KEY, INDEX_1, INDEX_2, 0, 2).slope_from == store(KEY, 0, 1)
    assert chain_seed(KEY, INDEX_1, INDEX_2, 2, 0).slope_from == store(KEY, 1, 0)
    assert chain_seed(KEY, INDEX_1, INDEX_2, 2, 1).slope_from == store(KEY, 1, 1)
    assert chain_seed(KEY, INDEX_1, INDEX_2, 1, 2).slope_from == store(KEY, 0, 2)


def test_chain_seed_inner_point():
    # left 100 + up 80 - diagonal 90 = 90 ps, q = (|80 - 90| + |100 - 90|) / 4 = 5 ps
    seed = chain_seed(KEY, INDEX_1, INDEX_2, 1, 1)
    assert evaluate(seed.value) == pytest.approx(90 * PS, abs=1e-9 * PS)
    assert evaluate(seed.q) == pytest.approx(5 * PS, abs=1e-9 * PS)
    # left 140 + up 88 - diagonal 93 = 135 ps, q = (|88 - 93| + |140 - 93|) / 4 = 13 ps
    seed = chain_seed(KEY, INDEX_1, INDEX_2, 2, 2)
    assert evaluate(seed.value) == pytest.approx(135 * PS, abs=1e-9 * PS)
    assert evaluate(seed.q) == pytest.approx(13 * PS, abs=1e-9 * PS)


def test_chain_seed_on_flat_neighbours_gets_the_least_bracket():
    flat = dict.fromkeys(MEASURED, 50 * PS)
    seed = chain_seed(KEY, INDEX_1, INDEX_2, 1, 1)
    assert eval(seed.q, {"__builtins__": {}, "abs": abs}, flat) == 0
    block = constraint.point_block(cells.get("sg13g2_dfrbp_1"), TT, bench_of("sg13g2_dfrbp_1", KEY), SLEW1, SLEW2, seed, "r1", "c_point")
    assert "if span lt 1.250000e-12\n  let span = 1.250000e-12\nend" in block


def worker(tmp_path, search="seeded", constraints=None, grid=None, refine=False):
    settings = Config(
        name="case",
        corners=["tt"],
        cells=["sg13g2_dfrbp_1"],
        mpw_grid=[LAST],
        search=search,
        refine=refine,
        constraint_grid=list(grid or [0.0186e-9, 0.0966e-9, LAST]),
        constraints=constraints or {"tt": "all"},
    )
    return Worker(settings, "tt", "sg13g2_dfrbp_1", quiet=True, folder=tmp_path / "run")


def test_constraint_points_seed_from_earlier_points_only(tmp_path):
    subject = worker(tmp_path)
    points = subject.setups.points(subject.setups.planned())
    assert len(points) == 4 * 9
    assert [bench.key for bench, *_ in points[::9]] == KEYS
    made = set()
    for bench, slew1, slew2, seed, stored in points:
        names = set(re.findall(r"c_\w+", seed.value)) if isinstance(seed.value, str) else set()
        assert names <= made, (stored, names)
        assert all(name.startswith(f"c_{bench.key.lower()}_") for name in names)
        made.add(stored)
    assert points[0][3].wide and not any(seed.wide for *_, seed, _ in points[1:9])


def test_constraint_points_wide_search(tmp_path):
    points = worker(tmp_path, search="wide").setups.points({KEY: (INDEX_1, INDEX_2, None)})
    assert all(seed.wide for *_, seed, _ in points)


def test_constraint_points_from_committed_values(tmp_path):
    values = [[(10 * i + j) * PS for j in range(3)] for i in range(3)]
    points = worker(tmp_path).setups.points({KEY: (INDEX_1, INDEX_2, values)})
    assert [seed.value for *_, seed, _ in points] == [value for row in values for value in row]
    assert all(seed.q == Q_LEAST and seed.fallback and not seed.check for *_, seed, _ in points)


# configuration

def test_constraint_keys_follow_the_cell(tmp_path):
    subject = worker(tmp_path, constraints={"tt": {"sg13g2_dfrbp_1": ["D_hold_fall", "D_setup_rise"]}})
    assert subject.config.constraint_keys("tt", "sg13g2_dfrbp_1") == ["D_setup_rise", "D_hold_fall"]
    assert subject.config.constraint_keys("ss", "sg13g2_dfrbp_1") == []
    assert worker(tmp_path).config.constraint_keys("tt", "sg13g2_dfrbp_1") == KEYS


CONFIG = """name = "case"
corners = ["tt"]
cells = ["sg13g2_dlhq_1"]
[grid]
mpw_ns = [2.5074]
constraint_ns = [0.0186, 2.5074]
[constraints.tt]
sg13g2_dlhq_1 = ["D_setup_fall"]
""" + SETTING


@pytest.mark.parametrize(
    "old, new, message",
    [
        ('["D_setup_fall"]', '["D_setup_high"]', "constraints.tt.sg13g2_dlhq_1 must list some of"),
        ('["D_setup_fall"]', '["D_setup_fall", "D_setup_fall"]', "constraints.tt.sg13g2_dlhq_1 must list some of"),
        ('["D_setup_fall"]', "[]", "constraints.tt.sg13g2_dlhq_1 must list some of"),
        ("[constraints.tt]", "[constraints.ss]", "constraints names corner ss"),
        ("constraint_ns = [0.0186, 2.5074]", "constraint_ns = [2.5074, 0.0186]", "grid.constraint_ns must increase"),
        ("constraint_ns = [0.0186, 2.5074]", "constraint_ns = [0, 2.5074]", "grid.constraint_ns must be a list of positive numbers"),
        ("constraint_ns = [0.0186, 2.5074]", "constraint_ns = [nan, 2.5074]", "grid.constraint_ns must be a list of positive numbers"),
        ("constraint_ns = [0.0186, 2.5074]", "", "constraints need grid.constraint_ns or grid_from"),
    ],
    ids=["unknown table", "table twice", "no table", "corner not run", "decreasing grid", "zero slew", "nan slew", "no grid"],
)
def test_config_refuses(tmp_path, old, new, message):
    path = tmp_path / "case.toml"
    assert old in CONFIG
    path.write_text(CONFIG.replace(old, new))
    with pytest.raises(SlateError, match=re.escape(message)):
        config.load(path)


def test_config_reads_constraints(tmp_path):
    path = tmp_path / "case.toml"
    path.write_text(CONFIG)
    loaded = config.load(path)
    assert loaded.constraint_grid == pytest.approx([0.0186e-9, 2.5074e-9], rel=1e-12)
    assert loaded.constraint_keys("tt", "sg13g2_dlhq_1") == ["D_setup_fall"]


# refinement

A, B, C = 0.0186e-9, 0.3294e-9, LAST
P, Q = 0.0186e-9, LAST


def middle(low, high):
    return (low + high) / 2


def test_checks_every_midpoint_along_every_index_value():
    found = Refinement([A, B, C], [P, Q], 8).checks()
    expected = [(1, A, B, P), (1, A, B, Q), (1, B, C, P), (1, B, C, Q), (2, P, Q, A), (2, P, Q, B), (2, P, Q, C)]
    assert [check[:4] for check in found] == expected
    for axis, low, high, other, x1, x2 in found:
        assert (x1, x2) == ((middle(low, high), other) if axis == 1 else (other, middle(low, high)))


def test_unsorted_index_is_sorted():
    assert Refinement([C, A, B], [Q, P], 8).index == {1: [A, B, C], 2: [P, Q]}


def all_inside(refiner, but=()):
    return {tuple(check[:4]): tuple(check[:4]) not in but for check in refiner.checks()}


def test_done_midpoints_not_checked_again():
    refiner = Refinement([A, B, C], [P, Q], 8)
    assert refiner.judge(all_inside(refiner)) == {1: [], 2: []}
    assert refiner.checks() == []
    assert refiner.tried == {1: {middle(A, B), middle(B, C)}, 2: {middle(P, Q)}}
    assert refiner.misses == []


def test_missed_midpoint_adds_a_row_with_checks_along_it():
    refiner = Refinement([A, B, C], [P, Q], 8)
    added = refiner.judge(all_inside(refiner, but={(1, B, C, Q)}))
    row = middle(B, C)
    assert added == {1: [row], 2: []}
    assert refiner.index[1] == [A, B, row, C]
    assert refiner.additions == {1: 1, 2: 0}
    left = [check[:4] for check in refiner.checks()]
    # both halves of the split interval at every index_2 value, and index_2's midpoint along the new row
    assert left == [(1, B, row, P), (1, B, row, Q), (1, row, C, P), (1, row, C, Q), (2, P, Q, row)]


def test_missed_midpoint_adds_a_column():
    refiner = Refinement([A, B, C], [P, Q], 8)
    added = refiner.judge(all_inside(refiner, but={(2, P, Q, B)}))
    column = middle(P, Q)
    assert added == {1: [], 2: [column]}
    assert refiner.index[2] == [P, column, Q]
    left = [check[:4] for check in refiner.checks()]
    assert left == [(1, A, B, column), (1, B, C, column), (2, P, column, A), (2, P, column, B), (2, P, column, C), (2, column, Q, A), (2, column, Q, B), (2, column, Q, C)]


def test_misses_at_two_values_add_one_row():
    refiner = Refinement([A, B, C], [P, Q], 8)
    assert refiner.judge(all_inside(refiner, but={(1, B, C, P), (1, B, C, Q)})) == {1: [middle(B, C)], 2: []}
    assert refiner.additions[1] == 1


@pytest.mark.parametrize("limit, added, missed", [(2, 2, 0), (1, 1, 1)], ids=["at the limit", "just past the limit"])
def test_additions_limit(limit, added, missed):
    refiner = Refinement([A, B, C], [P, Q], limit)
    grown = refiner.judge(all_inside(refiner, but={(1, A, B, P), (1, B, C, Q)}))
    assert len(grown[1]) == added
    assert refiner.additions[1] == added
    assert len(refiner.misses) == missed
    if missed:
        # the lower interval takes the last addition
        assert grown[1] == [middle(A, B)]
        assert refiner.misses == [{"axis": 1, "slew": middle(B, C), "at": [Q], "bound": BOUND / 2}]
        assert (1, B, C, Q) not in [check[:4] for check in refiner.checks()]


def test_miss_recorded_once():
    refiner = Refinement([A, B, C], [P, Q], 0)
    refiner.judge(all_inside(refiner, but={(1, B, C, Q)}))
    assert len(refiner.misses) == 1
    assert refiner.checks() == []
    refiner.judge({})
    assert len(refiner.misses) == 1


def test_limit_is_per_axis():
    refiner = Refinement([A, B, C], [P, Q], 1)
    grown = refiner.judge(all_inside(refiner, but={(1, B, C, Q), (2, P, Q, A)}))
    assert grown == {1: [middle(B, C)], 2: [middle(P, Q)]}
    assert refiner.misses == []


def fake_rounds(subject, truth):
    """Answer setup and hold rounds from truth(x1, x2) instead of ngspice."""
    asked = []

    def run_round(round_name, points, with_capacitance=False, check=False, share=None, cpoints=()):
        searches = []
        for bench, x1, x2, seed, _ in cpoints:
            asked.append((round_name, x1, x2, seed))
            value = truth(x1, x2)
            if isinstance(seed.value, str):
                # a seed chained to a point of the same round; a search finds the truth from any seed
                assert not seed.check
                lower = upper = 0.0
            else:
                q = max(seed.q, Q_LEAST)
                lower, upper = seed.value - q, seed.value + q
            if not seed.check:
                kind, offset = 1, value
            elif value <= lower:
                kind, offset = 2, lower
            elif value > upper:
                kind, offset = 3, 0.0
            else:
                kind, offset = 1, upper
            searches.append(Search(bench.key, "d", x1, x2, offset, kind, 4, 6, 1e-10, 1e-10, seed.value, False, seed.check, lower, upper))
        subject.csearches = searches
        return [], {}, {}, 6 * len(searches)

    subject.run_round = run_round
    return asked


def measured_table(truth, index_1, index_2):
    bench = bench_of("sg13g2_dfrbp_1", KEY)
    rows = {(x1, x2): {"d": Search(KEY, "d", x1, x2, truth(x1, x2), 4, 10, 12, 1e-10, 1e-10)} for x1 in index_1 for x2 in index_2}
    assert bench.states[0].name == "d"
    return {KEY: {"index_1": list(index_1), "index_2": list(index_2), "rows": rows}}


def test_plane_gains_nothing(tmp_path):
    subject = worker(tmp_path)

    def truth(x1, x2):
        return 40 * PS + 0.05 * x1 - 0.02 * x2

    asked = fake_rounds(subject, truth)
    subject.setups.tables = measured_table(truth, [A, B, C], [P, B, Q])
    tables, refiners = subject.setups.tables, subject.setups.refiners
    # the parabola of a plane is its line, so every midpoint is left out and no round runs
    assert subject.setups.refine() == 0
    assert asked == []
    assert refiners[KEY].skipped == 12
    assert tables[KEY]["index_1"] == [A, B, C] and tables[KEY]["index_2"] == [P, B, Q]
    result = subject.setups.result(KEY)
    assert result["refinement_misses"] == []
    assert result["tried_1"] == []


def test_kink_refined_until_every_midpoint_meets_half_the_bound(tmp_path):
    subject = worker(tmp_path)

    def truth(x1, x2):
        return 40 * PS + 0.1 * abs(x1 - 1e-9) + 0.02 * x2

    fake_rounds(subject, truth)
    subject.setups.tables = measured_table(truth, [A, B, C], [P, Q])
    subject.setups.refine()
    result = subject.setups.result(KEY)
    assert len(result["index_1"]) > 3 and result["index_2"] == [P, Q]
    assert result["refinement_misses"] == []
    lookup = Table2(result["index_1"], result["index_2"], result["values"])
    for x1 in result["tried_1"]:
        for x2 in result["index_2"]:
            assert abs(lookup(x1, x2) - truth(x1, x2)) <= BOUND / 2
    for row, x1 in zip(result["values"], result["index_1"]):
        assert row == [truth(x1, x2) for x2 in result["index_2"]]


def test_step_stops_at_the_limit_with_misses(tmp_path):
    subject = worker(tmp_path)

    def truth(x1, x2):
        return 40 * PS + (20 * PS if x1 > 1e-9 else 0.0)

    fake_rounds(subject, truth)
    subject.setups.tables = measured_table(truth, [A, B, C], [P, Q])
    subject.setups.refine()
    result = subject.setups.result(KEY)
    assert len(result["index_1"]) == 3 + MAX_ADDITIONS
    assert result["refinement_misses"]
    assert all(miss["axis"] == 1 for miss in result["refinement_misses"])


@pytest.mark.parametrize("order", [1, -1], ids=["larger first", "larger last"])
def test_written_value_is_the_largest_state(order):
    states = [Search(KEY, "d", A, P, 45 * PS, 4, 10, 12, 1e-10, 1e-10), Search(KEY, "e", A, P, -12 * PS, 1, 3, 5, 1e-10, 1e-10)][::order]
    assert constraint_tables.written({search.state: search for search in states}, "case") == 45 * PS


def test_value_without_a_bisected_state_refused():
    row = {"d": Search(KEY, "d", A, P, 45 * PS, 2, 0, 1, 1e-10, 1e-10), "e": Search(KEY, "e", A, P, 0.0, 3, 0, 2, 1e-10, 1e-10)}
    with pytest.raises(SlateError, match="no state of the point was bisected"):
        constraint_tables.written(row, "case")


# Liberty

RUN = "case/tt 2026-12-20T09:00:00Z"
INDEX_1_S = [1.86e-11, 9.66e-11, LAST]
INDEX_2_S = [1.86e-11, 1.74e-10, 6.408e-10, LAST]
BASE = {"D_setup_rise": 45 * PS, "D_setup_fall": 62 * PS, "D_hold_rise": -21 * PS, "D_hold_fall": -8 * PS}


def table_values(key):
    # rows move along index_1 and columns along index_2 by different steps, so a transposition shows
    return [[BASE[key] + (20 * i - 3 * j) * PS for j in range(len(INDEX_2_S))] for i in range(len(INDEX_1_S))]


def results(name):
    cell = cells.get(name)
    data = {
        "format": 1,
        "generator": "slate characterize 0.1.0",
        "run": RUN,
        "config": "lib",
        "cell": name,
        "corner": {"name": "tt", "section": "mos_tt", "vdd": 1.2, "temperature": 25.0},
        "area_um2": 40.0,
        "max_transition": LAST,
        "capacitance": {pin: {"rise": 1.5e-15 + n * 1e-16, "fall": 1.6e-15 + n * 1e-16} for n, pin in enumerate(cell.inputs)},
        "mpw": [{"pin": bench.pin, "pulse": bench.pulse, "index": INDEX_1_S, "values": [1.1e-10, 1.6e-10, 4.2e-9]} for bench in cell.mpw],
        "constraints": [
            {
                "pin": bench.pin,
                "related": bench.related,
                "timing_type": bench.timing_type,
                "kind": bench.kind,
                "edge": bench.edge,
                "key": bench.key,
                "index_1": INDEX_1_S,
                "index_2": INDEX_2_S,
                "values": table_values(bench.key),
            }
            for bench in cell.constraints
        ],
    }
    if cell.both_low:
        data["clear_preset"] = {"var1": "H", "var2": "L"}
    return data


def save(root, data, name=None):
    folder = root / "results" / "lib" / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name or data['cell']}.json"
    path.write_text(json.dumps(data))
    return path


def write(root):
    return liberty.write("lib", "tt", results_dir=root / "results", out_dir=root / "lib", allow_outside=True)


def text(value):
    return str(value).strip('"')


def numbers(group, name):
    return [float(x) for x in group.get_array(name)[0]]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    root = tmp_path_factory.mktemp("liberty")
    for name in RELATED:
        save(root, results(name))
    return root, write(root)


def test_constraint_template_in_header(written):
    root, _ = written
    library = parse_liberty((root / "lib" / "slate_sg13g2_tt.lib").read_text())
    (template,) = [group for group in library.get_groups("lu_table_template") if group.args == ["constraint_template"]]
    assert text(template["variable_1"]) == "constrained_pin_transition"
    assert text(template["variable_2"]) == "related_pin_transition"


@pytest.mark.parametrize("name", RELATED)
def test_setup_and_hold_groups_written(written, name):
    root, _ = written
    library = parse_liberty((root / "lib" / "slate_sg13g2_tt.lib").read_text())
    cell = library.get_group("cell", name)
    (pin,) = [pin for pin in cell.get_groups("pin") if pin.args == ["D"]]
    related, sense = RELATED[name]
    timings = pin.get_groups("timing")
    assert [text(timing["timing_type"]) for timing in timings] == [f"setup_{sense}", f"hold_{sense}"]
    for timing, kind in zip(timings, ("setup", "hold")):
        assert text(timing["related_pin"]) == related
        for edge in ("rise", "fall"):
            (table,) = timing.get_groups(f"{edge}_constraint")
            assert table.args == ["constraint_template"]
            assert numbers(table, "index_1") == pytest.approx([x / NS for x in INDEX_1_S], rel=1e-6)
            assert numbers(table, "index_2") == pytest.approx([x / NS for x in INDEX_2_S], rel=1e-6)
            rows = [[float(x) for x in row] for row in table.get_array("values")]
            expected = [[x / NS for x in row] for row in table_values(f"D_{kind}_{edge}")]
            assert len(rows) == len(INDEX_1_S)
            for row, want in zip(rows, expected):
                assert row == pytest.approx(want, rel=1e-6, abs=1e-9)


def test_opensta_reads_setup_and_hold(written, tool):
    _, paths = written
    for path in paths:
        output = test_sta.run_sta(tool("sta"), test_sta.LOAD, liberty=path)
        assert output.strip() == "", f"sta printed while reading {path.name}:\n{output}"


REFUSED = {
    "table the cell lacks": (lambda d: d["constraints"][0].update(key="D_setup_high"), "'constraints[0].key': sg13g2_dfrbp_1 has no setup or hold table D_setup_high"),
    "scan table": (lambda d: d["constraints"][0].update(key="SCD_setup_rise"), "'constraints[0].key'"),
    "falling timing type": (lambda d: d["constraints"][1].update(timing_type="setup_falling"), "'constraints[1].timing_type': 'setup_falling' is not setup_rising"),
    "hold for setup": (lambda d: d["constraints"][0].update(timing_type="hold_rising"), "'constraints[0].timing_type'"),
    "related GATE": (lambda d: d["constraints"][2].update(related="GATE"), "'constraints[2].related': 'GATE' is not CLK"),
    "edge swapped": (lambda d: d["constraints"][3].update(edge="rise"), "'constraints[3].edge'"),
    "pin Q": (lambda d: d["constraints"][0].update(pin="Q"), "'constraints[0].pin'"),
    "one row short": (lambda d: d["constraints"][0]["values"].pop(), "'constraints[0].values': values has shape (2, 4)"),
    "one value short": (lambda d: d["constraints"][0]["values"][1].pop(), "'constraints[0].values'"),
    "transposed": (lambda d: d["constraints"][0].update(values=[list(col) for col in zip(*d["constraints"][0]["values"])]), "'constraints[0].values': values has shape (4, 3)"),
    "row not a list": (lambda d: d["constraints"][0]["values"].__setitem__(1, 4.5e-11), "'constraints[0].values[1]': not a row of values"),
    "value 1e-3 s": (lambda d: d["constraints"][1]["values"][1].__setitem__(2, 1e-3), "'constraints[1].values[1][2]': 0.001 s is not a time in seconds"),
    "value -1e-3 s": (lambda d: d["constraints"][2]["values"][0].__setitem__(0, -1e-3), "'constraints[2].values[0][0]'"),
    "value just past 1 us": (lambda d: d["constraints"][1]["values"][2].__setitem__(3, 1.0001e-6), "'constraints[1].values[2][3]'"),
    "value nan": (lambda d: d["constraints"][1]["values"][0].__setitem__(1, math.nan), "'constraints[1].values[0][1]': not a finite number"),
    "value text": (lambda d: d["constraints"][1]["values"][0].__setitem__(1, "45p"), "'constraints[1].values[0][1]': expected a number"),
    "value bool": (lambda d: d["constraints"][1]["values"][0].__setitem__(1, True), "'constraints[1].values[0][1]': expected a number"),
    "index_1 not at max_transition": (lambda d: d["constraints"][0].update(index_1=INDEX_1_S[:-1] + [1.263e-9]), "'constraints[0].index_1': last point"),
    "index_2 not at max_transition": (lambda d: d["constraints"][3].update(index_2=INDEX_2_S[:-1] + [1.263e-9]), "'constraints[3].index_2': last point"),
    "index_2 in ns": (lambda d: d["constraints"][0].update(index_2=[x / NS for x in INDEX_2_S]), "'constraints[0].index_2[0]'"),
    "index_1 not increasing": (lambda d: d["constraints"][0].update(index_1=[INDEX_1_S[1], INDEX_1_S[0], LAST]), "'constraints[0].index_1': index_1 is not strictly increasing"),
    "repeated table": (lambda d: d["constraints"].append(copy.deepcopy(d["constraints"][0])), "'constraints[4]': second table D_setup_rise"),
    "values missing": (lambda d: d["constraints"][0].pop("values"), "'constraints[0].values': missing"),
    "not a list": (lambda d: d.update(constraints={"D_setup_rise": []}), "'constraints': expected list"),
}


@pytest.mark.parametrize("change, message", REFUSED.values(), ids=REFUSED.keys())
def test_results_refused(tmp_path, change, message):
    data = results("sg13g2_dfrbp_1")
    change(data)
    path = save(tmp_path, data)
    with pytest.raises(LibertyError) as error:
        write(tmp_path)
    assert f"{path}: key {message}" in str(error.value)
    assert not (tmp_path / "lib").exists()


def test_latch_falling_timing_type_checked(tmp_path):
    data = results("sg13g2_dlhq_1")
    data["constraints"][0]["timing_type"] = "setup_rising"
    save(tmp_path, data)
    with pytest.raises(LibertyError, match=r"'constraints\[0\].timing_type': 'setup_rising' is not setup_falling"):
        write(tmp_path)


def test_table_for_a_cell_without_any_refused(tmp_path):
    data = results("sg13g2_slgcp_1")
    data["constraints"] = results("sg13g2_dfrbp_1")["constraints"][:1]
    save(tmp_path, data)
    with pytest.raises(LibertyError, match="sg13g2_slgcp_1 has no setup or hold table D_setup_rise"):
        write(tmp_path)


def test_values_just_inside_a_microsecond_taken(tmp_path):
    data = results("sg13g2_dfrbp_1")
    data["constraints"][1]["values"][2][3] = 0.9999e-6
    data["constraints"][1]["values"][0][0] = -0.9999e-6
    data["constraints"][1]["values"][0][1] = 0.0
    save(tmp_path, data)
    write(tmp_path)


def test_some_tables_and_none_taken(tmp_path):
    some = results("sg13g2_dfrbp_1")
    some["constraints"] = some["constraints"][2:3]
    none = results("sg13g2_dlhq_1")
    del none["constraints"]
    save(tmp_path, some)
    save(tmp_path, none)
    write(tmp_path)
    body = (tmp_path / "lib" / "slate_sg13g2_tt.lib").read_text()
    assert body.count("timing_type : hold_rising;") == 1
    for other in ("setup_rising", "setup_falling", "hold_falling"):
        assert other not in body


# ngspice

def test_seeded_search_agrees_with_the_wide_one(tmp_path):
    path = tmp_path / "case.toml"
    path.write_text(CONFIG)
    settings = config.load(path)
    cell = cells.get("sg13g2_dlhq_1")
    (key,) = settings.constraint_keys("tt", cell.name)
    setup, hold = bench_of(cell.name, key), bench_of(cell.name, "D_hold_rise")
    slew = settings.constraint_grid[0]
    subject = Worker(settings, "tt", cell.name, quiet=True, folder=tmp_path / "run")
    subject.session.prepare()

    # wide, then seeded in the same script from the stored value, with a latch hold beside them
    cpoints = [
        (setup, slew, slew, Seed(), "c_wide"),
        (setup, slew, slew, Seed("c_wide", Q_ADDED), "c_chained"),
        (hold, slew, slew, Seed(), "c_hold"),
    ]
    _, _, _, transients = subject.run_round("wide", [], cpoints=cpoints)
    wide, chained, kept = subject.csearches
    assert transients <= subject.session.cap
    assert (wide.kind, chained.kind, kept.kind) == (4, 1, 4)
    assert not chained.fallback and chained.seed == wide.offset
    assert chained.transients == constraint.point_transients(wide.offset, 1, q=Q_ADDED) == 8
    assert 0 < wide.delay <= constraint.PUSH_OUT * wide.relaxed
    assert wide.relaxed == kept.relaxed

    _, _, _, transients = subject.run_round("seeded", [], cpoints=[(setup, slew, slew, added_seed(wide.offset), "c_seeded")])
    (seeded,) = subject.csearches
    assert transients == 1 + seeded.transients <= subject.session.cap
    assert seeded.kind == 1 and not seeded.fallback
    assert (seeded.lower, seeded.upper) == pytest.approx((wide.offset - Q_ADDED, wide.offset + Q_ADDED), abs=1e-16)
    for other in (chained, seeded):
        assert abs(other.offset - wide.offset) <= constraint.RESOLUTION
