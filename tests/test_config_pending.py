import shutil
from pathlib import Path

import pytest

from slate import config, pending
from slate.errors import SlateError

from lib_setting import SETTING

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ROOT / "configs"
PENDING = ROOT / "signoff" / "pending"
CELLS = sorted(["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_sdfbbp_1", "sg13g2_slgcp_1"])

GOOD = """name = "small"
corners = ["tt"]
cells = ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"]
refine = false

[grid]
mpw_ns = [0.0966, 2.5074]
""" + SETTING


def write(tmp_path, text):
    path = tmp_path / "small.toml"
    path.write_text(text)
    return path


# configurations

def test_load_lib():
    loaded = config.load(CONFIGS / "lib.toml")
    assert loaded.name == "lib"
    assert loaded.corners == ["tt", "ss", "ff", "sf", "fs"]
    assert sorted(loaded.cells) == CELLS
    assert loaded.sessions[:2] == [("tt", "sg13g2_dfrbp_1"), ("ss", "sg13g2_dfrbp_1")]
    assert loaded.refine is True
    assert loaded.search == "seeded"
    assert loaded.setting.method in ("trap", "gear")
    assert loaded.mpw_grid[:2] == pytest.approx([0.005e-9, 0.0186e-9], rel=1e-12)
    assert loaded.mpw_grid[-1] == pytest.approx(2.5074e-9, rel=1e-12)
    assert loaded.mpw_grid == sorted(loaded.mpw_grid)


def test_load_sample():
    loaded = config.load(CONFIGS / "sample.toml")
    assert loaded.name == "sample"
    assert loaded.grid_from == "lib"
    assert loaded.refine is False
    assert loaded.search == "seeded"
    assert loaded.unseen == "check"
    assert loaded.mpw_grid == []
    assert set(loaded.cells) <= set(CELLS)
    assert {"sg13g2_slgcp_1", "sg13g2_sdfbbp_1", "sg13g2_dfrbp_1"} <= set(loaded.cells)


def test_load_small(tmp_path):
    loaded = config.load(write(tmp_path, GOOD))
    assert loaded.mpw_grid == pytest.approx([0.0966e-9, 2.5074e-9], rel=1e-12)
    assert loaded.search == "seeded"


@pytest.mark.parametrize("search", ["seeded", "wide"])
def test_search_kind(tmp_path, search):
    loaded = config.load(write(tmp_path, GOOD.replace("refine = false", f'refine = false\nsearch = "{search}"')))
    assert loaded.search == search


@pytest.mark.parametrize("unseen", ["measure", "check"])
def test_unseen_kind(tmp_path, unseen):
    loaded = config.load(write(tmp_path, GOOD.replace("refine = false", f'refine = false\nunseen = "{unseen}"')))
    assert loaded.unseen == unseen


def test_unseen_kind_refused(tmp_path):
    with pytest.raises(SlateError, match="unseen must be one of measure, check"):
        config.load(write(tmp_path, GOOD.replace("refine = false", 'refine = false\nunseen = "nokit"')))


@pytest.mark.parametrize("search", ['"nokit"', '""', "1"], ids=["word", "empty", "number"])
def test_search_kind_refused(tmp_path, search):
    with pytest.raises(SlateError, match="search must be one of seeded, wide"):
        config.load(write(tmp_path, GOOD.replace("refine = false", f"refine = false\nsearch = {search}")))


def test_missing_config(tmp_path):
    with pytest.raises(SlateError, match="configuration missing"):
        config.load(tmp_path / "small.toml")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ('name = "small"', 'name = "small', "garbled configuration"),
        ("[grid]", "[grid", "garbled configuration"),
        ("refine = false", "refine = false\nrefined = true", "unknown key"),
        ('"sg13g2_dlhq_1"]', '"nokit"]', "unknown cell nokit"),
        ('["tt"]', '["tt", "nokit"]', "unknown corner nokit"),
        ("[0.0966, 2.5074]", "[0.0966, 0.0966, 2.5074]", "must increase"),
        ("[0.0966, 2.5074]", "[2.5074, 0.0966]", "must increase"),
        ("[grid]\nmpw_ns = [0.0966, 2.5074]\n", "", "give grid.mpw_ns or grid_from"),
        ("mpw_ns = [0.0966, 2.5074]", "mpw_ns = [0.0966, 2.5074]\nmpw_grid_ns = [2.5074]", r"unknown key\(s\) in \[grid\]: mpw_grid_ns"),
        ('name = "small"\n', "", "missing key name"),
    ],
    ids=["open string", "open table", "unknown key", "unknown cell", "nokit corner", "equal points", "decreasing grid", "no grid", "unknown grid key", "no name"],
)
def test_bad_config(tmp_path, old, new, message):
    assert old in GOOD
    with pytest.raises(SlateError, match=message):
        config.load(write(tmp_path, GOOD.replace(old, new)))


@pytest.mark.parametrize("grid", ['["fast", 2.5074]', "[0, 2.5074]", "[-0.0966, 2.5074]", "[nan, 2.5074]", "[0.0966, inf]"], ids=["word", "zero", "negative", "nan", "inf"])
def test_grid_value_not_a_slew(tmp_path, grid):
    with pytest.raises(SlateError, match="mpw_ns"):
        config.load(write(tmp_path, GOOD.replace("[0.0966, 2.5074]", grid)))


def test_budget_table_accepted(tmp_path):
    budget = "[budget]\nminutes_two_cores = 20\ncore_seconds_per_transient = { sg13g2_dfrbp_1 = 0.5, sg13g2_dlhq_1 = 0.25 }\n\n"
    loaded = config.load(write(tmp_path, GOOD.replace("[grid]", budget + "[grid]")))
    assert loaded.budget["minutes_two_cores"] == 20
    assert loaded.budget["core_seconds_per_transient"]["sg13g2_dlhq_1"] == 0.25


# pending list

def test_read_committed_pending():
    rows = pending.read(PENDING)
    assert rows
    assert all(key and reason for key, reason in rows)


@pytest.mark.parametrize(
    "line",
    ["cell:sg13g2_dfrbp_2", "no_colon  reason", "cell:  reason", "a:b:c:d  reason"],
    ids=["no reason", "no check part", "empty check part", "too many parts"],
)
def test_garbled_pending_row(tmp_path, line):
    path = tmp_path / "pending"
    path.write_text("# comment\n\ncorner:ss  not built yet\n" + line + "\n")
    with pytest.raises(SlateError, match="line 4: not 'KEY reason'"):
        pending.read(path)


def test_missing_pending(tmp_path):
    with pytest.raises(SlateError, match="pending list missing"):
        pending.read(tmp_path / "pending")


@pytest.mark.parametrize(
    "key",
    ["slate:unseen:sg13g2_dfrbp_1/tt", "slate:reference", "slate:timed_paths", "slate:kit_median"],
)
def test_gate_row_found(key):
    rows = [("corner:ss", "not built yet"), (key, "not met yet")]
    assert pending.gate_rows(rows) == [(key, "not met yet")]


@pytest.mark.parametrize(
    "key",
    ["slate:goals:kit_median_error_tt_constraints_pct", "slate:kit_median_error_tt_constraints_pct"],
)
def test_gate_row_on_goal_figure(key):
    rows = [(key, "not met yet")]
    assert pending.gate_rows(rows) == rows


def test_committed_list_has_no_gate():
    assert pending.gate_rows(pending.read(PENDING)) == []


def test_set_and_remove_row(tmp_path):
    path = tmp_path / "pending"
    shutil.copy(PENDING, path)
    before = pending.read(path)
    key = "slate:liberty:sg13g2_dfrbp_1/tt/present"

    pending.set_row(key, "session failed: first", path)
    pending.set_row(key, "session failed: second", path)
    rows = pending.read(path)
    assert rows[:-1] == before
    assert rows[-1] == (key, "session failed: second")

    pending.set_row("corner:1p50V", "still not built", path)
    rows = pending.read(path)
    assert len(rows) == len(before) + 1
    assert ("corner:1p50V", "still not built") in rows

    pending.remove_row(key, path)
    rows = pending.read(path)
    assert key not in [k for k, _ in rows]
    assert len(rows) == len(before)


def test_set_row_on_new_file(tmp_path):
    path = tmp_path / "pending"
    pending.set_row("slate:liberty:sg13g2_dlhq_1/tt/present", "session failed", path)
    assert pending.read(path) == [("slate:liberty:sg13g2_dlhq_1/tt/present", "session failed")]
    pending.remove_row("slate:liberty:sg13g2_dlhq_1/tt/present", path)
    assert pending.read(path) == []
    pending.remove_row("slate:liberty:sg13g2_dlhq_1/tt/present", tmp_path / "none")
    assert not (tmp_path / "none").exists()
