import shutil
from pathlib import Path

import pytest

from slate import cells, kit
from slate import config as configs
from slate.characterize import committed_grids
from slate.measure import capacitance, mpw
from slate.session import Session, number, template

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "configs" / "sample.toml"

# worst case of one search: upper bracket, one re-run when the settling window
# grows, the doublings, the lower bracket and the bisection steps. Capacitance
# takes one transient per input and side state.
SEARCH_TRANSIENTS = 1 + 1 + mpw.DOUBLINGS + 1 + mpw.STEPS


def budget():
    sample = configs.load(SAMPLE)
    if not sample.budget:
        pytest.fail(f"{SAMPLE.relative_to(ROOT)} has no [budget] table")
    for key in ("minutes_two_cores", "core_seconds_per_transient"):
        if key not in sample.budget:
            pytest.fail(f"[budget] of {SAMPLE.relative_to(ROOT)} has no {key}")
    return sample, sample.budget


def test_search_count_matches_the_control_script():
    assert SEARCH_TRANSIENTS == 19
    cell = cells.get("sg13g2_dlhq_1")
    bench = cell.mpw[0]
    script = mpw.search_block(cell, kit.CORNERS["tt"], bench, bench.variants[0], 0.0966e-9, 10e-12, 10e-12)
    assert f"if doublings gt {mpw.DOUBLINGS}\n" in script
    assert f"if steps ge {mpw.STEPS}\n" in script


def test_sample_within_budget():
    sample, table = budget()
    costs = table["core_seconds_per_transient"]
    seconds = {}
    for corner in sample.corners:
        for name in sample.cells:
            if name not in costs:
                pytest.fail(f"[budget] core_seconds_per_transient has no {name}")
            cell = cells.get(name)
            grids = committed_grids(ROOT / sample.grid_from / corner / f"{name}.lib", cell)
            transients = sum(len(capacitance.side_states(cell, pin)) for pin in cell.inputs)
            for bench in cell.mpw:
                transients += len(grids[bench.key]) * len(bench.variants) * SEARCH_TRANSIENTS
            seconds[(corner, name)] = transients * costs[name]

    # one cell is one session on one core
    wall = max(max(seconds.values()), sum(seconds.values()) / 2)
    limit = table["minutes_two_cores"] * 60
    detail = ", ".join(f"{name} at {corner} {value:.0f} s" for (corner, name), value in seconds.items())
    assert wall <= limit, f"sample needs {wall:.0f} s on two cores at worst, budget {limit:.0f} s ({detail})"


def test_settling_window_of_each_transient(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so this check cannot run")
    cell = cells.get("sg13g2_dlhq_1")
    bench = cell.mpw[0]
    variant = bench.variants[0]
    slew = 0.0966e-9
    session = Session(cell, kit.CORNERS["tt"], tmp_path / "run", round="window")
    session.blocks = [template("init.ctl"), mpw.search_block(cell, session.corner, bench, variant, slew, mpw.MAX_STEP, mpw.MAX_STEP)]
    session.expected = 1
    session.prepare()
    lines = session.check(session.run())

    results = [line for line in lines if line.kind == "mpw"]
    steps = [line for line in lines if line.kind == "step"]
    assert len(results) == 1 and steps
    delay = number(results[0], "delay")
    assert delay > 0
    assert number(results[0], "transients") == len(steps)

    t0 = variant.pulse_start * 1e-9
    ramp = slew / 0.6
    for line in steps:
        width, tstop, tend = number(line, "width"), number(line, "tstop"), number(line, "tend")
        needed = t0 + 2 * ramp + width + 20 * delay
        assert tstop >= needed * (1 - 1e-5), f"line {line.number}: tstop {tstop:.4e} s, needs {needed:.4e} s"
        assert tend == pytest.approx(tstop, rel=1e-5)
