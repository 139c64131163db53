import math
import re
from types import SimpleNamespace

import pytest

from slate import cells
from slate.config import Config
from slate.constraint_searches import AGREEMENT, plan, report, split, summarise
from slate.measure.constraint_tables import CHECK_FIRST, CHECK_FROM, Q_ADDED, Q_MOST_BAND, Q_MOST_PUSH_OUT, SPLIT_FROM, Refinement, added_points, new_search, parabola_miss
from slate.errors import MeasureError, SessionError, SlateError
from slate.measure import constraint
from slate.measure.constraint import BOUND, Q_LEAST, Search, Seed

from test_constraint import LAST, PS, SEEDED, SEEDED_RESULT, SLEW1, SLEW2, TT, Captured, bench_of, collect, middle

NS = 1e-9
A, B, C = 0.0186e-9, 0.3294e-9, LAST
P, Q = 0.0186e-9, LAST

FLOP, LATCH = "sg13g2_dfrbp_1", "sg13g2_dlhq_1"
FLOP_SETUP, LATCH_SETUP, LATCH_HOLD = bench_of(FLOP, "D_setup_rise"), bench_of(LATCH, "D_setup_fall"), bench_of(LATCH, "D_hold_rise")
# cell, table and whether its pass rule pushes out
RULES = {
    "flop setup": (FLOP, "D_setup_rise", True),
    "flop hold": (FLOP, "D_hold_rise", True),
    "latch setup": (LATCH, "D_setup_fall", True),
    "latch hold": (LATCH, "D_hold_rise", False),
}


# parabola of the neighbours

@pytest.mark.parametrize("interval", [0, 1, 2])
def test_parabola_miss_exact_for_a_quadratic(interval):
    # on an interval of width h the line misses a x^2 by a h^2 / 4 at the midpoint
    index = [0.0, 1.0, 3.0, 4.0]
    width = index[interval + 1] - index[interval]
    assert parabola_miss(index, [2.0 * x * x for x in index], interval) == pytest.approx(width**2 / 4 * 2.0, rel=1e-12)


def test_parabola_miss_zero_for_a_line_and_none_for_two_values():
    index = [A, 0.0966e-9, B, C]
    assert all(parabola_miss(index, [40 * PS + 0.05 * x for x in index], n) < 1e-24 for n in range(3))
    assert parabola_miss([P, Q], [1 * PS, 2 * PS], 0) is None


@pytest.mark.parametrize("values", [[2.0, 0.0, 0.0, 1.0], [1.0, 0.0, 0.0, 2.0]], ids=["left larger", "right larger"])
def test_parabola_miss_takes_the_larger_side(values):
    # the side with the 2 misses by 0.25 at 1.5, the one with the 1 by 0.125
    assert parabola_miss([0.0, 1.0, 2.0, 3.0], values, 1) == pytest.approx(0.25, rel=1e-12)


def test_parabola_miss_first_and_last_interval_one_side():
    index = [0.0, 1.0, 2.0, 3.0]
    assert parabola_miss(index, [0.0, 0.0, 0.0, 1.0], 0) == 0
    assert parabola_miss(index, [0.0, 0.0, 0.0, 1.0], 2) == pytest.approx(0.125, rel=1e-12)
    assert parabola_miss(index, [1.0, 0.0, 0.0, 0.0], 2) == 0
    assert parabola_miss(index, [1.0, 0.0, 0.0, 0.0], 0) == pytest.approx(0.125, rel=1e-12)


# refinement led by the parabola

def quadratic(index, interval, miss, only=None):
    """A table curved along index_1 so that the parabola misses by miss on one interval, flat at index_2 values other than only."""
    scale = 4 * miss / (index[interval + 1] - index[interval]) ** 2
    return lambda x1, x2: scale * x1 * x1 if only is None or x2 == only else 0.0


def axis_checks(found, axis=1):
    return [check[:4] for check in found if check[0] == axis]


def test_plane_skips_every_interval():
    index_1, index_2 = [A, 0.0966e-9, B, C], [P, 0.174e-9, Q]
    refiner = Refinement(index_1, index_2, 8)
    found = refiner.checks(lambda x1, x2: 40 * PS + 0.05 * x1 - 0.02 * x2)
    assert found == []
    assert refiner.skipped == 3 * 3 + 2 * 4
    assert refiner.pending == {1: [], 2: []}


# On the first interval only the parabola through the first three index
# values is known, and it is held to the lower CHECK_FIRST.
@pytest.mark.parametrize("factor, checked", [(1 - 1e-3, []), (1 + 1e-3, [0])], ids=["just under", "just over"])
def test_check_first_limit(factor, checked):
    index = [0.1 * NS, 0.2 * NS, 0.3 * NS, 0.5 * NS, 0.9 * NS]
    # curved only below the second index value, so that the later parabolas stay lines
    scale = 4 * CHECK_FIRST * factor / (index[1] - index[0]) ** 2 * 2

    def value(x1, x2):
        return scale * max(0.0, index[1] - x1) ** 2

    assert parabola_miss(index, [value(x, P) for x in index], 0) == pytest.approx(CHECK_FIRST * factor, rel=1e-9)
    refiner = Refinement(index, [P, Q], 8)
    found = [check for check in refiner.checks(value) if check[0] == 1 and check[1] == index[0]]
    assert [check[:4] for check in found] == [(1, index[0], index[1], v) for n in checked for v in (P, Q)]


EVEN = [0.1 * NS, 0.2 * NS, 0.3 * NS, 0.4 * NS]


@pytest.mark.parametrize("factor, checked", [(1 - 1e-3, [0]), (1 + 1e-3, [0, 1, 2])], ids=["just under", "just over"])
def test_check_from_limit(factor, checked):
    refiner = Refinement(EVEN, [P, Q], 8)
    found = refiner.checks(quadratic(EVEN, 1, CHECK_FROM * factor))
    assert axis_checks(found) == [(1, EVEN[n], EVEN[n + 1], v) for n in checked for v in (P, Q)]
    assert refiner.skipped == 2 * (3 - len(checked))
    # index_2 has two values, so every one of its midpoints is checked
    assert len(axis_checks(found, 2)) == 4


# widths 0.1, 0.1 and 0.3 ns: the middle interval misses a ninth of the last
UNEVEN = [0.1 * NS, 0.2 * NS, 0.3 * NS, 0.6 * NS]


# The first interval of UNEVEN is a third as wide as the last, so its parabola
# misses a ninth as much, 0.56 ps at the split, under CHECK_FIRST.
def test_split_from_limit_just_over():
    refiner = Refinement(UNEVEN, [P, Q], 8)
    found = refiner.checks(quadratic(UNEVEN, 2, SPLIT_FROM * (1 + 1e-3), only=Q))
    assert axis_checks(found) == []
    assert refiner.pending == {1: [(UNEVEN[2], UNEVEN[3])], 2: []}
    assert refiner.skipped == 4
    split_at = middle(UNEVEN[2], UNEVEN[3])
    assert refiner.judge({check[:4]: True for check in found}) == {1: [split_at], 2: []}
    assert refiner.additions == {1: 1, 2: 0}
    assert split_at in refiner.tried[1]
    assert split_at in refiner.index[1] and refiner.pending == {1: [], 2: []}


def test_split_from_limit_just_under():
    refiner = Refinement(UNEVEN, [P, Q], 8)
    found = refiner.checks(quadratic(UNEVEN, 2, SPLIT_FROM * (1 - 1e-3), only=Q))
    # checked only at Q, where the parabola misses; flat at P
    assert axis_checks(found) == [(1, UNEVEN[2], UNEVEN[3], Q)]
    assert refiner.pending == {1: [], 2: []}
    assert refiner.skipped == 5


# widths 0.1, 0.3 and 0.3 ns: both wide intervals reach the bound
TWO_WIDE = [0.1 * NS, 0.2 * NS, 0.5 * NS, 0.8 * NS]


@pytest.mark.parametrize("limit, pending", [(0, []), (1, [1]), (2, [1, 2])], ids=["none left", "one left", "both"])
def test_split_refused_when_additions_are_used_up(limit, pending):
    refiner = Refinement(TWO_WIDE, [P, Q], limit)
    found = refiner.checks(quadratic(TWO_WIDE, 2, SPLIT_FROM * (1 + 1e-3), only=Q))
    assert refiner.pending[1] == [(TWO_WIDE[n], TWO_WIDE[n + 1]) for n in pending]
    checked = [n for n in (1, 2) if n not in pending]
    assert axis_checks(found) == [(1, TWO_WIDE[n], TWO_WIDE[n + 1], Q) for n in checked]


def test_pending_split_counts_against_the_additions():
    refiner = Refinement(UNEVEN, [P, Q], 1)
    # 1.2 times the split puts the first interval's parabola over CHECK_FIRST
    found = refiner.checks(quadratic(UNEVEN, 2, SPLIT_FROM * 1.2, only=Q))
    assert axis_checks(found) == [(1, UNEVEN[0], UNEVEN[1], Q)]
    outcomes = {check[:4]: check[:4] != (1, UNEVEN[0], UNEVEN[1], Q) for check in found}
    assert refiner.judge(outcomes)[1] == [middle(UNEVEN[2], UNEVEN[3])]
    assert refiner.misses == [{"axis": 1, "slew": middle(UNEVEN[0], UNEVEN[1]), "at": [Q], "bound": BOUND / 2}]


def test_checks_without_values_take_every_midpoint():
    refiner = Refinement(UNEVEN, [P, Q], 8)
    found = refiner.checks()
    expected = [(1, low, high, v) for low, high in zip(UNEVEN, UNEVEN[1:]) for v in (P, Q)] + [(2, P, Q, x) for x in UNEVEN]
    assert [check[:4] for check in found] == expected
    assert refiner.skipped == 0 and refiner.pending == {1: [], 2: []}


# points of added rows and columns

KEY = "D_setup_rise"


def evaluate(expression, stored):
    assert set(re.findall(r"[A-Za-z_]\w*", expression)) - {"e"} <= set(stored), expression
    return eval(expression, {"__builtins__": {}}, stored)


@pytest.mark.parametrize("bench, cap", [(FLOP_SETUP, Q_MOST_PUSH_OUT), (LATCH_HOLD, Q_MOST_BAND)], ids=["push-out", "band"])
def test_added_row_chains_along_index_2(bench, cap):
    refiner = Refinement([A, B, C], [P, 0.174e-9, Q], 8)
    refiner.judge({check[:4]: check[:4] != (1, B, C, Q) for check in refiner.checks()})
    row = middle(B, C)
    guesses = [50 * PS, 52 * PS, 55 * PS]
    added = [(bench.key, row, x2, guess) for x2, guess in zip(refiner.index[2], guesses)]
    points = added_points(added, {bench.key: bench}, {bench.key: refiner})
    assert [(x1, x2, name) for _, x1, x2, _, name in points] == [(row, x2, f"c_add_{n}") for n, x2 in enumerate(refiner.index[2])]
    seeds = [seed for _, _, _, seed, _ in points]
    assert seeds[0] == Seed(50 * PS, Q_ADDED, interpolate=True, expand=True, q_most=cap)
    assert all(seed.interpolate and seed.expand and seed.q_most == cap and seed.q == Q_LEAST for seed in seeds[1:])
    # each later point moves by the error just measured at the one before it
    assert evaluate(seeds[1].value, {"c_add_0": 53 * PS}) == pytest.approx(55 * PS, abs=1e-6 * PS)
    assert evaluate(seeds[2].value, {"c_add_1": 51 * PS}) == pytest.approx(54 * PS, abs=1e-6 * PS)


def test_added_column_chains_along_index_1():
    refiner = Refinement([A, B, C], [P, Q], 8)
    refiner.judge({check[:4]: check[:4] != (2, P, Q, B) for check in refiner.checks()})
    column = middle(P, Q)
    added = [(KEY, x1, column, 60 * PS) for x1 in refiner.index[1]]
    points = added_points(added, {KEY: FLOP_SETUP}, {KEY: refiner})
    seeds = [seed for _, _, _, seed, _ in points]
    assert seeds[0] == Seed(60 * PS, Q_ADDED, interpolate=True, expand=True, q_most=Q_MOST_PUSH_OUT)
    assert [re.findall(r"c_add_\d+", seed.value) for seed in seeds[1:]] == [["c_add_0"], ["c_add_1"]]


# new search seeds

@pytest.mark.parametrize("rule", RULES)
def test_new_search_caps_by_rule(rule):
    name, key, pushed = RULES[rule]
    bench = bench_of(name, key)
    assert constraint.push_out(bench) == pushed
    seed = new_search(Seed("c_d_0_0 + 1e-12", "2e-12"), bench)
    cap = Q_MOST_PUSH_OUT if pushed else Q_MOST_BAND
    assert seed == Seed("c_d_0_0 + 1e-12", "2e-12", interpolate=True, expand=True, q_most=cap)


def test_new_search_keeps_a_wide_seed_wide():
    seed = new_search(Seed(), LATCH_SETUP)
    assert seed.wide and seed.interpolate and not seed.expand and seed.q_most is None


def block(name, bench, seed):
    return constraint.point_block(cells.get(name), TT, bench, SLEW1, SLEW2, seed, "r1", "c_point")


def test_point_block_caps_the_bracket():
    text = block(FLOP, FLOP_SETUP, Seed(9e-11, 2e-11, q_most=Q_MOST_PUSH_OUT))
    floor = text.index("if span lt 1.250000e-12\n  let span = 1.250000e-12\nend")
    assert text.index(f"if span gt {Q_MOST_PUSH_OUT:.6e}\n  let span = {Q_MOST_PUSH_OUT:.6e}\nend") > floor
    assert "if span gt" not in block(FLOP, FLOP_SETUP, Seed(9e-11, 2e-11))


@pytest.mark.parametrize(
    "q_most, refused",
    [(Q_LEAST * (1 - 1e-6), True), (Q_LEAST, False), (0.999e-6, False), (1e-6, True), (math.nan, True), (math.inf, True), (-Q_MOST_BAND, True)],
    ids=["just under the least", "the least", "just under 1 us", "1 us", "nan", "inf", "negative"],
)
def test_point_block_cap_limits(q_most, refused):
    seed = Seed(9e-11, 2e-11, q_most=q_most)
    if refused:
        with pytest.raises(MeasureError, match="largest bracket half-width"):
            block(LATCH, LATCH_HOLD, seed)
    else:
        assert f"if span gt {q_most:.6e}\n" in block(LATCH, LATCH_HOLD, seed)


def rendered(text):
    """The interpolate and expand values that a state block was rendered with."""
    interpolate = re.findall(r"let interp = (\d) \* \(known gt 1\.5\)", text)
    expand = re.findall(r"if (\d) gt 0\.5\s+let (?:hi = lower|lo = upper)", text)
    assert len(interpolate) == 1 and len(expand) == 2, text
    return int(interpolate[0]), {int(value) for value in expand}


@pytest.mark.parametrize("rule", RULES)
def test_state_block_interpolates_under_a_push_out_rule(rule):
    name, key, pushed = RULES[rule]
    bench = bench_of(name, key)
    text = constraint.state_block(cells.get(name), TT, bench, bench.states[0], 0, interpolate=True, expand=True)
    assert rendered(text) == (1 if pushed else 0, {1})
    assert rendered(constraint.state_block(cells.get(name), TT, bench, bench.states[0], 0)) == (0, {0})
    assert f"interpolate={1 if pushed else 0}\"" in block(name, bench, new_search(Seed(9e-11), bench))


@pytest.mark.parametrize(
    "seed",
    [Seed(4.5e-11, BOUND / 2, check=True, fallback=False, interpolate=True, expand=True), Seed(interpolate=True, expand=True)],
    ids=["check", "wide"],
)
def test_no_growth_for_a_check_or_a_wide_search(seed):
    assert rendered(constraint.state_block(cells.get(FLOP), TT, FLOP_SETUP, FLOP_SETUP.states[0], 0, bisect=False, expand=True))[1] == {0}
    assert rendered(block(FLOP, FLOP_SETUP, seed))[1] == {0}


# old and new search comparison

KEYS = ["D_setup_fall", "D_hold_rise"]


@pytest.fixture
def planned():
    settings = Config(name="case", corners=["tt"], cells=[LATCH], constraint_grid=[P, Q], constraints={"tt": {LATCH: KEYS}})
    return plan(settings, "tt", cells.get(LATCH))


def searches_of(points):
    return [Search(bench.key, bench.states[0].name, x1, x2, 80 * PS, 1, 3, 5, 0.0, 0.0) for _, bench, x1, x2, *_ in points]


def test_plan_and_split(planned):
    assert [method for method, *_ in planned] == ["old"] * 8 + ["new"] * 8
    for method, bench, _, _, seed, name in planned:
        assert name.startswith(f"c_{method}_")
        names = set(re.findall(r"c_\w+", seed.value)) if isinstance(seed.value, str) else set()
        assert all(other.startswith(f"c_{method}_") for other in names)
        assert seed.interpolate == (method == "new")
        assert seed.q_most == (None if method == "old" or seed.wide else Q_MOST_PUSH_OUT if bench.key == "D_setup_fall" else Q_MOST_BAND)
    found = split(planned, searches_of(planned), "case")
    assert [len(found[method]) for method in ("old", "new")] == [8, 8]
    assert [bench.key for bench, _ in found["new"]] == [KEYS[0]] * 4 + [KEYS[1]] * 4


@pytest.mark.parametrize("count", [15, 17])
def test_split_refuses_a_list_of_the_wrong_length(planned, count):
    searches = (searches_of(planned) * 2)[:count]
    with pytest.raises(SlateError, match=f"{count} searches for 16 planned"):
        split(planned, searches, "case")


@pytest.mark.parametrize(
    "change, refused",
    [({"slew2": Q * (1 + 2e-5)}, True), ({"slew2": Q * (1 + 0.5e-5)}, False), ({"slew1": Q}, True), ({"key": "D_hold_fall"}, True), ({"state": "x"}, True)],
    ids=["slew just off", "slew within echo digits", "other slew", "other key", "other state"],
)
def test_split_refuses_a_search_off_the_plan(planned, change, refused):
    searches = searches_of(planned)
    for name, value in change.items():
        setattr(searches[5], name, value)
    if refused:
        with pytest.raises(SlateError, match="is not the planned"):
            split(planned, searches, "case")
    else:
        split(planned, searches, "case")


def entry(offset, transients, fallback=False, grown=0):
    return {"offset": offset, "transients": transients, "fallback": fallback, "grown": grown, "kind": 1}


def table(differences, key="D_setup_fall"):
    points = {}
    for number, difference in enumerate(differences):
        old = 80 * PS + number * PS
        points[f"p{number}"] = {"old": entry(old, 10 + 4 * number, fallback=number == 0), "new": entry(old + difference, 6 + 3 * number, grown=number)}
    return {"cell": "sg13g2_dlhq_1", "key": key, "rule": "push-out", "points": points}


@pytest.mark.parametrize("differences", [[0.2 * PS, -0.4 * PS], [-0.4 * PS, 0.2 * PS]], ids=["worst second", "worst first"])
def test_summarise(differences):
    line = summarise(table(differences))
    assert (line["points"], line["old"], line["new"]) == (2, 12.0, 7.5)
    assert (line["old_fallbacks"], line["new_fallbacks"], line["grown"]) == (1, 0, 1)
    assert line["worst"] == pytest.approx(0.4 * PS, rel=1e-9)


@pytest.mark.parametrize("method", ["old", "new"])
def test_summarise_refuses_a_point_lacking_a_method(method):
    lacking = table([0.1 * PS, 0.1 * PS])
    del lacking["points"]["p1"][method]
    with pytest.raises(SlateError, match="lacks one of the two searches"):
        summarise(lacking)
    with pytest.raises(SlateError, match="lacks one of the two searches"):
        summarise(dict(lacking, points={}))


@pytest.mark.parametrize("factor, verdict", [(1 - 1e-5, "pass"), (1.0, "pass"), (1 + 1e-5, "MISS")], ids=["just under", "at", "just over"])
def test_report_verdict_at_the_agreement(tmp_path, factor, verdict):
    outcome = {"cell": "sg13g2_dlhq_1", "tables": [table([0.1 * PS, -AGREEMENT * factor])], "run": "case/tt 2026-12-21T03:05:57Z", "rounds": [{"transients": 30}], "core_seconds": 2.0}
    path = tmp_path / "searches.md"
    misses = report(SimpleNamespace(name="case"), "tt", [outcome], path)
    assert misses == ([] if verdict == "pass" else ["sg13g2_dlhq_1 D_setup_fall"])
    assert f"| {verdict} |" in path.read_text()


# result lines of the new search

def result_lines(change=None):
    arc = Captured("flop setup")
    lines = [*arc.relaxed(), *arc.search(SEEDED, SEEDED_RESULT)]
    assert lines[-1].endswith(" grown=0 interpolate=0")
    if change is not None:
        lines[-1] = lines[-1].replace(" grown=0 interpolate=0", change)
    return lines


@pytest.mark.parametrize("change, grown, interpolate", [(" grown=2 interpolate=1", 2, True), ("", 0, False)], ids=["new deck", "older log"])
def test_collect_reads_growth_and_interpolation(change, grown, interpolate):
    (search,), _ = collect(*result_lines(change))
    assert (search.grown, search.interpolate) == (grown, interpolate)


def test_collect_refuses_a_garbled_growth():
    with pytest.raises(SessionError, match="garbled value"):
        collect(*result_lines(" grown=two interpolate=1"))


@pytest.mark.parametrize(
    "change, match",
    [
        (" grown=1.5 interpolate=1", "not a count"),
        (" grown=-1 interpolate=1", "not a count"),
        (" grown=2", "without the other search field"),
        (" interpolate=1", "without the other search field"),
    ],
    ids=["half a growth", "negative", "growth alone", "interpolation alone"],
)
def test_collect_refuses_a_partial_or_fractional_growth(change, match):
    with pytest.raises(MeasureError, match=match):
        collect(*result_lines(change))
