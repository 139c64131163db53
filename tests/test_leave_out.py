"""Tables that the unseen check finds over their bound are left out of the written library."""

import json

import pytest
from liberty.parser import parse_liberty

from slate import liberty, pending, unseen
from slate.config import Config
from slate.liberty import LibertyError
from slate.unseen import Point, Point2, worst

import test_liberty

RUN = test_liberty.RUN
PS = 1e-12


def outcome(rows, run=RUN):
    return {"cell": "sg13g2_dfrbp_1", "run": run, "rows": rows}


def setup_row(error):
    # the bound of a setup table is 5 ps, whatever its value
    points = [Point2(1e-10, 2e-10, 50 * PS + error, 50 * PS), Point2(3e-10, 1e-10, 60 * PS, 60 * PS)]
    table = {"key": "D_setup_rise", "pin": "D", "related": "CLK", "timing_type": "setup_rising", "edge": "rise"}
    return {"cell": "sg13g2_dfrbp_1", "table": table, "points": points, "worst": worst(points)}


def pulse_row(error):
    # 5% of 100 ps is the bound here
    points = [Point(1e-10, 100 * PS + error, 100 * PS)]
    return {"cell": "sg13g2_dfrbp_1", "table": {"pin": "CLK", "pulse": "low"}, "points": points, "worst": worst(points)}


@pytest.fixture
def rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("cell:sg13g2_inv_1  not built yet\narc:sg13g2_dfrbp_1/tt/CLK_low  left out of the library: an older miss\n")
    return path


def leave(tmp_path, rows, outcomes):
    config = Config(name="lib", corners=["tt"], cells=["sg13g2_dfrbp_1"])
    return unseen.leave_out(config, "tt", outcomes, root=tmp_path, rows=rows)


def test_miss_just_past_the_bound_is_left_out(tmp_path, rows):
    left = leave(tmp_path, rows, [outcome([setup_row(5.01 * PS), pulse_row(4.99 * PS)])])
    assert [(entry["table"], round(entry["error"] / PS, 2)) for entry in left] == [("D_setup_rise", 5.01)]
    recorded = json.loads((tmp_path / "build" / "results" / "lib" / "left_out_tt.json").read_text())
    assert recorded["tables"][0]["run"] == RUN
    listed = dict(pending.read(rows))
    assert "+5.01 ps against 5.00 ps" in listed["arc:sg13g2_dfrbp_1/tt/D_setup_rise"]
    # the pulse-width table now passes, so its old row goes
    assert "arc:sg13g2_dfrbp_1/tt/CLK_low" not in listed
    assert "cell:sg13g2_inv_1" in listed


def test_error_just_inside_the_bound_stays(tmp_path, rows):
    assert leave(tmp_path, rows, [outcome([setup_row(-4.99 * PS), pulse_row(-4.99 * PS)])]) == []


def test_pulse_width_miss_is_left_out_too(tmp_path, rows):
    left = leave(tmp_path, rows, [outcome([setup_row(0.0), pulse_row(-5.01 * PS)])])
    assert [entry["table"] for entry in left] == ["CLK_low"]
    assert not pending.gate_rows(pending.read(rows))


def written(tmp_path, left_out):
    test_liberty.save(tmp_path, test_liberty.flop_with_tables())
    if left_out is not None:
        (tmp_path / "results" / "lib" / "left_out_tt.json").write_text(json.dumps({"tables": left_out}))
    test_liberty.write(tmp_path, constraints={"sg13g2_dfrbp_1": ["D_setup_rise", "D_setup_fall", "D_hold_rise"]})
    cell = parse_liberty((tmp_path / "lib" / "tt" / "sg13g2_dfrbp_1.lib").read_text()).get_group("cell", "sg13g2_dfrbp_1")
    return cell


def kinds(cell):
    found = []
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for edge in ("rise_constraint", "fall_constraint"):
                if timing.get_groups(edge):
                    found.append((pin.args[0], str(timing["timing_type"]).strip('"'), edge))
    return found


def test_write_leaves_out_the_listed_tables(tmp_path):
    left = [{"cell": "sg13g2_dfrbp_1", "run": RUN, "table": "D_setup_fall"}, {"cell": "sg13g2_dfrbp_1", "run": RUN, "table": "CLK_low"}]
    cell = written(tmp_path, left)
    found = kinds(cell)
    assert ("D", "setup_rising", "rise_constraint") in found
    assert ("D", "setup_rising", "fall_constraint") not in found
    assert ("CLK", "min_pulse_width", "fall_constraint") not in found
    assert ("CLK", "min_pulse_width", "rise_constraint") in found


def test_write_without_a_list_keeps_every_table(tmp_path):
    assert ("D", "setup_rising", "fall_constraint") in kinds(written(tmp_path, None))


def test_list_of_another_run_is_refused(tmp_path):
    with pytest.raises(LibertyError, match="run the unseen check again"):
        written(tmp_path, [{"cell": "sg13g2_dfrbp_1", "run": "lib/tt 2026-12-01T00:00:00Z", "table": "D_setup_fall"}])


def test_garbled_list_is_refused(tmp_path):
    with pytest.raises(LibertyError, match="not a list of tables left out"):
        written(tmp_path, [{"cell": "sg13g2_dfrbp_1"}])


def test_cells_not_checked_keep_their_entries(tmp_path, rows):
    path = tmp_path / "build" / "results" / "lib" / "left_out_tt.json"
    path.parent.mkdir(parents=True)
    other = {"cell": "sg13g2_dlhq_1", "run": RUN, "table": "D_setup_fall", "error": 6e-12, "bound": 5e-12}
    path.write_text(json.dumps({"tables": [other, {**other, "cell": "sg13g2_dfrbp_1", "table": "D_hold_fall"}]}))
    leave(tmp_path, rows, [outcome([setup_row(5.01 * PS)])])
    tables = json.loads(path.read_text())["tables"]
    assert [(entry["cell"], entry["table"]) for entry in tables] == [("sg13g2_dlhq_1", "D_setup_fall"), ("sg13g2_dfrbp_1", "D_setup_rise")]


def test_garbled_list_on_disk_fails(tmp_path, rows):
    path = tmp_path / "build" / "results" / "lib" / "left_out_tt.json"
    path.parent.mkdir(parents=True)
    path.write_text("{")
    with pytest.raises(unseen.SlateError, match="not a list of tables left out"):
        leave(tmp_path, rows, [outcome([setup_row(0.0)])])
