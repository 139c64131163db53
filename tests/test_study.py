import pytest

from slate import cells, study
from slate import config as configs
from slate.errors import SlateError
from slate.measure import mpw
from slate.session import parse_lines

PS, NS = 1e-12, 1e-9


# the sweep's offsets

def test_probes_cover_ten_ps_either_side():
    offsets = study.probes(-50 * PS, -1.0)
    assert len(offsets) == 41
    assert offsets[0] == pytest.approx(-60 * PS) and offsets[-1] == pytest.approx(-40 * PS)
    assert offsets[21] - offsets[20] == pytest.approx(0.5 * PS)


def test_probes_stop_at_the_floor():
    # a width 2 ps over T/0.6 keeps the four probes above it and none on it
    ramp = 0.005 * NS / 0.6
    widths = study.probes(ramp + 2 * PS, ramp)
    assert len(widths) == 20 + 4
    assert min(widths) == pytest.approx(ramp + 0.5 * PS)


@pytest.mark.parametrize("width", [100 * PS, 40 * PS, 39 * PS, 20 * PS])
def test_width_check_starts_at_the_probe(width):
    # 100 ps: seed 105 ps, whose check runs from 105/1.05 = 100 ps
    # 20 ps: seed 22 ps, whose check runs from 22 - 2 = 20 ps
    lower, upper = mpw.check_bracket(study.mpw_check_seed(width), 0.005 * NS)
    assert lower == pytest.approx(width, rel=1e-12)
    assert upper > width + 1.9 * PS


# monotonic verdicts

def test_monotonic_sweep():
    found = [(1.0, "d", False), (2.0, "d", True), (3.0, "d", True)]
    assert study.monotonic(found) == {}
    assert study.monotonic(list(reversed(found))) == {}


@pytest.mark.parametrize("order", [1, -1])
def test_fail_above_a_pass(order):
    found = [(1.0, "d", False), (2.0, "d", True), (3.0, "d", False), (4.0, "d", True), (1.5, "e", False), (2.5, "e", True)][::order]
    assert study.monotonic(found) == {"d": (2.0, 3.0)}


def test_fail_and_pass_at_one_offset():
    assert study.monotonic([(2.0, "d", True), (2.0, "d", False)]) == {"d": (2.0, 2.0)}


POINT = study.Point("sg13g2_dfrbp_1", "D_setup_rise", 0.0186 * NS, 0.0186 * NS)


def step(offset, verdict, key="D_setup_rise", slew2="1.86E-11"):
    return (
        f"slate step con {key} d slew1=1.86E-11 slew2={slew2} offset={offset} verdict={verdict} stage=2 "
        "tend=8E-09 tstop=8E-09 points=200 before=0 qstart=0 qend=1.2"
    )


def test_verdicts_of_one_point():
    lines = parse_lines("\n".join([step("1.2E-10", "pass"), step("1.1E-10", "fail"), step("1.1E-10", "pass", key="D_hold_rise"), step("1E-10", "fail", slew2="2.5074E-09")]))
    assert study.verdicts(lines, POINT) == [(1.2e-10, "d", True), (1.1e-10, "d", False)]


def test_undecided_verdict_fails():
    with pytest.raises(SlateError, match="undecided verdict"):
        study.verdicts(parse_lines(step("1.2E-10", "maybe")), POINT)


# the verdict of a setting

def outcome(values, broken=None, swept=41):
    return {"sg13g2_dfrbp_1": {"values": values, "broken": broken or {}, "probed": {point: 41 for point in values}, "swept": {point: swept for point in values}}}


@pytest.mark.parametrize("error, passed", [(0.5 * PS, True), (-0.5 * PS, True), (0.51 * PS, False), (-0.51 * PS, False)])
def test_agreement_limit(error, passed):
    other = study.Point("sg13g2_dfrbp_1", "CLK_high", 0.005 * NS)
    reference = outcome({POINT: 120 * PS, other: 90 * PS})
    rows, verdict = study.judge(reference, outcome({POINT: 120 * PS + error, other: 90 * PS}))
    assert verdict is passed
    assert [row["passed"] for row in rows] == [passed, True]


@pytest.mark.parametrize("swept, passed", [(1, True), (0, False)])
def test_a_point_without_sweep_verdicts_fails(swept, passed):
    reference = outcome({POINT: 120 * PS})
    _, verdict = study.judge(reference, outcome({POINT: 120 * PS}, swept=swept))
    assert verdict is passed
    # the reference itself is not swept
    assert study.judge(reference, outcome({POINT: 120 * PS}, swept=0), swept=False)[1] is True


def test_not_monotonic_fails_within_agreement():
    reference = outcome({POINT: 120 * PS})
    rows, verdict = study.judge(reference, outcome({POINT: 120 * PS}, {POINT: {"d": (119 * PS, 121 * PS)}}))
    assert verdict is False
    assert rows[0]["not_monotonic"] == {"d": [pytest.approx(119.0), pytest.approx(121.0)]}


# the fixed list

def test_points_cover_every_arc_kind_at_both_ends():
    kinds = {(point.cell, point.key) for point in study.POINTS}
    for cell in ("sg13g2_dfrbp_1", "sg13g2_dlhq_1"):
        for bench in cells.get(cell).constraints:
            assert (cell, bench.key) in kinds
    assert {("sg13g2_dfrbp_1", "CLK_high"), ("sg13g2_dfrbp_1", "RESET_B_low"), ("sg13g2_dlhq_1", "GATE_high")} <= kinds
    for cell, key in kinds:
        # the review's latch point aside, both axes share one slew
        slews = {round(point.slew1 * 1e12, 3) for point in study.POINTS if (point.cell, point.key) == (cell, key) and point.slew2 in (0.0, point.slew1)}
        assert slews in ({5.0, 2507.4}, {18.6, 2507.4})
    preparations = {point.open_ns for point in study.POINTS if point.open_ns is not None}
    assert preparations == {0.0, cells.LATCH_OPEN}
    # every latch setup and hold in the preparation that the library is to take
    assert all(point.open_ns == cells.LATCH_OPEN for point in study.POINTS if point.cell == "sg13g2_dlhq_1" and point.constraint and point.slew2 == point.slew1)
    assert study.SETTINGS[0] == configs.REFERENCE


# the study's finer bisection reaches the scripts, and the default is unchanged

def test_resolution_reaches_the_scripts():
    from slate import kit
    from slate.measure import constraint
    from slate.session import spice_number

    tt = kit.CORNERS["tt"]
    flop = cells.get("sg13g2_dfrbp_1")
    bench = next(bench for bench in flop.constraints if bench.key == "D_setup_rise")
    for seed, stop in ((constraint.Seed(1.2e-10), 0.5 * PS), (constraint.Seed(1.2e-10, resolution=study.RESOLUTION), study.RESOLUTION)):
        text = constraint.point_block(flop, tt, bench, 0.0186 * NS, 0.0186 * NS, seed, "r1", "c_x")
        assert f"if hi - lo le {spice_number(stop * (1 + 1e-6))} or steps ge" in text
    clock = flop.mpw[0]
    for arguments, stop in (((), 0.25 * PS), ((False, study.RESOLUTION), study.RESOLUTION)):
        text = mpw.point_block(flop, tt, clock, 0.005 * NS, 1.08e-10, *arguments)
        assert f"if hi - lo le {spice_number(stop * (1 + 1e-6))} or steps ge" in text


# a study that gains a setting runs only the new sessions

def test_stored_outcome_is_reused_only_when_nothing_changed(tmp_path, monkeypatch):
    calls = []

    def measure(setting, group, points, seeded, root, sweep):
        calls.append(setting.label)
        return {"values": {point: 1e-10 for point in points}, "broken": {point: {} for point in points}, "probed": {point: 41 for point in points}, "swept": {point: 41 for point in points}, "rounds": [], "time_points": [200.0]}

    monkeypatch.setattr(study, "measure_group", measure)
    seeded = {POINT: 1.2e-10}
    setting = configs.Setting("trap", 1e-4, 1.0, 20e-12)
    (tmp_path / "build" / "runs" / "study" / study.slug(setting) / POINT.group).mkdir(parents=True)
    first = study.run_group(setting, POINT.group, [POINT], seeded, tmp_path)
    again = study.run_group(setting, POINT.group, [POINT], seeded, tmp_path)
    assert len(calls) == 1 and again["reused"] and again["values"] == first["values"]
    study.run_group(setting, POINT.group, [POINT], {POINT: 1.3e-10}, tmp_path)
    study.run_group(setting, POINT.group, [POINT], seeded, tmp_path, sweep=False)
    assert len(calls) == 3

    # a stored outcome that lacks a part, or is garbled, is measured again
    stored = tmp_path / "build" / "runs" / "study" / study.slug(setting) / POINT.group / "outcome.json"
    for text in (stored.read_text().replace('"swept"', '"kept"'), "{"):
        stored.write_text(text)
        study.run_group(setting, POINT.group, [POINT], seeded, tmp_path, sweep=False)
    assert len(calls) == 5


# Two weaknesses found at the second reading of the study, mended before it ran
# again: a latch's relaxed run takes its own preparation, and the short margin
# of a transient follows the step (tests/test_session.py).

def test_relaxed_run_of_an_opened_latch_shares_its_preparation():
    from slate.measure import constraint

    cell = cells.get("sg13g2_dlhq_1")
    for open_ns in (0.0, cells.LATCH_OPEN):
        for bench in cells.latch_benches(cell.name, open_ns):
            relaxed = constraint.relaxed_bench(cell, bench)
            assert relaxed.kind == "setup" and relaxed.new == bench.target
            assert relaxed.states[0].ready == bench.states[0].ready
            assert relaxed.states[0].prepare == bench.states[0].prepare


def test_abort_at_the_breakpoint_is_seen_at_the_reference_step():
    assert mpw.short(configs.REFERENCE.max_step) < mpw.LAST_FRACTION * configs.REFERENCE.max_step
