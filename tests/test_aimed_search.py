from pathlib import Path

import pytest

from slate import cells, kit
from slate.characterize import Worker
from slate.config import load
from slate.measure import constraint
from slate.measure.constraint import AIM, RESOLUTION, USABLE, Seed, point_transients
from slate.measure.constraint_tables import committed, new_search
from slate.session import parse_lines

ROOT = Path(__file__).resolve().parent.parent
SLEW = 0.0186e-9
PS = 1e-12


def first_point(cell_name, key):
    cell = cells.get(cell_name)
    bench = next(bench for bench in cell.constraints if bench.key == key)
    index_1, index_2, values = committed(ROOT / "lib" / "tt" / f"{cell_name}.lib", cell, [key])[key]
    assert (index_1[0], index_2[0]) == pytest.approx((SLEW, SLEW))
    return cell, bench, values[0][0]


SLOPE = "c_slope"  # a stand-in neighbour whose margin slope the points read


def run(tmp_path, cell, bench, seeds, slope=None, name="aim"):
    """Points at the first slews in one ngspice session, each aimed by the stand-in neighbour's slope when one is given; their searches and step lines."""
    worker = Worker(load(ROOT / "configs" / "lib.toml"), "tt", cell.name, quiet=True, folder=tmp_path / name)
    worker.session.prepare()
    cpoints = [(bench, SLEW, SLEW, seed, f"c_point_{number}") for number, seed in enumerate(seeds)]
    blocks, expected = worker.plan_round([], cpoints=cpoints)
    if slope is not None:
        blocks.insert(1, f"let {constraint.slope_name(SLOPE, 0)} = {slope:.6e}")
    worker.session.blocks, worker.session.expected, worker.session.round = blocks, expected, name
    lines = worker.session.check(worker.session.run())
    found, _ = constraint.collect(lines, worker.corner.vdd, name)
    steps, own = [], []
    for line in lines:
        if line.kind == "step" and line.words[:1] == ["con"]:
            own.append(line)
        elif line.kind == "con":
            steps.append(own)
            own = []
    assert len(found) == len(steps) == len(seeds)
    return list(zip(found, steps))


def aimed(bench, value):
    return new_search(Seed(value, slope_from=SLOPE), bench)


def slope_of(steps, vdd):
    """The margin slope of a search from its last two margins off the rails, as the script takes it."""
    usable = [(float(line.fields["offset"]), float(line.fields["margin"])) for line in steps if abs(float(line.fields["margin"])) <= USABLE * vdd]
    (xa, ma), (xb, mb) = usable[-2:]
    return (mb - ma) / (xb - xa)


@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    """The first point of the sg13g2_dfrbp_1 D setup, searched as the first point of a table, and its margin slope."""
    cell, bench, written = first_point("sg13g2_dfrbp_1", "D_setup_rise")
    ((found, steps),) = run(tmp_path_factory.mktemp("flop"), cell, bench, [new_search(Seed(written), bench)])
    assert found.kind == 1
    assert steps[0].fields["stage"] == "10"
    return cell, bench, found.offset, slope_of(steps, 1.2)


def stages(steps):
    return [line.fields["stage"] for line in steps]


def test_slope_is_positive_and_plausible(flop):
    # Q crosses its 50% level at about 10 mV per ps of offset near the answer
    *_, slope = flop
    assert 1e9 < slope < 1e11


def test_exact_seed_takes_two_transients(tmp_path, flop):
    cell, bench, value, slope = flop
    ((found, steps),) = run(tmp_path, cell, bench, [aimed(bench, value)], slope)
    assert stages(steps) == ["15", "16"]
    assert found.kind == 1 and found.transients == 2
    assert found.offset == pytest.approx(value, abs=1e-16)
    assert [line.fields["verdict"] for line in steps] == ["pass", "fail"]
    assert float(steps[1].fields["offset"]) == pytest.approx(value - 2 * AIM * RESOLUTION, abs=0.02 * PS)


# Each seed is off the answer on either side, and the slope may be right or off
# by ten either way. The written value stays within the resolution of the
# first search's, the verdicts stay monotonic (collect checks them), and the
# aimed search costs no more than the search without aim from the same seed,
# or two transients more where the slope is off by ten.
ERRORS_PS = {"3 ps low": -3.0, "3 ps high": 3.0, "20 ps low": -20.0, "20 ps high": 20.0}


def seeds(bench, value):
    return [aimed(bench, value + error_ps * PS) for error_ps in ERRORS_PS.values()]


@pytest.fixture(scope="module")
def unaimed(tmp_path_factory, flop):
    cell, bench, value, _ = flop
    found = run(tmp_path_factory.mktemp("unaimed"), cell, bench, seeds(bench, value), 0.0, name="unaimed")
    assert all(stages(steps)[0] == "10" for _, steps in found)
    return [search for search, _ in found]


@pytest.mark.parametrize("factor", [1.0, 10.0, 0.1], ids=["slope", "slope x10", "slope /10"])
def test_aimed_search_finds_the_same_value(tmp_path, flop, unaimed, factor):
    cell, bench, value, slope = flop
    found = run(tmp_path, cell, bench, seeds(bench, value), slope * factor)
    for (search, steps), plain, error in zip(found, unaimed, ERRORS_PS):
        assert stages(steps)[0] == "15", error
        assert search.kind == 1, error
        assert abs(search.offset - value) <= RESOLUTION, error
        assert any(line.fields["verdict"] == "pass" and float(line.fields["offset"]) == pytest.approx(search.offset, abs=1e-16) for line in steps), error
        assert search.transients <= plain.transients + (0 if factor == 1.0 else 2), error


def test_aimed_search_with_a_good_slope_is_cheap(tmp_path, flop):
    cell, bench, value, slope = flop
    ((found, _),) = run(tmp_path, cell, bench, [aimed(bench, value + 3 * PS)], slope)
    assert found.transients <= 3


@pytest.mark.parametrize("slope", [None, 0.0, -2e10], ids=["none", "zero", "negative"])
def test_no_aim_without_a_positive_slope(tmp_path, flop, slope):
    cell, bench, value, _ = flop
    ((found, steps),) = run(tmp_path, cell, bench, [aimed(bench, value + 1 * PS)], slope)
    assert stages(steps)[0] == "10"
    assert abs(found.offset - value) <= RESOLUTION


def test_band_rule_never_aims(tmp_path):
    cell, bench, written = first_point("sg13g2_dlhq_1", "D_hold_fall")
    assert not constraint.push_out(bench)
    ((found, steps),) = run(tmp_path, cell, bench, [aimed(bench, written)], 2e10)
    assert stages(steps)[0] == "10"
    assert abs(found.offset - written) <= RESOLUTION


@pytest.mark.parametrize(
    "seed",
    [Seed(1e-10, check=True, fallback=False, slope_from=SLOPE), Seed(slope_from=SLOPE), Seed(1e-10, slope_from=SLOPE), new_search(Seed(1e-10), first_point("sg13g2_dfrbp_1", "D_setup_rise")[1])],
    ids=["check", "wide", "plain seeded", "no neighbour"],
)
def test_only_the_new_seeded_search_with_a_neighbour_aims(seed):
    cell, bench, _ = first_point("sg13g2_dfrbp_1", "D_setup_rise")
    corner = kit.corner("tt")
    text = constraint.point_block(cell, corner, bench, SLEW, SLEW, seed, "r1", "c_point")
    assert "let st = 15" in text
    # either the aim is off or there is no neighbour's slope to aim by
    assert "if 0 gt 0.5\n    if k_c_slope_s1 gt 0" in text or "if 1 gt 0.5\n    if 0 gt 0" in text
    aimed_text = constraint.point_block(cell, corner, bench, SLEW, SLEW, aimed(bench, 1e-10), "r1", "c_point")
    assert "if 1 gt 0.5\n    if k_c_slope_s1 gt 0" in aimed_text
    # each point keeps its own slope for the next one on its line
    assert "let k_c_point_s1 = ks" in aimed_text and "let k_c_point_s1 = ks" in text


def test_slope_names_follow_the_point():
    cell = cells.get("sg13g2_sdfbbp_1")
    for bench in cell.constraints:
        assert constraint.slope_names(bench, "c_add_3") == [f"k_c_add_3_s{index + 1}" for index in range(len(bench.states))]


def test_step_lines_parse_with_late():
    text = "slate step con D_setup_rise d slew1=1.86E-11 offset=1.2E-10 verdict=pass stage=15 margin=0.01 late=1.1E-06"
    (line,) = parse_lines(text)
    assert line.fields["stage"] == "15" and float(line.fields["late"]) == pytest.approx(1.1e-6)
