import dataclasses
from pathlib import Path

import pytest

from slate import budget, cells, kit
from slate import config as configs
from slate.errors import SlateError
from slate.measure import capacitance, mpw

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "configs" / "sample.toml"


def sample():
    return configs.load(SAMPLE)


# the counted search must be the one the control script runs

def test_wide_count_matches_the_control_script():
    assert mpw.WIDE_TRANSIENTS == 1 + 1 + 4 + 1 + 12
    cell = cells.get("sg13g2_dlhq_1")
    bench = cell.mpw[0]
    script = mpw.point_block(cell, kit.CORNERS["tt"], bench, 0.0966e-9, None)
    assert f"if doublings gt {mpw.DOUBLINGS}\n" in script
    assert f"if steps ge {mpw.STEPS}\n" in script
    assert f"le {mpw.STOP:.6e} or steps ge" in script


# A seeded point of 108.6 ps at 0.0186 ns has q = 1.3575 ps, a bracket of
# 2.715 ps and 4 bisection steps to 0.25 ps: 2 + 4 transients a state.
def test_seeded_count_by_hand():
    assert mpw.point_transients(108.6e-12, 0.0186e-9, 2) == 2 * (2 + 4)
    assert mpw.point_transients(None, 0.0186e-9, 2) == 2 * 19
    assert mpw.point_transients("chain", 0.0186e-9, 1) == 19


def test_checked_point_costs_two_transients_a_state():
    assert mpw.point_transients(108.6e-12, 0.0186e-9, 2, check=True) == 4
    assert mpw.point_transients(0.174e-9 / 0.6, 0.174e-9, 2, check=True) == 2
    assert mpw.point_transients(None, 0.174e-9, 2, check=True) == 38


def test_edge_limited_seed_costs_one_transient_a_state():
    slew = 0.174e-9
    assert mpw.point_transients(slew / 0.6, slew, 2) == 2
    assert mpw.point_transients(slew / 0.6 * (1 + 2e-5), slew, 2) == 2 * (2 + mpw.bisection_steps(*mpw.bracket(slew / 0.6 * (1 + 2e-5), slew)))


# two cores take the sessions in order

def test_two_core_wall():
    assert budget.two_core_wall([]) == 0
    assert budget.two_core_wall([300]) == 300
    assert budget.two_core_wall([300, 100, 100]) == 300
    assert budget.two_core_wall([100, 300, 100]) == 300
    assert budget.two_core_wall([100, 100, 300]) == 400
    with pytest.raises(SlateError, match="negative session time"):
        budget.two_core_wall([100, -1])


def test_sample_count_by_hand(tmp_path):
    # one committed table of sg13g2_dlhq_1: a cell-limited point and an edge-limited one
    library = tmp_path / "lib" / "tt" / "sg13g2_dlhq_1.lib"
    library.parent.mkdir(parents=True)
    library.write_text(
        'library (x) {\n  time_unit : "1ns";\n  cell (sg13g2_dlhq_1) {\n    pin (GATE) {\n      timing () {\n'
        '        related_pin : "GATE";\n        timing_type : min_pulse_width;\n'
        '        rise_constraint (mpw_constraint) {\n          index_1 ("0.0186, 2.5074");\n'
        '          values ("0.0726, 4.179");\n        }\n      }\n    }\n  }\n}\n'
    )
    config = configs.Config(name="case", corners=["tt"], cells=["sg13g2_dlhq_1"], grid_from="lib")
    cell = cells.get("sg13g2_dlhq_1")
    sides = sum(len(capacitance.side_states(cell, pin)) for pin in cell.inputs)
    low, high = mpw.bracket(72.6e-12, 0.0186e-9)
    assert budget.sample_transients(config, "tt", "sg13g2_dlhq_1", root=tmp_path) == sides + 2 * (2 + mpw.bisection_steps(low, high)) + 2


# the budget table itself

def costs_by_corner():
    return configs.Config(
        name="case",
        corners=["tt", "ss"],
        cells=["sg13g2_dfrbp_1", "sg13g2_dlhq_1"],
        cells_at={"ss": ["sg13g2_dlhq_1"]},
        budget={
            "minutes_two_cores": 15,
            "unseen_minutes_two_cores": 8,
            "slowest_factor": 1.25,
            "core_seconds_per_transient": {"tt": {"sg13g2_dfrbp_1": 0.9, "sg13g2_dlhq_1": 0.5}, "ss": {"sg13g2_dlhq_1": 0.6}},
            "unseen_core_seconds_per_transient": {"tt": {"sg13g2_dfrbp_1": 1.0, "sg13g2_dlhq_1": 0.4}, "ss": {"sg13g2_dlhq_1": 0.5}},
        },
        grid_from="lib",
        unseen="check",
        path=Path("case.toml"),
    )


def test_budget_table_checked():
    # no cost is asked for sg13g2_dfrbp_1 at ss, which cells_at leaves out
    config = costs_by_corner()
    budget.terms(config)
    for key in budget.KEYS:
        broken = dataclasses.replace(config, budget={k: v for k, v in config.budget.items() if k != key})
        with pytest.raises(SlateError, match=f"no {key}"):
            budget.terms(broken)
    for key in budget.COSTS:
        for corner, cell in config.sessions:
            for value in (None, 0, -0.5, True):
                costs = {name: dict(by_cell) for name, by_cell in config.budget[key].items()}
                if value is None:
                    costs[corner].pop(cell)
                else:
                    costs[corner][cell] = value
                with pytest.raises(SlateError, match=f"{key} has no positive cost for {cell} at {corner}"):
                    budget.terms(dataclasses.replace(config, budget={**config.budget, key: costs}))
        without = {name: by_cell for name, by_cell in config.budget[key].items() if name != "ss"}
        with pytest.raises(SlateError, match=f"{key} has no positive cost for sg13g2_dlhq_1 at ss"):
            budget.terms(dataclasses.replace(config, budget={**config.budget, key: without}))
        flat = dict(config.budget[key]["tt"])
        with pytest.raises(SlateError, match=f"{key} must be a table of costs by corner and cell"):
            budget.terms(dataclasses.replace(config, budget={**config.budget, key: flat}))
    with pytest.raises(SlateError, match="slowest_factor must be"):
        budget.terms(dataclasses.replace(config, budget={**config.budget, "slowest_factor": 0.99}))


def test_corners_share_one_pool(monkeypatch):
    config = dataclasses.replace(costs_by_corner(), cells_at={})
    config.budget["core_seconds_per_transient"]["ss"]["sg13g2_dfrbp_1"] = 1.2
    config.budget["unseen_core_seconds_per_transient"]["ss"]["sg13g2_dfrbp_1"] = 1.6
    counts = {("tt", "sg13g2_dfrbp_1"): 200, ("ss", "sg13g2_dfrbp_1"): 40, ("tt", "sg13g2_dlhq_1"): 80, ("ss", "sg13g2_dlhq_1"): 300}
    monkeypatch.setattr(budget, "sample_transients", lambda config, corner, name, root: counts[(corner, name)])
    monkeypatch.setattr(budget, "unseen_transients", lambda config, corner, name, root: counts[(corner, name)] // 2)
    assert config.sessions == [("tt", "sg13g2_dfrbp_1"), ("ss", "sg13g2_dfrbp_1"), ("tt", "sg13g2_dlhq_1"), ("ss", "sg13g2_dlhq_1")]

    # sample: 225, 60, 50 and 225 s in that order; the cores end at 225 and 60 + 50 + 225 = 335 s,
    # where each corner alone would take 225 s (tt) and 225 s (ss)
    # unseen: 125, 40, 20 and 93.75 s; the cores end at 125 and 40 + 20 + 93.75 = 153.75 s
    (_, sample_wall, sample_line, sample), (_, unseen_wall, unseen_line, unseen) = budget.steps(config)
    assert list(sample) == config.sessions
    assert list(sample.values()) == pytest.approx([225.0, 60.0, 50.0, 225.0])
    assert sample_wall == pytest.approx(335.0)
    assert sample_line == 15 * 60
    assert list(unseen.values()) == pytest.approx([125.0, 40.0, 20.0, 93.75])
    assert unseen_wall == pytest.approx(153.75)
    assert unseen_line == 8 * 60


def test_just_past_the_line_fails():
    config = sample()
    found = budget.steps(config)
    for step, wall, limit, _ in found:
        assert wall > 0
        # a line one second under the priced wall time must be missed
        tighter = dict(config.budget)
        key = "minutes_two_cores" if step.startswith("sample") else "unseen_minutes_two_cores"
        tighter[key] = (wall - 1) / 60
        again = {s: (w, l) for s, w, l, _ in budget.steps(dataclasses.replace(config, budget=tighter))}
        assert again[step][0] > again[step][1]


# the sample and its unseen check, priced at the slowest machine seen

@pytest.mark.parametrize("index", [0, 1], ids=["sample characterisation", "unseen slews on the sample"])
def test_sample_within_budget(index):
    step, wall, limit, sessions = budget.steps(sample())[index]
    detail = ", ".join(f"{name} {seconds:.0f} s" for (_, name), seconds in sessions.items())
    assert wall <= limit, f"{step} needs {wall:.0f} s on two cores at worst, budget {limit:.0f} s ({detail})"


# DR-6: every transient stops after its pulse, both ramps and a window of 20 relaxed delays

# The wide case runs an edge-limited point, where the relaxed run sets the
# window of the lower bracket after it, because a cell-limited one costs 28
# transients; the seeded cases run a cell-limited point, at ss with the
# corner's longer guess (113.2 ps is the ss width of a scratch wide search).
@pytest.mark.parametrize(
    "corner, seed, slew",
    [("tt", None, 0.0966e-9), ("tt", 72.0e-12, 0.0186e-9), ("ss", 113.2e-12, 0.005e-9)],
    ids=["wide", "seeded", "seeded-ss"],
)
def test_settling_window_of_each_transient(tmp_path, corner, seed, slew):
    import shutil

    from slate.characterize import Worker
    from slate.session import number, parse_lines

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so this check cannot run")
    cell = cells.get("sg13g2_dlhq_1")
    bench = cell.mpw[0]
    config = configs.Config(name="window", corners=[corner], cells=[cell.name], mpw_grid=[slew])
    worker = Worker(config, corner, cell.name, quiet=True, folder=tmp_path / "run")
    worker.session.prepare()
    searches, _, _, _ = worker.run_round("window", [(bench, slew, seed)])
    lines = parse_lines((tmp_path / "run" / "window.log").read_text())
    steps = [line for line in lines if line.kind == "step"]
    assert len(searches) == 2 and steps
    assert sum(search.transients for search in searches) == len(steps)

    t0 = bench.variants[0].pulse_start * 1e-9
    ramp = slew / 0.6
    guess = mpw.delay_guess(slew, kit.CORNERS[corner].delay_scale)
    for search in searches:
        own = [line for line in steps if line.words[3] == search.variant]
        assert search.delay > 0
        # 20 guessed delays until a pass has measured one, then 20 measured delays, shorter or longer
        measured = False
        for line in own:
            width, tstop, tend = number(line, "width"), number(line, "tstop"), number(line, "tend")
            window = 20 * search.delay if measured else 20 * guess
            needed = t0 + ramp + max(width - ramp, 1e-14) + ramp + window
            assert tstop == pytest.approx(needed, rel=2e-3), f"line {line.number}: tstop {tstop:.4e} s, expected {needed:.4e} s"
            assert tend == pytest.approx(tstop, rel=1e-5)
            if line.fields["verdict"] == "pass" and line.fields["stage"] in ("0", "10", "11"):
                measured = True
        assert search.delay < guess
