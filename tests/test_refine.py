import pytest

from slate import cells
from slate.characterize import Worker
from slate.measure.mpw import bound
from slate.session import same_slew
from slate.table import MAX_ADDITIONS
from slate.config import Config
from slate.measure.mpw import Search
from slate.table import Table1

from lib_setting import SETTING

CELL = cells.get("sg13g2_dlhq_1")
BENCH = CELL.mpw[0]
LAST = 2.5074e-9
GRID = [0.005e-9, 0.0186e-9, 0.0966e-9, 0.174e-9, 0.3294e-9, 0.6408e-9, 1.263e-9, LAST]


def worker(tmp_path, widths, grid=GRID, refine=True, search="seeded", seeds=None):
    """A Worker whose rounds answer from widths(variant, slew) instead of ngspice.

    seeds, when given, collects the (round, slew, seed) of every point asked for.
    """
    config = Config(name="refine", corners=["tt"], cells=[CELL.name], mpw_grid=list(grid), refine=refine, search=search)
    subject = Worker(config, "tt", CELL.name, quiet=True, folder=tmp_path / "run")
    rounds = []

    def run_round(round_name, points, with_capacitance=False, check=False, share=None, cpoints=()):
        assert not cpoints, "this configuration asks for no setup or hold table"
        subject.csearches = []
        rounds.append([slew for _, slew, _ in points])
        if seeds is not None:
            seeds.extend((round_name, slew, seed) for _, slew, seed in points)
        searches = []
        for bench, slew, seed in points:
            for variant in bench.variants:
                search = Search(bench.pin, bench.pulse, variant.name, slew, widths(variant.name, slew), False, 12, 14, 1e-10)
                search.seed = seed if isinstance(seed, float) else 0.0
                searches.append(search)
        caps = {pin: {"rise": 1e-15, "fall": 1e-15} for pin in CELL.inputs} if with_capacitance else {}
        return searches, caps, {}, 14 * len(searches)

    subject.run_round = run_round
    return subject, rounds


def test_written_value_is_the_larger_state_in_both_orders(tmp_path):
    # the fall state is the larger below 30 ps and the rise state above
    def widths(variant, slew):
        if variant == "rise":
            return max(100e-12, slew / 0.6)
        return 120e-12 if slew < 30e-12 else max(60e-12, slew / 0.6)

    results = worker(tmp_path, widths, refine=False)[0].run()
    table = results["mpw"][0]
    assert table["values"][0] == pytest.approx(120e-12)
    assert table["values"][2] == pytest.approx(0.0966e-9 / 0.6)
    for slew, value in zip(table["index"], table["values"]):
        assert value == max(widths("rise", slew), widths("fall", slew))


def test_linear_table_gains_nothing(tmp_path):
    subject, rounds = worker(tmp_path, lambda variant, slew: 2e-11 + 1.5 * slew)
    table = subject.run()["mpw"][0]
    assert table["index"] == GRID
    assert len(rounds) == 2
    assert sorted(table["tried_midpoints"]) == pytest.approx(sorted(0.5 * (a + b) for a, b in zip(GRID, GRID[1:])))


def test_kink_is_refined_until_every_midpoint_meets_half_the_bound(tmp_path):
    def widths(variant, slew):
        return max(110e-12, slew / 0.6)

    table = worker(tmp_path, widths)[0].run()["mpw"][0]
    assert len(table["index"]) > len(GRID)
    assert table["refinement_misses"] == []
    lookup = Table1(table["index"], table["values"])
    for middle in table["tried_midpoints"]:
        truth = widths("rise", middle)
        assert abs(lookup(middle) - truth) <= 0.5 * bound(truth)


# one interval whose midpoint sits just past or just within half of the 5% bound
@pytest.mark.parametrize("excess, added", [(1.001, True), (0.999, False)])
def test_half_bound_edge(tmp_path, excess, added):
    low = LAST / 2
    middle = 0.5 * (low + LAST)
    base = 1e-9
    # the bound is 5% of the simulated value, so the limit solves d = 0.025 (base + d)
    spike = excess * 0.025 * base / 0.975

    def widths(variant, slew):
        return base + spike if same_slew(slew, middle) else base

    table = worker(tmp_path, widths, grid=[low, LAST])[0].run()["mpw"][0]
    assert (len(table["index"]) == 3) is added


def test_eighth_addition_is_the_last(tmp_path):
    # every new point is far off the line through its neighbours, so refinement never settles
    def widths(variant, slew):
        return 1e-9 if any(same_slew(slew, point) for point in (LAST / 2, LAST)) else 2e-9

    table = worker(tmp_path, widths, grid=[LAST / 2, LAST])[0].run()["mpw"][0]
    assert len(table["index"]) == 2 + MAX_ADDITIONS
    assert table["refinement_misses"]
    for miss in table["refinement_misses"]:
        assert miss["error"] > 0.5 * miss["bound"]


# The grid round seeds each point with the one before it and starts the table
# wide; a refinement point is seeded with the written table (the larger state)
# at that slew.
def test_seeds_of_grid_and_refinement(tmp_path):
    def widths(variant, slew):
        if variant == "rise":
            return max(100e-12, slew / 0.6)
        return 120e-12 if slew < 30e-12 else max(60e-12, slew / 0.6)

    def written(slew):
        return max(widths("rise", slew), widths("fall", slew))

    asked = []
    subject = worker(tmp_path, widths, seeds=asked)[0]
    table = subject.run()["mpw"][0]
    grid = [(slew, seed) for round_name, slew, seed in asked if round_name == "grid"]
    assert grid == [(GRID[0], None)] + [(slew, "chain") for slew in GRID[1:]]

    first = [(slew, seed) for round_name, slew, seed in asked if round_name == "refine1"]
    assert len(first) == len(GRID) - 1
    for slew, seed in first:
        below = max(point for point in GRID if point < slew)
        above = min(point for point in GRID if point > slew)
        share = (slew - below) / (above - below)
        assert seed == pytest.approx((1 - share) * written(below) + share * written(above), rel=1e-12)
    assert table["seeds"][0] is None


def test_wide_search_seeds_nothing(tmp_path):
    asked = []
    worker(tmp_path, lambda variant, slew: max(110e-12, slew / 0.6), search="wide", seeds=asked)[0].run()
    assert len({round_name for round_name, _, _ in asked}) > 1
    assert all(seed is None for _, _, seed in asked)


def test_cli_fails_a_cell_whose_refinement_ran_out(tmp_path, monkeypatch):
    from types import SimpleNamespace

    from slate import cli

    config = tmp_path / "refine.toml"
    config.write_text(f'name = "refine"\ncorners = ["tt"]\ncells = ["{CELL.name}"]\nrefine = true\n[grid]\nmpw_ns = [1.2537, 2.5074]\n' + SETTING)
    miss = {"slew": 1.88e-9, "error": 4e-11, "bound": 5e-11, "simulated": 1e-9}
    results = {"mpw": [{"pin": "GATE", "pulse": "high", "refinement_misses": [miss]}]}

    class Stub:
        def __init__(self, *args, **kwargs):
            self.grid_planned = 0

        def grid_points(self):
            return 1

        def run(self):
            return results

    failures = []
    monkeypatch.setattr(cli, "Worker", Stub)
    monkeypatch.setattr(cli, "write_failure", lambda *args: failures.append(args))
    monkeypatch.setattr(cli, "write_results", lambda *args: pytest.fail("a cell that missed was written"))
    status = cli.characterize(SimpleNamespace(config=str(config), cells=None, corners=None, jobs=1))
    assert status == 1
    assert len(failures) == 1
    assert "refinement ran out of additions" in failures[0][3] and "40.00 ps" in failures[0][3]
