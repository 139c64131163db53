from pathlib import Path

import pytest

from slate import cells
from slate.characterize import Worker
from slate.config import load
from slate.measure import constraint
from slate.measure.constraint import RESOLUTION, Seed, point_transients, seeded_transients
from slate.measure.constraint_tables import committed, new_search

ROOT = Path(__file__).resolve().parent.parent
SLEW = 0.0186e-9


# pricing at the bisection count

@pytest.mark.parametrize(
    "q, count",
    [(1.25e-12, 5), (2e-12, 5), (2.01e-12, 6), (4e-12, 6), (4.01e-12, 7), (5e-12, 7)],
    ids=["least", "eight resolutions", "just over", "sixteen", "just over sixteen", "bound"],
)
def test_band_point_priced_at_the_bisection_count(q, count):
    # 2 bracket ends, then halvings of 2q down to 0.5 ps
    assert seeded_transients(q, 1) == count
    assert point_transients(1e-10, 1, q=q) == count
    assert point_transients(1e-10, 2, q=q) == 2 * count


# one point of each rule in ngspice, seeded at its committed value

def search(tmp_path, cell_name, key):
    config = load(ROOT / "configs" / "lib.toml")
    cell = cells.get(cell_name)
    bench = next(bench for bench in cell.constraints if bench.key == key)
    index_1, index_2, values = committed(ROOT / "lib" / "tt" / f"{cell_name}.lib", cell, [key])[key]
    assert (index_1[0], index_2[0]) == pytest.approx((SLEW, SLEW))
    worker = Worker(config, "tt", cell_name, quiet=True, folder=tmp_path / "run")
    worker.session.prepare()
    seed = new_search(Seed(values[0][0]), bench)
    worker.run_round("count", [], cpoints=[(bench, SLEW, SLEW, seed, "c_point")])
    (found,) = worker.csearches
    return bench, seed, found, values[0][0]


def test_band_rule_takes_the_bisection_count(tmp_path):
    bench, seed, found, written = search(tmp_path, "sg13g2_dlhq_1", "D_hold_fall")
    assert not constraint.push_out(bench) and not found.interpolate
    assert found.kind == 1 and found.grown == 0
    assert found.transients == point_transients(seed.value, 1, q=seed.q) == 5
    assert abs(found.offset - written) <= RESOLUTION


def test_push_out_rule_takes_no_more_than_the_bisection_count(tmp_path):
    bench, seed, found, written = search(tmp_path, "sg13g2_dfrbp_1", "D_setup_rise")
    assert constraint.push_out(bench) and found.interpolate
    assert found.kind == 1 and found.grown == 0
    assert found.transients <= point_transients(seed.value, 1, q=seed.q)
    assert abs(found.offset - written) <= RESOLUTION
