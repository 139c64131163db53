import itertools
import shutil
from types import SimpleNamespace

import pytest

from slate import cells, kit
from slate.characterize import Worker, session_cap
from slate.config import Config
from slate.errors import MeasureError, SlateError
from slate.measure import mpw
from slate.measure.mpw import Search
from slate.session import parse_lines, spice_number
from slate.table import Table1
from slate.unseen import Point, judge, plan, plot, report, simulated_widths, worst

# every value differs, and no two intervals have the same slope (s)
INDEX = [1e-11, 2e-11, 4e-11, 8e-11]
VALUES = [1.0e-10, 1.3e-10, 1.9e-10, 4.0e-10]
UNSEEN = [1.3e-11, 1.7e-11, 2.6e-11, 3.4e-11, 5.2e-11, 6.8e-11]


def table(**changes):
    base = {"pin": "CLK", "pulse": "high", "index": list(INDEX), "values": list(VALUES), "tried_midpoints": []}
    base.update(changes)
    return base


def simulated_at(points, width=2e-10):
    return {slew: width for slew in points}


# plan

def test_plan_points():
    assert plan(table()) == pytest.approx(UNSEEN, rel=1e-12)


def test_plan_with_refinement_midpoints():
    assert plan(table(tried_midpoints=[1.5e-11, 3e-11, 6e-11])) == pytest.approx(UNSEEN, rel=1e-12)


@pytest.mark.parametrize("offset", [0.0, 0.5e-6])
def test_plan_refuses_tried_midpoint(offset):
    with pytest.raises(SlateError, match="CLK high: unseen slew 6.800000e-11 s was seen"):
        plan(table(tried_midpoints=[3e-11, 6.8e-11 * (1 + offset)]))


def test_plan_takes_midpoint_just_past_tolerance():
    assert len(plan(table(tried_midpoints=[6.8e-11 * (1 + 2e-6)]))) == 6


def test_plan_refuses_garbled_index():
    with pytest.raises(SlateError):
        plan(table(index=[1e-11, 4e-11, 2e-11, 8e-11]))


# worst point

# A has the larger error in seconds, B the larger error against its own bound.
A = Point(slew=1e-11, predicted=104e-12, simulated=100e-12)  # 4 ps against 5 ps
B = Point(slew=2e-11, predicted=8.2e-12, simulated=10e-12)  # -1.8 ps against 2 ps


@pytest.mark.parametrize("order", [[A, B], [B, A]], ids=["A first", "B first"])
def test_worst_against_own_bound(order):
    assert worst(order) is B


@pytest.mark.parametrize("order", [[A, B], [B, A]], ids=["A first", "B first"])
def test_worst_with_larger_ratio_on_other_point(order):
    larger = Point(slew=1e-11, predicted=95.2e-12, simulated=100e-12)  # -4.8 ps against 5 ps
    points = [larger if point is A else point for point in order]
    assert worst(points) is larger


def test_worst_of_nothing():
    with pytest.raises(SlateError, match="no unseen point"):
        worst([])


# bound: 5% or 2 ps, whichever is larger

@pytest.mark.parametrize(
    "simulated, error, miss",
    [
        (100e-12, 5.01e-12, True),
        (100e-12, 4.99e-12, False),
        (100e-12, -5.01e-12, True),
        (100e-12, -4.99e-12, False),
        (20e-12, 2.01e-12, True),
        (20e-12, 1.99e-12, False),
        (20e-12, -2.01e-12, True),
        (20e-12, -1.99e-12, False),
    ],
    ids=["5% past", "5% within", "5% past below", "5% within below", "2 ps past", "2 ps within", "2 ps past below", "2 ps within below"],
)
def test_bound_edge(simulated, error, miss):
    point = Point(slew=1e-11, predicted=simulated + error, simulated=simulated)
    assert point.limit == pytest.approx(max(0.05 * simulated, 2e-12))
    assert (point.ratio > 1) == miss


# judge

def test_judge_interpolates_off_grid_and_in_last_interval():
    points = judge(table(), simulated_at(UNSEEN))
    predicted = {round(point.slew * 1e13): point.predicted for point in points}
    # first interval at 0.3
    assert predicted[130] == pytest.approx(1.0e-10 + 0.3 * 0.3e-10)
    # middle interval at 0.7
    assert predicted[340] == pytest.approx(1.3e-10 + 0.7 * 0.6e-10)
    # last interval at 0.3 and 0.7
    assert predicted[520] == pytest.approx(1.9e-10 + 0.3 * 2.1e-10)
    assert predicted[680] == pytest.approx(1.9e-10 + 0.7 * 2.1e-10)
    assert all(point.simulated == 2e-10 for point in points)


def test_judge_missing_point():
    simulated = simulated_at(UNSEEN)
    del simulated[UNSEEN[-1]]
    with pytest.raises(SlateError, match="no simulated width at unseen slew 6.800000e-11 s"):
        judge(table(), simulated)


# ngspice echoes six significant digits, so a slew is matched to 1e-5 relative
def test_judge_point_as_echoed():
    simulated = simulated_at(UNSEEN[:-1])
    simulated[6.8e-11 * (1 + 0.5e-5)] = 2e-10
    assert len(judge(table(), simulated)) == 6


def test_judge_point_just_off():
    simulated = simulated_at(UNSEEN[:-1])
    simulated[6.8e-11 * (1 + 2e-5)] = 2e-10
    with pytest.raises(SlateError, match="no simulated width"):
        judge(table(), simulated)


# report

def outcome(cell, rows):
    return {"cell": cell, "run": "lib/tt 2026-12-19T22:30:00Z", "rows": rows, "transients": 40, "cap": 80, "fallbacks": 1, "core_seconds": 12.5}


def row(cell, pin, pulse, points):
    return {"cell": cell, "table": {"pin": pin, "pulse": pulse}, "points": points, "worst": worst(points)}


def test_report_writes_miss(tmp_path):
    missed_point = Point(slew=2e-11, predicted=105.1e-12, simulated=100e-12)
    outcomes = [
        outcome(
            "sg13g2_dfrbp_1",
            [
                row("sg13g2_dfrbp_1", "CLK", "high", [A, B]),
                row("sg13g2_dfrbp_1", "CLK", "low", [A, missed_point]),
            ],
        ),
        outcome("sg13g2_dlhq_1", [row("sg13g2_dlhq_1", "GATE", "high", [B])]),
    ]
    path = tmp_path / "reports" / "unseen_lib_tt.md"
    missed = report(SimpleNamespace(name="lib", unseen="measure"), "tt", outcomes, path)
    assert missed == ["sg13g2_dfrbp_1 CLK low (+5.10 ps)"]
    text = path.read_text()
    lines = [line for line in text.splitlines() if line.startswith("| sg13g2_")]
    assert "| sg13g2_dfrbp_1 | CLK | low |" in lines[1] and lines[1].endswith("| MISS |")
    assert "+5.10" in lines[1]
    assert lines[0].endswith("| pass |") and lines[2].endswith("| pass |")
    assert sum("MISS" in line for line in text.splitlines()) == 1


def test_report_all_pass(tmp_path):
    outcomes = [outcome("sg13g2_dlhq_1", [row("sg13g2_dlhq_1", "GATE", "high", [A, B])])]
    assert report(SimpleNamespace(name="lib", unseen="measure"), "tt", outcomes, tmp_path / "r.md") == []
    assert "MISS" not in (tmp_path / "r.md").read_text()


def test_report_check_mode_method(tmp_path):
    outcomes = [outcome("sg13g2_dlhq_1", [row("sg13g2_dlhq_1", "GATE", "high", [A])])]
    report(SimpleNamespace(name="sample", unseen="check"), "tt", outcomes, tmp_path / "r.md")
    text = (tmp_path / "r.md").read_text()
    assert "the widths at which the error would reach its bound" in text
    assert "# Unseen-slew check, sample at tt" in text


# check bracket

PS = 1e-12
TT = kit.CORNERS["tt"]
LATCH = cells.get("sg13g2_dlhq_1")
GATE = LATCH.mpw[0]
FIRST_SLEW = 0.0186e-9
SHORT_SLEW = 0.005e-9  # full ramp 8.3 ps, under every end below
EDGE_SLEW = 0.174e-9
KIT_SLEWS = [0.005e-9, 0.0186e-9, 0.0966e-9, 0.174e-9, 0.3294e-9, 0.6408e-9, 1.263e-9, 2.5074e-9]


def test_check_bracket_at_first_slew():
    lower, upper = mpw.check_bracket(100 * PS, FIRST_SLEW)
    assert lower == pytest.approx(100 / 1.05 * PS, abs=1e-9 * PS)
    assert upper == pytest.approx(100 / 0.95 * PS, abs=1e-9 * PS)


# The 5% bound takes over from 2 ps at a simulated width of 40 ps, which the
# upper end reaches at a seed of 38 ps and the lower end at a seed of 42 ps.
@pytest.mark.parametrize(
    "seed, lower, upper",
    [
        (30.0, 28.0, 32.0),
        (37.9, 35.9, 39.9),
        (38.1, 36.1, 38.1 / 0.95),
        (39.9, 37.9, 39.9 / 0.95),
        (40.1, 38.1, 40.1 / 0.95),
        (41.9, 39.9, 41.9 / 0.95),
        (42.1, 42.1 / 1.05, 42.1 / 0.95),
    ],
    ids=["2 ps", "upper just under 38 ps", "upper just over 38 ps", "just under 40 ps", "just over 40 ps", "lower just under 42 ps", "lower just over 42 ps"],
)
def test_check_bracket_floor(seed, lower, upper):
    found = mpw.check_bracket(seed * PS, SHORT_SLEW)
    assert found == pytest.approx((lower * PS, upper * PS), abs=1e-9 * PS)


# A width at either end is exactly at its bound; a hair inside passes, a hair outside misses.
@pytest.mark.parametrize(
    "seed, slew",
    [(100 * PS, FIRST_SLEW), (30 * PS, SHORT_SLEW), (39.9 * PS, SHORT_SLEW), (40.1 * PS, SHORT_SLEW), (42.1 * PS, SHORT_SLEW)],
    ids=["5%", "2 ps", "just under 40 ps", "just over 40 ps", "just over 42 ps"],
)
@pytest.mark.parametrize("end", ["lower", "upper"])
def test_check_bracket_ends_at_bound(seed, slew, end):
    lower, upper = mpw.check_bracket(seed, slew)
    width, inward = (lower, 1) if end == "lower" else (upper, -1)
    assert Point(slew, seed, width).ratio == pytest.approx(1, rel=1e-9)
    assert Point(slew, seed, width * (1 + inward * 1e-6)).ratio <= 1
    assert Point(slew, seed, width * (1 - inward * 1e-6)).ratio > 1


def test_check_bracket_edge_limited_seed():
    ramp = EDGE_SLEW / 0.6
    lower, upper = mpw.check_bracket(ramp, EDGE_SLEW)
    assert lower == ramp
    assert upper == pytest.approx(ramp / 0.95, rel=1e-12)


@pytest.mark.parametrize("factor, clipped", [(1 - 1e-6, True), (1 + 1e-6, False)], ids=["just clipped", "just free"])
def test_check_bracket_lower_end_at_ramp(factor, clipped):
    ramp = EDGE_SLEW / 0.6
    seed = 1.05 * ramp * factor
    lower, _ = mpw.check_bracket(seed, EDGE_SLEW)
    assert (lower == ramp) == clipped
    assert lower == pytest.approx(max(seed / 1.05, ramp), rel=1e-12)


def test_check_bracket_never_inverted():
    for slew in KIT_SLEWS:
        ramp = slew / 0.6
        for tenth in range(1, 50000, 7):
            seed = tenth * 0.1 * PS
            lower, upper = mpw.check_bracket(seed, slew)
            assert ramp <= lower < upper, (seed, slew)
            assert upper >= ramp + 2 * PS
            if seed >= ramp:
                assert lower <= seed < upper


# checked points are priced at two transients a state, one at an edge-limited seed

@pytest.mark.parametrize(
    "seed, slew, count",
    [
        (108.6 * PS, FIRST_SLEW, 4),
        (EDGE_SLEW / 0.6, EDGE_SLEW, 2),
        (EDGE_SLEW / 0.6 * (1 + 2e-5), EDGE_SLEW, 4),
        (None, FIRST_SLEW, 38),
    ],
    ids=["cell-limited", "at ramp", "just over ramp", "wide"],
)
def test_check_count(seed, slew, count):
    assert mpw.point_transients(seed, slew, len(GATE.variants), check=True) == count


def test_check_session_cap():
    points = [(GATE, FIRST_SLEW, 108.6 * PS), (GATE, EDGE_SLEW, EDGE_SLEW / 0.6)]
    assert session_cap(points, True) == 4 + 2 + 1 * 38
    assert session_cap(points) == 12 + 2 + 1 * 38


@pytest.mark.parametrize("seed", [None, "chain"])
def test_check_block_needs_seed(seed):
    with pytest.raises(MeasureError, match="GATE high: a check needs a seed in seconds"):
        mpw.point_block(LATCH, TT, GATE, FIRST_SLEW, seed, check=True)


def test_check_block_text():
    lower, upper = mpw.check_bracket(100 * PS, FIRST_SLEW)
    checked = mpw.point_block(LATCH, TT, GATE, FIRST_SLEW, 100 * PS, check=True).splitlines()
    seeded = mpw.point_block(LATCH, TT, GATE, FIRST_SLEW, 100 * PS).splitlines()

    # the check ends replace the seeded bracket, and no state bisects
    ends = [f"let lower = {spice_number(lower)}", f"let upper = {spice_number(upper)}"]
    assert checked[checked.index(ends[0]) + 1] == ends[1]
    assert checked.index(ends[0]) > checked.index("let upper = upper + span")
    assert checked.index(ends[1]) < checked.index("while phase lt 2")
    assert ends[0] not in seeded and ends[1] not in seeded
    assert sum("if 0 lt 0.5" in line for line in checked) == len(GATE.variants)
    assert sum("if 1 lt 0.5" in line for line in seeded) == len(GATE.variants)
    assert sum(" check=1 lower=$&lower upper=$&upper" in line for line in checked) == len(GATE.variants)
    assert sum(" check=0 lower=$&lower upper=$&upper" in line for line in seeded) == len(GATE.variants)


# checked points

def test_checked_point():
    point = Point(slew=FIRST_SLEW, predicted=100 * PS, lower=100 / 1.05 * PS, upper=100 / 0.95 * PS)
    assert not point.measured
    assert point.ratio == 0
    assert point.limit == pytest.approx(5 * PS)


# worst over checked and measured points: C is checked, M1 and M2 are measured
C = Point(slew=1e-11, predicted=100e-12, lower=100 / 1.05 * 1e-12, upper=100 / 0.95 * 1e-12)
M1 = Point(slew=2e-11, predicted=103e-12, simulated=100e-12)  # 3 ps against 5 ps
M2 = Point(slew=3e-11, predicted=8.4e-12, simulated=10e-12)  # -1.6 ps against 2 ps


MIXED = {"C": C, "M1": M1, "M2": M2}


@pytest.mark.parametrize("order", [" ".join(names) for names in itertools.permutations(MIXED)])
def test_worst_of_checked_and_measured(order):
    assert worst([MIXED[name] for name in order.split()]) is M2


@pytest.mark.parametrize("order", [[C, M1], [M1, C]], ids=["checked first", "measured first"])
def test_worst_measured_within_bound_over_checked(order):
    assert worst(order) is M1


def test_worst_of_checked_only():
    other = Point(slew=2e-11, predicted=200e-12, lower=200 / 1.05 * 1e-12, upper=200 / 0.95 * 1e-12)
    found = worst([C, other])
    assert found in (C, other)
    assert not found.measured and found.ratio == 0


# simulated widths from canned searches

def search(variant, slew, width, check=True, fallback=False, below=False, seed=0.0, pin="CLK"):
    lower, upper = mpw.check_bracket(seed, slew) if check else (0.0, 0.0)
    return Search(
        pin=pin,
        pulse="high",
        variant=variant,
        slew=slew,
        width=width,
        edge_limited=False,
        steps=0 if check and not fallback else 12,
        transients=2,
        delay=150e-12,
        below=below,
        seed=seed,
        fallback=fallback,
        check=check,
        lower=lower,
        upper=upper,
    )


def checked(slew, seed):
    """One inside and one below state of a checked point, each with the end it passed at."""
    lower, upper = mpw.check_bracket(seed, slew)
    return [search("rise", slew, upper, seed=seed), search("fall", slew, lower, below=True, seed=seed)]


def fell_back(slew, seed, rise, fall, pin="CLK"):
    return [search("rise", slew, rise, fallback=True, seed=seed, pin=pin), search("fall", slew, fall, fallback=True, seed=seed, pin=pin)]


def predicted_at(slew):
    return Table1(INDEX, VALUES)(slew)


def test_checked_points_give_brackets():
    searches = [found for slew in UNSEEN for found in checked(slew, predicted_at(slew))]
    # another table's point at the same slew is left out
    searches += fell_back(UNSEEN[0], 1e-10, 3e-10, 2e-10, pin="D")
    widths = simulated_widths(searches, table())
    assert sorted(widths) == pytest.approx(UNSEEN, rel=1e-12)
    for slew, value in widths.items():
        assert value == pytest.approx(mpw.check_bracket(predicted_at(slew), slew), rel=1e-12)

    points = judge(table(), widths)
    assert all(not point.measured and point.ratio == 0 for point in points)
    assert all(point.lower < point.predicted < point.upper for point in points)
    assert worst(points).ratio == 0


@pytest.mark.parametrize("swap", [False, True], ids=["rise first", "fall first"])
def test_fallback_gives_larger_width(swap):
    slew = UNSEEN[2]
    row = fell_back(slew, predicted_at(slew), 180e-12, 150e-12)
    widths = simulated_widths(row[::-1] if swap else row, table())
    assert widths == {slew: 180e-12}


@pytest.mark.parametrize("swap", [False, True], ids=["inside first", "below first"])
def test_inside_and_below_give_bracket(swap):
    slew = UNSEEN[2]
    row = checked(slew, predicted_at(slew))
    assert simulated_widths(row[::-1] if swap else row, table()) == {slew: mpw.check_bracket(predicted_at(slew), slew)}


# fallback is printed for the whole point, so one flagged state is enough
@pytest.mark.parametrize("swap", [False, True], ids=["flagged first", "flagged second"])
def test_one_state_fell_back(swap):
    slew = UNSEEN[2]
    seed = predicted_at(slew)
    lower, _ = mpw.check_bracket(seed, slew)
    row = [search("rise", slew, 180e-12, fallback=True, seed=seed), search("fall", slew, lower, below=True, seed=seed)]
    assert simulated_widths(row[::-1] if swap else row, table()) == {slew: 180e-12}


@pytest.mark.parametrize("swap", [False, True], ids=["larger first", "larger second"])
def test_measured_point_gives_larger_width(swap):
    slew = UNSEEN[2]
    row = [search("rise", slew, 180e-12, check=False), search("fall", slew, 150e-12, check=False)]
    assert simulated_widths(row[::-1] if swap else row, table()) == {slew: 180e-12}


# ngspice echoes six significant digits
def test_states_as_echoed_share_a_point():
    slew = UNSEEN[2]
    seed = predicted_at(slew)
    row = fell_back(slew, seed, 180e-12, 150e-12)
    row[1].slew = slew * (1 + 0.5e-5)
    assert list(simulated_widths(row, table()).values()) == [180e-12]


@pytest.mark.parametrize("kind", ["checked", "fell back"])
def test_missing_point_fails(kind):
    searches = []
    for slew in UNSEEN[:-1]:
        seed = predicted_at(slew)
        searches += checked(slew, seed) if kind == "checked" else fell_back(slew, seed, 2e-10, 1.5e-10)
    with pytest.raises(SlateError, match="CLK high: no simulated width at unseen slew 6.800000e-11 s"):
        judge(table(), simulated_widths(searches, table()))


def test_judge_mix_of_checked_and_fallen_back():
    searches = []
    for slew in UNSEEN:
        seed = predicted_at(slew)
        searches += fell_back(slew, seed, seed * 1.2, seed * 0.5) if slew == UNSEEN[3] else checked(slew, seed)
    points = judge(table(), simulated_widths(searches, table()))
    measured = [point for point in points if point.measured]
    assert len(measured) == 1 and measured[0].slew == pytest.approx(UNSEEN[3], rel=1e-12)
    assert measured[0].ratio > 1
    assert worst(points) is measured[0]


# report with checked points

def test_report_checked_worst_point(tmp_path):
    outcomes = [outcome("sg13g2_dlhq_1", [row("sg13g2_dlhq_1", "GATE", "high", [C])])]
    path = tmp_path / "unseen_sample_tt.md"
    assert report(SimpleNamespace(name="sample", unseen="check"), "tt", outcomes, path) == []
    lines = [line for line in path.read_text().splitlines() if line.startswith("| sg13g2_dlhq_1 | GATE |")]
    assert len(lines) == 1
    assert "| within bound |" in lines[0] and lines[0].endswith("| pass |")
    # a checked point's bound is taken at its interpolated width
    assert "| 5.00 |" in lines[0]
    assert "| sg13g2_dlhq_1 | 40 | 80 | 1 | 12.5 |" in path.read_text().splitlines()


def test_report_measured_miss_among_checked(tmp_path):
    missed_point = Point(slew=2e-11, predicted=94.9e-12, simulated=100e-12)  # -5.1 ps against 5 ps
    outcomes = [
        outcome(
            "sg13g2_dlhq_1",
            [
                row("sg13g2_dlhq_1", "GATE", "high", [C, missed_point]),
                row("sg13g2_dlhq_1", "D", "high", [C]),
            ],
        )
    ]
    path = tmp_path / "unseen_sample_tt.md"
    missed = report(SimpleNamespace(name="sample", unseen="check"), "tt", outcomes, path)
    assert missed == ["sg13g2_dlhq_1 GATE high (-5.10 ps)"]
    lines = [line for line in path.read_text().splitlines() if line.startswith("| sg13g2_dlhq_1 |")]
    assert "| -5.10 |" in lines[0] and lines[0].endswith("| MISS |")
    assert "| within bound |" in lines[1] and lines[1].endswith("| pass |")


def test_plot_with_checked_points(tmp_path):
    outcomes = [
        outcome(
            "sg13g2_dlhq_1",
            [
                {**row("sg13g2_dlhq_1", "GATE", "high", [C, M1]), "table": table(pin="GATE")},
                {**row("sg13g2_dlhq_1", "D", "high", [C]), "table": table(pin="D")},
            ],
        )
    ]
    path = tmp_path / "unseen.png"
    plot(outcomes, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ngspice check of sg13g2_dlhq_1 GATE high at an unseen slew

UNSEEN_SLEW = 0.0267e-9
RESOLUTION = 0.13 * PS  # a wide width lies within 0.5 ns / 2**12 above the true one


@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so this check cannot run")
    folder = tmp_path_factory.mktemp("unseen") / "run"
    config = Config(name="unseen", corners=["tt"], cells=[LATCH.name], mpw_grid=[UNSEEN_SLEW], unseen="check")
    worker = Worker(config, "tt", LATCH.name, quiet=True, folder=folder)
    worker.session.prepare()
    return worker


@pytest.fixture(scope="module")
def wide(latch):
    searches, _, _, _ = latch.run_round("wide", [(GATE, UNSEEN_SLEW, None)])
    assert sorted(search.variant for search in searches) == ["fall", "rise"]
    assert not any(search.edge_limited for search in searches)
    return {search.variant: search for search in searches}


def gate_table(seed):
    """A flat GATE high table whose 0.3 point is the unseen slew, so it predicts seed there."""
    return table(pin="GATE", index=[0.0186e-9, 0.0456e-9], values=[seed, seed])


def round_lines(worker, round_name):
    return parse_lines((worker.session.folder / f"{round_name}.log").read_text())


def test_check_at_measured_width(latch, wide):
    width = max(search.width for search in wide.values())
    searches, _, _, transients = latch.run_round("check_same", [(GATE, UNSEEN_SLEW, width)], check=True)
    lower, upper = mpw.check_bracket(width, UNSEEN_SLEW)

    found = round_lines(latch, "check_same")
    assert not [line for line in found if line.kind == "fallback"]
    stages = {}
    for line in found:
        if line.kind == "step":
            stages.setdefault(line.words[3], []).append(line.fields["stage"])

    assert sorted(search.variant for search in searches) == ["fall", "rise"]
    for search in searches:
        assert search.check and not search.fallback
        assert (search.lower, search.upper) == pytest.approx((lower, upper), rel=1e-5)
        if wide[search.variant].width > lower:
            assert not search.below
            assert search.width == pytest.approx(upper, rel=1e-5)
            assert search.transients == 2
            assert stages[search.variant] == ["10", "11"]
        else:
            assert search.below
            assert search.width == pytest.approx(lower, rel=1e-5)
            assert search.transients == 1
            assert stages[search.variant] == ["10"]
    # the state that set the width is inside
    assert max(wide.values(), key=lambda search: search.width).variant not in [s.variant for s in searches if s.below]
    assert transients == sum(search.transients for search in searches)
    assert transients <= mpw.point_transients(width, UNSEEN_SLEW, len(GATE.variants), check=True)

    points = judge(gate_table(width), {**simulated_widths(searches, gate_table(width)), 0.0375e-9: width})
    assert not points[0].measured and points[0].ratio == 0
    assert points[0].lower < width <= points[0].upper


def test_check_seeded_low_falls_back(latch, wide):
    width = max(search.width for search in wide.values())
    seed = 0.94 * width
    lower, upper = mpw.check_bracket(seed, UNSEEN_SLEW)
    assert upper < width - RESOLUTION
    searches, _, _, _ = latch.run_round("check_low", [(GATE, UNSEEN_SLEW, seed)], check=True)

    fell = [line for line in round_lines(latch, "check_low") if line.kind == "fallback"]
    assert len(fell) == 1 and fell[0].fields["reason"] == "wrong_seed"

    assert sorted(search.variant for search in searches) == ["fall", "rise"]
    for search in searches:
        assert search.check and search.fallback
        assert search.width == pytest.approx(wide[search.variant].width, abs=RESOLUTION)
        # the check's own transients come first: both ends when wrong, the lower end when below
        checked_transients = 1 if wide[search.variant].width <= lower else 2
        assert search.transients == checked_transients + wide[search.variant].transients
    assert max(search.width for search in searches) == pytest.approx(width, abs=RESOLUTION)

    widths = simulated_widths(searches, gate_table(seed))
    assert list(widths.values()) == [max(search.width for search in searches)]
    points = judge(gate_table(seed), {**widths, 0.0375e-9: seed})
    assert points[0].measured and points[0].predicted == pytest.approx(seed, rel=1e-12)
    assert points[0].ratio > 1
    assert worst(points) is points[0]


# At 0.0849 ns, a point of the committed table, the table gives T/0.6, so every
# state passes at the lower end and the point is edge-limited after one
# transient a state.
def test_check_edge_limited_seed(latch):
    slew = 0.0849e-9
    ramp = slew / 0.6
    searches, _, _, transients = latch.run_round("check_edge", [(GATE, slew, ramp)], check=True)

    assert not [line.text for line in round_lines(latch, "check_edge") if line.kind == "fallback"]
    assert sorted(search.variant for search in searches) == ["fall", "rise"]
    for search in searches:
        assert search.below and search.edge_limited and not search.fallback
        assert search.width == pytest.approx(ramp, rel=1e-5)
        assert search.transients == 1
    assert transients == mpw.point_transients(ramp, slew, len(GATE.variants), check=True) == 2
