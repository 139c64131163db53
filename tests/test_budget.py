import dataclasses
from pathlib import Path

import pytest

from slate import budget, cells, kit
from slate import config as configs
from slate.errors import SlateError
from slate.measure import capacitance, constraint, mpw
from slate.unseen import plan2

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


# setup and hold tables of the sample, on their committed grids

LATCH_LIBRARY = """library (x) {
  time_unit : "1ns";
  cell (sg13g2_dlhq_1) {
    pin (GATE) {
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint) {
          index_1 ("0.0186, 2.5074");
          values ("0.0726, 4.179");
        }
      }
    }
    pin (D) {
%s    }
  }
}
"""

# one 2 x 3 table of each; index_1 is D's transition, index_2 GATE's
LATCH_TABLES = {
    "D_setup_fall": ("setup_falling", "fall_constraint", '"0.05, 0.06, 0.08", "0.30, 0.35, 0.5"'),
    "D_setup_rise": ("setup_falling", "rise_constraint", '"0.04, 0.05, 0.07", "0.28, 0.33, 0.47"'),
    "D_hold_fall": ("hold_falling", "fall_constraint", '"-0.02, -0.01, 0.01", "-0.2, -0.18, -0.1"'),
}


def latch_library(tmp_path, keys):
    groups = {}
    for key in keys:
        timing_type, kind, values = LATCH_TABLES[key]
        groups.setdefault(timing_type, []).append(
            f'        {kind} (constraint_template) {{\n          index_1 ("0.0186, 2.5074");\n'
            f'          index_2 ("0.0186, 0.174, 2.5074");\n          values ({values});\n        }}\n'
        )
    text = "".join(
        f'      timing () {{\n        related_pin : "GATE";\n        timing_type : {timing_type};\n{"".join(tables)}      }}\n'
        for timing_type, tables in groups.items()
    )
    library = tmp_path / "lib" / "tt" / "sg13g2_dlhq_1.lib"
    library.parent.mkdir(parents=True, exist_ok=True)
    library.write_text(LATCH_LIBRARY % text)


def latch_config(keys, unseen="check", points=()):
    return configs.Config(
        constraint_points=list(points),
        name="case",
        corners=["tt"],
        cells=["sg13g2_dlhq_1"],
        grid_from="lib",
        unseen=unseen,
        constraints={"tt": {"sg13g2_dlhq_1": list(keys)}} if keys else {},
        path=Path("case.toml"),
    )


def constraint_part(tmp_path, keys, counter, unseen="check"):
    """The transients that the named tables add to a session of the latch at tt."""
    with_tables = counter(latch_config(keys, unseen), "tt", "sg13g2_dlhq_1", root=tmp_path)
    return with_tables - counter(latch_config([], unseen), "tt", "sg13g2_dlhq_1", root=tmp_path)


# A committed value seeds a bracket of 2 x 1.25 ps, which bisects to 0.5 ps in
# ceil(log2(2.5 / 0.5)) = 3 steps, so a point of the one state costs 2 + 3 = 5
# transients: 6 points, 30. A latch's relaxed run is D through the open latch,
# one for each of the 2 slews of D: 32 in all.
def test_constraint_count_by_hand(tmp_path):
    latch_library(tmp_path, ["D_setup_fall"])
    assert constraint.point_transients(0.05e-9, 1) == 5
    assert constraint_part(tmp_path, ["D_setup_fall"], budget.sample_transients) == 32


# D_setup_rise and D_hold_fall both move Q high, so their points share the
# relaxed runs at each slew of D: 2 x 30 + 2. D_setup_fall moves Q low and
# needs its own: 2 x 30 + 4.
def test_tables_share_their_relaxed_runs(tmp_path):
    latch_library(tmp_path, ["D_setup_fall", "D_setup_rise", "D_hold_fall"])
    assert constraint_part(tmp_path, ["D_setup_rise", "D_hold_fall"], budget.sample_transients) == 62
    assert constraint_part(tmp_path, ["D_setup_rise", "D_setup_fall"], budget.sample_transients) == 64


# The unseen points of a 2 x 3 table pair the one interval of index_1 with each
# of the two of index_2, twice: 4 points. A check runs 2 transients a state
# (8), and a search in a bracket of 2 x 5 ps bisected to 0.5 ps runs 2 + 5 (28).
# D's slews are 0.3 and 0.7 of its interval: 2 relaxed runs.
@pytest.mark.parametrize("unseen, expected", [("check", 8 + 2), ("measure", 28 + 2)])
def test_unseen_constraint_count_by_hand(tmp_path, unseen, expected):
    latch_library(tmp_path, ["D_setup_fall"])
    assert len(plan2({"key": "D_setup_fall", "index_1": [0.0186e-9, 2.5074e-9], "index_2": [0.0186e-9, 0.174e-9, 2.5074e-9]})) == 4
    assert constraint_part(tmp_path, ["D_setup_fall"], budget.unseen_transients, unseen) == expected


@pytest.mark.parametrize("counter", [budget.sample_transients, budget.unseen_transients], ids=["sample", "unseen"])
def test_named_table_missing_from_the_library_fails(tmp_path, counter):
    latch_library(tmp_path, ["D_setup_fall"])
    with pytest.raises(SlateError, match="has no D_hold_fall table for sg13g2_dlhq_1"):
        counter(latch_config(["D_setup_fall", "D_hold_fall"]), "tt", "sg13g2_dlhq_1", root=tmp_path)


def test_counted_tables_are_named(tmp_path):
    latch_library(tmp_path, ["D_setup_fall", "D_hold_fall"])
    line = budget.counted_constraints(latch_config(["D_hold_fall", "D_setup_fall"]), root=tmp_path)
    assert line == "setup and hold tables counted: sg13g2_dlhq_1 tt D_setup_fall 2 x 3 of 2 x 3, sg13g2_dlhq_1 tt D_hold_fall 2 x 3 of 2 x 3"
    assert budget.counted_constraints(latch_config([]), root=tmp_path) == "setup and hold tables counted: none"


# a line at the priced wall time of the one session, its table included, passes,
# and a line a second under it fails
def test_constraint_tables_priced_against_the_line(tmp_path, capsys):
    latch_library(tmp_path, ["D_setup_fall"])
    config = latch_config(["D_setup_fall"])
    costs = {"tt": {"sg13g2_dlhq_1": 0.5}}
    terms = {"slowest_factor": 1.25, "core_seconds_per_transient": costs, "unseen_core_seconds_per_transient": costs, "unseen_minutes_two_cores": 60, "lines": LINES, "reference": REFERENCE}
    wall = budget.sample_transients(config, "tt", "sg13g2_dlhq_1", root=tmp_path) * 0.5 * 1.25
    at_line = dataclasses.replace(config, budget={**terms, "minutes_two_cores": wall / 60})
    assert budget.main(at_line, root=tmp_path) == 0
    assert "setup and hold tables counted: sg13g2_dlhq_1 tt D_setup_fall 2 x 3" in capsys.readouterr().out
    under = dataclasses.replace(config, budget={**terms, "minutes_two_cores": (wall - 1) / 60})
    assert budget.main(under, root=tmp_path) == 1
    assert f"sample characterisation: {wall:.0f} s on two cores, OVER" in capsys.readouterr().out


# the budget table itself

LINES = {"setup": 1, "tests": 4, "regression": 6, "signoff": 26}
REFERENCE = {"transients": 36, "core_seconds_per_transient": 1.0, "seconds": 60}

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
            "lines": LINES,
            "reference": REFERENCE,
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
    for lines in ({**LINES, "tests": 0}, {k: v for k, v in LINES.items() if k != "setup"}, {**LINES, "lunch": 1}, {**LINES, "signoff": True}):
        with pytest.raises(SlateError, match=r"\[budget.lines\] must give exactly|line \w+ must be a positive number"):
            budget.terms(dataclasses.replace(config, budget={**config.budget, "lines": lines}))
    for reference in ({**REFERENCE, "seconds": 0}, {k: v for k, v in REFERENCE.items() if k != "transients"}, {**REFERENCE, "transients": "36"}):
        with pytest.raises(SlateError, match=r"\[budget.reference\] must give positive"):
            budget.terms(dataclasses.replace(config, budget={**config.budget, "reference": reference}))
    with pytest.raises(SlateError, match="exceed the tests' line of 4 minutes"):
        budget.terms(dataclasses.replace(config, budget={**config.budget, "reference": {**REFERENCE, "seconds": 241}}))


# every line adds up to the hour, set-up's included (DR-23)

@pytest.mark.parametrize("signoff, adds_up", [(26, True), (26.5, False), (25.5, False)])
def test_lines_add_up_to_the_hour(signoff, adds_up):
    config = costs_by_corner()
    config = dataclasses.replace(config, budget={**config.budget, "lines": {**LINES, "signoff": signoff}})
    if adds_up:
        assert sum(budget.hour(config).values()) == 60
    else:
        with pytest.raises(SlateError, match="lines add up to"):
            budget.hour(config)


def test_sample_lines_add_up_and_match_the_readme():
    lines = budget.hour(sample())
    assert lines["setup"] >= 1
    readme = (ROOT / "README.md").read_text()
    rows = {
        "setup": "| set-up (venv, install, tool check) |",
        "tests": "| tests, the reference setting's included |",
        "sample": "| sample characterisation |",
        "unseen": "| unseen slews on the sample |",
        "regression": "| regression sample and ring oscillator |",
        "signoff": "| signoff runs:",
    }
    for key, head in rows.items():
        row = next((line for line in readme.splitlines() if line.startswith(head)), None)
        assert row is not None, f"README has no budget row for {key}"
        assert row.split("|")[2].strip() == f"{lines[key]:g}", f"README gives {row.split('|')[2].strip()} minutes for {key}, configs/sample.toml {lines[key]:g}"


# the tests that run the reference setting, priced at the slowest machine seen (DR-23)

@pytest.mark.parametrize("limit, fits", [(36 * 1.25, True), (36 * 1.25 - 1, False)])
def test_reference_tests_priced(limit, fits):
    config = costs_by_corner()
    config = dataclasses.replace(config, budget={**config.budget, "reference": {**REFERENCE, "seconds": limit}})
    _, seconds, line = budget.reference_step(config)
    assert seconds == pytest.approx(36 * 1.0 * 1.25)
    assert (seconds <= line) is fits


def test_reference_tests_within_their_share():
    _, seconds, line = budget.reference_step(sample())
    assert seconds <= line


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


# DR-6: every transient stops after its pulse, both ramps and a window of five relaxed delays,
# or 20 where a pass that had not settled runs again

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
    stretched = [line.number for before, line in zip(lines, lines[1:]) if before.kind == "retry" and line.kind == "step"]

    t0 = bench.variants[0].pulse_start * 1e-9
    ramp = slew / 0.6
    guess = mpw.delay_guess(slew, kit.CORNERS[corner].delay_scale)
    for search in searches:
        own = [line for line in steps if line.words[3] == search.variant]
        assert search.delay > 0
        # five guessed delays until a pass has measured one, then five measured delays, shorter or longer
        measured = False
        for line in own:
            width, tstop, tend = number(line, "width"), number(line, "tstop"), number(line, "tend")
            window = mpw.SETTLE * (search.delay if measured else guess)
            if line.number in stretched:
                window *= mpw.STRETCH
            needed = t0 + ramp + max(width - ramp, 1e-14) + ramp + window
            assert tstop == pytest.approx(needed, rel=2e-3), f"line {line.number}: tstop {tstop:.4e} s, expected {needed:.4e} s"
            assert tend == pytest.approx(tstop, rel=1e-5)
            if line.fields["verdict"] == "pass" and line.fields["stage"] in ("0", "10", "11"):
                measured = True
        assert search.delay < guess


# With the sample's points 0.0186 and 2.5074 ns the 2 x 3 table is cut to 2 x 2:
# 4 points at 5 transients and the 2 relaxed runs, 22. The unseen check keeps
# the whole table: the 4 points of the 2 x 3 table at 2 transients, 2 relaxed.
def test_sample_points_cut_the_count(tmp_path):
    latch_library(tmp_path, ["D_setup_fall"])
    config = latch_config(["D_setup_fall"], points=[0.0186e-9, 2.5074e-9])
    whole = latch_config([], points=[0.0186e-9, 2.5074e-9])
    count = budget.sample_transients(config, "tt", "sg13g2_dlhq_1", root=tmp_path) - budget.sample_transients(whole, "tt", "sg13g2_dlhq_1", root=tmp_path)
    assert count == 22
    unseen = budget.unseen_transients(config, "tt", "sg13g2_dlhq_1", root=tmp_path) - budget.unseen_transients(whole, "tt", "sg13g2_dlhq_1", root=tmp_path)
    assert unseen == 10
    assert budget.counted_constraints(config, root=tmp_path) == "setup and hold tables counted: sg13g2_dlhq_1 tt D_setup_fall 2 x 2 of 2 x 3"


def test_sample_point_off_the_index_fails(tmp_path):
    latch_library(tmp_path, ["D_setup_fall"])
    with pytest.raises(SlateError, match="0.0966 ns is not an index value of axis 1"):
        budget.sample_transients(latch_config(["D_setup_fall"], points=[0.0966e-9]), "tt", "sg13g2_dlhq_1", root=tmp_path)
