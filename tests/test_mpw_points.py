import json
import math
import re

import pytest
from liberty.parser import parse_liberty

from slate import budget, cells, cli, liberty
from slate import config as configs
from slate.characterize import Worker
from slate.table import select_points
from slate.config import Config
from slate.errors import SlateError
from slate.liberty import LibertyError
from slate.measure import mpw
from slate.table import unseen_points

import test_liberty

from lib_setting import SETTING

NS = 1e-9
PS = 1e-12
CELL = "sg13g2_dlhq_1"

# A committed GATE high table whose widths are not in slew order, so that a
# value taken from the wrong index shows.
INDEX_NS = [0.005, 0.0186, 0.0966, 0.174, 0.6408, 2.5074]
VALUES_PS = [96.1, 91.3, 140.2, 118.7, 1068.5, 4179.0]
INDEX = [x * NS for x in INDEX_NS]
VALUES = [x * PS for x in VALUES_PS]
INNER = [0.0186 * NS, 0.174 * NS, 0.6408 * NS]  # neither the first nor the last index value

LIBRARY = """library (x) {{
  time_unit : "1ns";
  cell ({cell}) {{
    pin (GATE) {{
      timing () {{
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint) {{
          index_1 ("{index}");
          values ("{values}");
        }}
      }}
    }}
  }}
}}
"""


def committed(root, index_ns=INDEX_NS, values_ps=VALUES_PS):
    path = root / "lib" / "tt" / f"{CELL}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    index = ", ".join(f"{x:g}" for x in index_ns)
    values = ", ".join(f"{x / 1000:g}" for x in values_ps)
    path.write_text(LIBRARY.format(cell=CELL, index=index, values=values))
    return path


def sample(points=(), search="seeded"):
    return Config(name="case", corners=["tt"], cells=[CELL], grid_from="lib", search=search, mpw_points=list(points))


def worker(root, points=(), search="seeded"):
    return Worker(sample(points, search), "tt", CELL, root=root, quiet=True, folder=root / "run")


# configuration

GOOD = """name = "case"
corners = ["tt"]
cells = ["sg13g2_dlhq_1"]
grid_from = "lib"

[grid]
mpw_points_ns = [0.005, 0.0186, 0.174, 0.6408, 2.5074]
""" + SETTING

POINTS = "mpw_points_ns = [0.005, 0.0186, 0.174, 0.6408, 2.5074]"


def load(tmp_path, text):
    path = tmp_path / "case.toml"
    path.write_text(text)
    return configs.load(path)


def test_config_reads_points_in_seconds(tmp_path):
    loaded = load(tmp_path, GOOD)
    assert loaded.mpw_points == pytest.approx([0.005 * NS, 0.0186 * NS, 0.174 * NS, 0.6408 * NS, 2.5074 * NS], rel=1e-12)
    assert load(tmp_path, GOOD.replace(POINTS, "")).mpw_points == []


@pytest.mark.parametrize(
    "points",
    ["[1e-9, 2.5074]", "[0.174, 0.1740001]"],
    ids=["smallest positive", "barely increasing"],
)
def test_config_takes_points_just_inside(tmp_path, points):
    assert len(load(tmp_path, GOOD.replace(POINTS, f"mpw_points_ns = {points}")).mpw_points) == 2


@pytest.mark.parametrize(
    "old, new, message",
    [
        (POINTS, "mpw_points_ns = 0.174", "grid.mpw_points_ns must be a list of positive numbers (ns), got 0.174"),
        (POINTS, 'mpw_points_ns = "0.174, 2.5074"', "grid.mpw_points_ns must be a list of positive numbers"),
        (POINTS, 'mpw_points_ns = ["fast", 2.5074]', "grid.mpw_points_ns must be a list of positive numbers"),
        (POINTS, "mpw_points_ns = [true, 2.5074]", "grid.mpw_points_ns must be a list of positive numbers"),
        (POINTS, "mpw_points_ns = [0, 2.5074]", "grid.mpw_points_ns must be a list of positive numbers"),
        (POINTS, "mpw_points_ns = [-0.0186, 2.5074]", "grid.mpw_points_ns must be a list of positive numbers"),
        (POINTS, "mpw_points_ns = [nan, 2.5074]", "grid.mpw_points_ns must be a list of positive numbers"),
        (POINTS, "mpw_points_ns = [0.174, inf]", "grid.mpw_points_ns must be a list of positive numbers"),
        (POINTS, "mpw_points_ns = [0.174, 0.174, 2.5074]", "grid.mpw_points_ns must increase"),
        (POINTS, "mpw_points_ns = [2.5074, 0.174]", "grid.mpw_points_ns must increase"),
        ('grid_from = "lib"\n', "", None),
        (POINTS, "mpw_point_ns = [0.174, 2.5074]", "unknown key(s) in [grid]: mpw_point_ns"),
        ("[grid]\n" + POINTS, "grid = [0.174]", "grid must be a table"),
    ],
    ids=["number", "string", "word", "boolean", "zero", "negative", "nan", "infinite", "equal", "decreasing", "without grid_from", "misspelt key", "grid not a table"],
)
def test_config_refuses(tmp_path, old, new, message):
    assert old in GOOD
    text = GOOD.replace(old, new)
    if message is None:
        # a grid of its own, so that only the points are missing their committed tables
        text = text.replace("[grid]\n", "[grid]\nmpw_ns = [0.0186, 2.5074]\n")
        message = "grid.mpw_points_ns picks points of committed pulse-width tables, so it needs grid_from"
    with pytest.raises(SlateError, match=re.escape(message)):
        load(tmp_path, text)


# picking index values

def test_select_points_keeps_their_values():
    index, values = select_points(INDEX, VALUES, INNER, "GATE_high")
    assert index == [INDEX[1], INDEX[3], INDEX[4]]
    assert values == [VALUES[1], VALUES[3], VALUES[4]]
    assert select_points(INDEX, VALUES, [], "GATE_high") == (INDEX, VALUES)


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_select_points_tolerance(sign):
    near = 0.174 * NS * (1 + sign * 0.9e-6)
    assert select_points(INDEX, VALUES, [near], "GATE_high") == ([INDEX[3]], [VALUES[3]])
    far = 0.174 * NS * (1 + sign * 1.1e-6)
    with pytest.raises(SlateError, match=r"GATE_high: 0\.174 ns is not an index value \(0\.005, 0\.0186, 0\.0966, 0\.174, 0\.6408, 2\.5074\)"):
        select_points(INDEX, VALUES, [far], "GATE_high")


def test_select_points_refuses_one_index_value_twice():
    with pytest.raises(SlateError, match=r"GATE_high: 0\.174 ns picks index value 0\.174 ns a second time"):
        select_points(INDEX, VALUES, [0.174 * NS, 0.174 * NS * (1 + 0.5e-6)], "GATE_high")


# the grid that a sample plans

def test_worker_plans_the_chosen_points_only(tmp_path):
    committed(tmp_path)
    grids = worker(tmp_path, INNER).pulses.planned()
    assert list(grids) == ["GATE_high"]
    index, seeds = grids["GATE_high"]
    assert index == pytest.approx(INNER, rel=1e-12)
    assert seeds == pytest.approx([VALUES[1], VALUES[3], VALUES[4]], rel=1e-12)


def test_worker_wide_search_on_the_chosen_points(tmp_path):
    committed(tmp_path)
    index, seeds = worker(tmp_path, INNER, search="wide").pulses.planned()["GATE_high"]
    assert index == pytest.approx(INNER, rel=1e-12)
    assert seeds == [None, None, None]


def test_worker_without_points_plans_the_whole_table(tmp_path):
    committed(tmp_path)
    index, seeds = worker(tmp_path).pulses.planned()["GATE_high"]
    assert index == pytest.approx(INDEX, rel=1e-12)
    assert seeds == pytest.approx(VALUES, rel=1e-12)


# each point of GATE high runs both of its variants
def test_worker_counts_the_chosen_points(tmp_path):
    committed(tmp_path)
    variants = len(cells.get(CELL).mpw[0].variants)
    whole = worker(tmp_path).grid_points()
    assert worker(tmp_path, INNER).grid_points() == whole - (len(INDEX) - len(INNER)) * variants


def test_worker_refuses_a_point_off_the_committed_index(tmp_path):
    library = committed(tmp_path)
    with pytest.raises(SlateError) as error:
        worker(tmp_path, [0.0186 * NS, 0.3294 * NS]).pulses.planned()
    assert f"{library} GATE_high: 0.3294 ns is not an index value" in str(error.value)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_worker_refuses_a_damaged_library(tmp_path, damage):
    library = committed(tmp_path)
    if damage == "missing":
        library.unlink()
    else:
        library.write_text(library.read_text()[:120])
    with pytest.raises(SlateError, match=f"{damage} library|committed library {damage}"):
        worker(tmp_path, INNER).pulses.planned()


# the written library

CUT = [0.005 * NS, 0.6408 * NS, 2.5074 * NS]  # index values of the flop's and the latch's tables alike


def test_write_cuts_every_pulse_width_table(tmp_path):
    test_liberty.save(tmp_path, test_liberty.flop())
    test_liberty.save(tmp_path, test_liberty.latch())
    test_liberty.write(tmp_path, mpw_points=CUT)
    flop = parse_liberty((tmp_path / "lib" / "tt" / "sg13g2_dfrbp_1.lib").read_text()).get_group("cell", "sg13g2_dfrbp_1")
    picked = [test_liberty.SLEWS.index(x) for x in (5e-12, 6.408e-10, 2.5074e-9)]
    for pin, kind, values in (("CLK", "rise_constraint", test_liberty.CLK_HIGH), ("CLK", "fall_constraint", test_liberty.CLK_LOW), ("RESET_B", "fall_constraint", test_liberty.RESET_LOW)):
        table = test_liberty.constraints(flop, pin)[kind]
        assert test_liberty.numbers(table, "index_1") == pytest.approx([x / NS for x in CUT])
        assert test_liberty.numbers(table, "values") == pytest.approx([values[n] / NS for n in picked])
    latch = parse_liberty((tmp_path / "lib" / "tt" / f"{CELL}.lib").read_text()).get_group("cell", CELL)
    table = test_liberty.constraints(latch, "GATE")["rise_constraint"]
    assert test_liberty.numbers(table, "index_1") == pytest.approx([x / NS for x in CUT])
    assert test_liberty.numbers(table, "values") == pytest.approx([test_liberty.GATE_HIGH[n] / NS for n in (0, 2, 3)])


def test_write_refuses_a_point_off_a_table(tmp_path):
    path = test_liberty.save(tmp_path, test_liberty.latch())
    with pytest.raises(LibertyError) as error:
        test_liberty.write(tmp_path, mpw_points=[0.0186 * NS, 2.5074 * NS])
    assert f"{path} GATE_high: 0.0186 ns is not an index value" in str(error.value)
    assert not (tmp_path / "lib").exists()


# The sample's own results hold the chosen points only, the full results every
# point; both must give the same fragment below its banner.
SAMPLE = """name = "sample"
corners = ["tt"]
cells = ["sg13g2_dlhq_1"]
grid_from = "lib"

[grid]
mpw_points_ns = [0.005, 0.6408, 2.5074]
""" + SETTING.replace("{", "{{").replace("}", "}}")


def test_sample_write_and_sample_lib_agree(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(liberty, "BUILD", tmp_path / "build")
    config = tmp_path / "configs" / "sample.toml"
    config.parent.mkdir(parents=True)
    config.write_text(SAMPLE.format())
    full = test_liberty.latch()
    own = test_liberty.latch()
    own.update(config="sample", run="sample/tt 2026-12-20T12:00:00Z")
    own["mpw"][0]["index"] = list(CUT)
    own["mpw"][0]["values"] = [test_liberty.GATE_HIGH[n] for n in (0, 2, 3)]
    for name, data in (("lib", full), ("sample", own)):
        path = tmp_path / "build" / "results" / name / "tt" / f"{CELL}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data))

    assert cli.main(["sample-lib", "--config", str(config), "--results", "lib"]) == 0
    assert cli.main(["write", "--config", str(config)]) == 0
    committed_text = (tmp_path / "lib" / "sample" / "tt" / f"{CELL}.lib").read_text()
    built_text = (tmp_path / "build" / "lib" / "sample" / "tt" / f"{CELL}.lib").read_text()
    assert committed_text.splitlines()[1:] == built_text.splitlines()[1:]
    table = test_liberty.constraints(parse_liberty(committed_text).get_group("cell", CELL), "GATE")["rise_constraint"]
    assert test_liberty.numbers(table, "index_1") == pytest.approx([x / NS for x in CUT])


# the counting test

def test_budget_counts_the_chosen_points_only(tmp_path):
    committed(tmp_path)
    bench = cells.get(CELL).mpw[0]
    whole = budget.sample_transients(sample(), "tt", CELL, root=tmp_path)
    cut = budget.sample_transients(sample(INNER), "tt", CELL, root=tmp_path)
    left_out = sum(mpw.point_transients(VALUES[n], INDEX[n], len(bench.variants)) for n in (0, 2, 5))
    assert left_out > 0
    assert cut == whole - left_out
    # the unseen check holds the whole committed table to its bound
    assert budget.unseen_transients(sample(INNER), "tt", CELL, root=tmp_path) == budget.unseen_transients(sample(), "tt", CELL, root=tmp_path)


def test_budget_names_the_counted_points(tmp_path):
    committed(tmp_path)
    assert budget.counted_pulse_widths(sample(INNER), root=tmp_path) == "pulse-width points counted: 3 of 6 committed, at 0.0186, 0.174, 0.6408 ns"
    assert budget.counted_pulse_widths(sample(), root=tmp_path) == "pulse-width points counted: 6 of 6 committed, every index value"


def test_budget_refuses_a_point_off_the_committed_index(tmp_path):
    library = committed(tmp_path)
    with pytest.raises(SlateError) as error:
        budget.sample_transients(sample([0.0966 * NS, 0.3294 * NS]), "tt", CELL, root=tmp_path)
    assert f"{library} GATE_high: 0.3294 ns is not an index value" in str(error.value)


# the unseen check of a cut sample

class Planned(Exception):
    pass


def test_unseen_check_plans_from_the_committed_table(tmp_path, monkeypatch):
    from slate import unseen

    committed(tmp_path)
    config = sample(INNER)
    own = {
        "run": "case/tt 2026-12-20T12:00:00Z",
        "mpw": [{"pin": "GATE", "pulse": "high", "index": list(INNER), "values": [VALUES[1], VALUES[3], VALUES[4]], "tried_midpoints": []}],
    }
    path = tmp_path / "build" / "results" / "case" / "tt" / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(own))
    planned = []

    def run_round(self, round_name, points, **options):
        planned.extend(slew for _, slew, _ in points)
        raise Planned

    monkeypatch.setattr(Worker, "run_round", run_round)
    with pytest.raises(Planned):
        unseen.check_cell(config, "tt", CELL, root=tmp_path, quiet=True)
    expected = [float(x) for x in unseen_points(INDEX)]
    assert len(planned) == len(expected)
    assert all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(planned, expected))


# the setup and hold points of a sample take the same refusals

CONSTRAINT_POINTS = "constraint_points_ns = [0.0186, 0.174, 2.5074]"
WITH_CONSTRAINTS = GOOD.replace(POINTS, POINTS + "\n" + CONSTRAINT_POINTS)


@pytest.mark.parametrize(
    "new, message",
    [
        ("constraint_points_ns = 0.174", "grid.constraint_points_ns must be a list of positive numbers"),
        ("constraint_points_ns = [0, 2.5074]", "grid.constraint_points_ns must be a list of positive numbers"),
        ("constraint_points_ns = [nan, 2.5074]", "grid.constraint_points_ns must be a list of positive numbers"),
        ("constraint_points_ns = [0.174, inf]", "grid.constraint_points_ns must be a list of positive numbers"),
        ("constraint_points_ns = [0.174, 0.174]", "grid.constraint_points_ns must increase"),
    ],
    ids=["number", "zero", "nan", "infinite", "equal"],
)
def test_config_refuses_constraint_points(tmp_path, new, message):
    assert len(load(tmp_path, WITH_CONSTRAINTS).constraint_points) == 3
    with pytest.raises(SlateError, match=re.escape(message)):
        load(tmp_path, WITH_CONSTRAINTS.replace(CONSTRAINT_POINTS, new))


def test_setup_hold_cut_refuses_one_index_value_twice():
    from slate.measure import constraint_tables

    index = [0.0186 * NS, 0.174 * NS, 2.5074 * NS]
    values = [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.0]]
    assert constraint_tables.select(index, index, values, [0.174 * NS, 2.5074 * NS], "D_setup_rise") == ([index[1], index[2]], [index[1], index[2]], [[5.0, 6.0], [8.0, 9.0]])
    with pytest.raises(SlateError, match=r"D_setup_rise: 0\.174 ns picks index value 0\.174 ns of axis 1 a second time"):
        constraint_tables.select(index, index, values, [0.174 * NS, 0.174 * NS * (1 + 0.5e-6)], "D_setup_rise")
