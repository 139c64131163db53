from types import SimpleNamespace

import pytest

from slate.errors import SlateError
from slate.unseen import Point, judge, plan, report, worst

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
    return {"cell": cell, "run": "lib/tt 2026-12-19T22:30:00Z", "rows": rows, "transients": 40, "core_seconds": 12.5}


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
    missed = report(SimpleNamespace(name="lib"), "tt", outcomes, path)
    assert missed == ["sg13g2_dfrbp_1 CLK low"]
    text = path.read_text()
    lines = [line for line in text.splitlines() if line.startswith("| sg13g2_")]
    assert "| sg13g2_dfrbp_1 | CLK | low |" in lines[1] and lines[1].endswith("| MISS |")
    assert "+5.10" in lines[1]
    assert lines[0].endswith("| pass |") and lines[2].endswith("| pass |")
    assert sum("MISS" in line for line in text.splitlines()) == 1


def test_report_all_pass(tmp_path):
    outcomes = [outcome("sg13g2_dlhq_1", [row("sg13g2_dlhq_1", "GATE", "high", [A, B])])]
    assert report(SimpleNamespace(name="lib"), "tt", outcomes, tmp_path / "r.md") == []
    assert "MISS" not in (tmp_path / "r.md").read_text()
