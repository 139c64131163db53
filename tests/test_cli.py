import json
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from slate import cli, liberty, summary
from slate import config as configs
from slate.measure import mpw

import test_liberty

from lib_setting import SETTING

NS = 1e-9
PS = 1e-12
CELL = "sg13g2_dlhq_1"


def results(delay, first_limited=False):
    index = [0.005 * NS, 0.0186 * NS]
    return {
        "run": "case/tt 2026-12-20T04:00:00Z",
        "cell": CELL,
        "mpw": [
            {
                "pin": "GATE",
                "pulse": "high",
                "index": index,
                "values": [70 * PS, 72 * PS],
                "edge_limited": [first_limited, False],
                "variants": {"rise": [70 * PS, 72 * PS], "fall": [60 * PS, 61 * PS]},
                "delays": {"rise": [delay, 150 * PS], "fall": [150 * PS, 150 * PS]},
                "seeds": [None, 70 * PS],
                "fallbacks": [False, False],
                "transients": 20,
            }
        ],
        "sessions": [{"rounds": 1, "transients": 20, "core_seconds": 10.0, "round_detail": []}],
    }


def run(tmp_path, data):
    path = tmp_path / "build" / "results" / "case" / "tt" / f"{CELL}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    config = configs.Config(name="case", corners=["tt"], cells=[CELL], mpw_grid=[0.005 * NS, 0.0186 * NS])
    return summary.main(config, root=tmp_path)


# the relaxed delay must stay under the seeded window's guess

def test_delay_just_under_the_guess_passes(tmp_path):
    assert run(tmp_path, results(mpw.delay_guess(0.005 * NS) * 0.999)) == 0
    report = (tmp_path / "reports" / "characterize_case_tt.md").read_text()
    assert "| 1.00 |" in report


def test_sample_reports_stay_under_build(tmp_path):
    # a configuration that re-measures a committed library is a check of it
    path = tmp_path / "build" / "results" / "case" / "tt" / f"{CELL}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(results(mpw.delay_guess(0.005 * NS) * 0.999)))
    config = configs.Config(name="case", corners=["tt"], cells=[CELL], grid_from="lib")
    assert summary.main(config, root=tmp_path) == 0
    assert (tmp_path / "build" / "reports" / "characterize_case_tt.md").is_file()
    assert not (tmp_path / "reports").exists()


def test_delay_at_the_guess_fails(tmp_path, capsys):
    assert run(tmp_path, results(mpw.delay_guess(0.005 * NS))) == 1
    assert "reaches the seeded window's guess: sg13g2_dlhq_1 GATE high (1.00)" in capsys.readouterr().err


# the first point must be limited by the cell

def test_edge_limited_first_point_fails(tmp_path, capsys):
    assert run(tmp_path, results(150 * PS, first_limited=True)) == 1
    assert "the first point is edge-limited: sg13g2_dlhq_1 GATE high at 0.005 ns" in capsys.readouterr().err


def test_missing_results_fail(tmp_path):
    config = configs.Config(name="case", corners=["tt"], cells=[CELL], mpw_grid=[0.005 * NS])
    with pytest.raises(Exception, match="no results for sg13g2_dlhq_1 at tt"):
        summary.main(config, root=tmp_path)


# install takes whole corners only

@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--corners", "ss"], "runs 2 of its 6 cells at ss"),
        ([], "runs 2 of its 6 cells at ss"),
        (["--corners", "nokit"], "nokit is not a corner"),
        (["--cells", CELL], "--cells is not allowed"),
    ],
    ids=["narrowed corner", "every corner", "unknown corner", "cells"],
)
def test_install_refused(arguments, message, capsys):
    assert cli.main(["install", "--config", "configs/sample.toml", *arguments]) == 1
    assert message in capsys.readouterr().err


def test_write_refuses_cells_and_unknown_corners(capsys):
    assert cli.main(["write", "--config", "configs/sample.toml", "--cells", CELL]) == 1
    assert "--cells is not allowed" in capsys.readouterr().err
    assert cli.main(["write", "--config", "configs/sample.toml", "--corners", "nokit"]) == 1
    assert "nokit is not a corner" in capsys.readouterr().err


# the pool takes the cores this process may use, not the machine's

def test_cores_follow_the_affinity(monkeypatch):
    monkeypatch.setattr(cli.os, "sched_getaffinity", lambda pid: {0, 1}, raising=False)
    monkeypatch.setattr(cli.os, "cpu_count", lambda: 8)
    assert cli.cores() == 2


def test_cores_without_affinity(monkeypatch):
    monkeypatch.delattr(cli.os, "sched_getaffinity", raising=False)
    monkeypatch.setattr(cli.os, "cpu_count", lambda: None)
    assert cli.cores() == 1


# the sample library: CI writes it from the sample's results, make lib from the full results

SAMPLE_CONFIG = """name = "{name}"
corners = ["tt", "ss"]
cells = ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"]
cells_at = {{ ss = ["sg13g2_dfrbp_1"] }}
grid_from = "lib"

[constraints.tt]
sg13g2_dfrbp_1 = [{keys}]
""" + SETTING.replace("{", "{{").replace("}", "}}")


def latch_tables():
    data = test_liberty.latch()
    data["constraints"] = [test_liberty.setup_hold("D_setup_fall", "setup_falling", "fall", [[4e-11, 5e-11, 7e-11], [9e-11, 1e-10, 1.3e-10]], "GATE")]
    return data


def project(tmp_path, monkeypatch, keys='"D_setup_rise", "D_hold_rise"', name="sample", source="lib"):
    """A project root in tmp_path with full results of two cells at tt and one at ss, and a sample configuration."""
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(liberty, "BUILD", tmp_path / "build")
    config = tmp_path / "configs" / f"{name}.toml"
    config.parent.mkdir(parents=True)
    config.write_text(SAMPLE_CONFIG.format(name=name, keys=keys))
    results = {
        ("tt", "sg13g2_dfrbp_1"): test_liberty.flop_with_tables(),
        ("tt", "sg13g2_dlhq_1"): latch_tables(),
        ("ss", "sg13g2_dfrbp_1"): test_liberty.flop("ss", 1.08, 125.0),
    }
    paths = {}
    for (corner, cell), data in results.items():
        data["config"] = source
        path = tmp_path / "build" / "results" / source / corner / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data))
        paths[(corner, cell)] = path
    return config, paths


def sample_lib(config):
    return cli.main(["sample-lib", "--config", str(config), "--results", "lib"])


def files(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


SAMPLED = ["slate_sg13g2_ss.lib", "slate_sg13g2_tt.lib", "ss/sg13g2_dfrbp_1.lib", "tt/sg13g2_dfrbp_1.lib", "tt/sg13g2_dlhq_1.lib"]


def test_sample_lib_installs_the_subset(tmp_path, monkeypatch):
    config, _ = project(tmp_path, monkeypatch)
    assert sample_lib(config) == 0
    assert files(tmp_path / "lib" / "sample") == SAMPLED
    assert files(tmp_path / "build" / "subset" / "sample-of-lib") == SAMPLED
    for name in SAMPLED:
        assert (tmp_path / "lib" / "sample" / name).read_text() == (tmp_path / "build" / "subset" / "sample-of-lib" / name).read_text()

    # the flop keeps the two named tables, the latch none, and the banner names the full results
    text = (tmp_path / "lib" / "sample" / "tt" / "sg13g2_dfrbp_1.lib").read_text()
    assert "from results of config lib, corner tt" in text.splitlines()[0]
    cell = parse_liberty(text).get_group("cell", "sg13g2_dfrbp_1")
    timing = test_liberty.pin_of(cell, "D").get_groups("timing")
    kinds = [(str(group["timing_type"]), [table.group_name for table in group.groups]) for group in timing]
    assert kinds == [("setup_rising", ["rise_constraint"]), ("hold_rising", ["rise_constraint"])]
    latch = parse_liberty((tmp_path / "lib" / "sample" / "tt" / "sg13g2_dlhq_1.lib").read_text()).get_group("cell", "sg13g2_dlhq_1")
    assert test_liberty.pin_of(latch, "D").get_groups("timing") == []


def test_sample_lib_values_equal_the_full_library(tmp_path, monkeypatch):
    config, _ = project(tmp_path, monkeypatch)
    assert sample_lib(config) == 0
    full = liberty.write("lib", "tt", results_dir=tmp_path / "build" / "results", out_dir=tmp_path / "build" / "lib")
    full_text = full[0].read_text()
    assert full[0].name == "sg13g2_dfrbp_1.lib"
    # the full fragment less its one unnamed table, D_setup_fall
    start = full_text.index("        fall_constraint (constraint_template) {")
    end = full_text.index("        }\n", start) + len("        }\n")
    assert (tmp_path / "lib" / "sample" / "tt" / "sg13g2_dfrbp_1.lib").read_text() == full_text[:start] + full_text[end:]


def test_sample_lib_drops_what_the_sample_no_longer_names(tmp_path, monkeypatch):
    config, _ = project(tmp_path, monkeypatch)
    stale = ["ff/sg13g2_dfrbp_1.lib", "slate_sg13g2_ff.lib", "tt/sg13g2_dllrq_1.lib", "ss/sg13g2_dlhq_1.lib"]
    for name in stale + ["tt/sg13g2_dfrbp_1.lib"]:
        (tmp_path / "lib" / "sample" / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / "lib" / "sample" / name).write_text("old\n")
    assert sample_lib(config) == 0
    assert files(tmp_path / "lib" / "sample") == SAMPLED
    assert not (tmp_path / "lib" / "sample" / "ff").exists()
    assert (tmp_path / "lib" / "sample" / "tt" / "sg13g2_dfrbp_1.lib").read_text() != "old\n"


# a tt-only run of make lib refreshes the sample's tt files and leaves ss as committed
def test_sample_lib_corners_keeps_the_other_corners(tmp_path, monkeypatch):
    config, paths = project(tmp_path, monkeypatch)
    kept = {"ss/sg13g2_dfrbp_1.lib": "ss committed\n", "slate_sg13g2_ss.lib": "ss library committed\n", "tt/sg13g2_dllrq_1.lib": "stale\n"}
    for name, text in kept.items():
        (tmp_path / "lib" / "sample" / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / "lib" / "sample" / name).write_text(text)
    paths[("ss", "sg13g2_dfrbp_1")].unlink()
    assert cli.main(["sample-lib", "--config", str(config), "--results", "lib", "--corners", "tt"]) == 0
    assert files(tmp_path / "lib" / "sample") == SAMPLED
    assert (tmp_path / "lib" / "sample" / "ss" / "sg13g2_dfrbp_1.lib").read_text() == "ss committed\n"
    assert (tmp_path / "lib" / "sample" / "slate_sg13g2_ss.lib").read_text() == "ss library committed\n"
    assert files(tmp_path / "build" / "subset" / "sample-of-lib") == ["slate_sg13g2_tt.lib", "tt/sg13g2_dfrbp_1.lib", "tt/sg13g2_dlhq_1.lib"]


def test_sample_lib_refuses_a_corner_the_sample_lacks(tmp_path, monkeypatch, capsys):
    config, _ = project(tmp_path, monkeypatch)
    before = old_sample(tmp_path)
    assert cli.main(["sample-lib", "--config", str(config), "--results", "lib", "--corners", "ff"]) == 1
    assert "samples no corner ff; its corners are tt, ss" in capsys.readouterr().err
    assert files(tmp_path / "lib" / "sample") == before


@pytest.mark.parametrize("name, corner", [("tt/sg13g2_dfrbp_1.lib", "tt"), ("slate_sg13g2_ss.lib", "ss"), ("ff/x.lib", "ff")])
def test_corner_of(name, corner):
    assert cli.corner_of(Path(name)) == corner


def old_sample(tmp_path):
    folder = tmp_path / "lib" / "sample" / "tt"
    folder.mkdir(parents=True)
    (folder / "sg13g2_dfrbp_1.lib").write_text("committed\n")
    return files(tmp_path / "lib" / "sample")


def test_sample_lib_missing_results_leave_lib_untouched(tmp_path, monkeypatch, capsys):
    config, paths = project(tmp_path, monkeypatch)
    before = old_sample(tmp_path)
    paths[("ss", "sg13g2_dfrbp_1")].unlink()
    assert sample_lib(config) == 1
    assert "lib/sample left untouched, no results file build/results/lib/ss/sg13g2_dfrbp_1.json" in capsys.readouterr().err
    assert files(tmp_path / "lib" / "sample") == before
    assert (tmp_path / "lib" / "sample" / "tt" / "sg13g2_dfrbp_1.lib").read_text() == "committed\n"


def test_sample_lib_results_without_a_named_table_fail(tmp_path, monkeypatch, capsys):
    config, paths = project(tmp_path, monkeypatch, keys='"D_setup_rise", "D_hold_fall"')
    before = old_sample(tmp_path)
    assert sample_lib(config) == 1
    error = capsys.readouterr().err
    assert "lib/sample left untouched" in error
    assert f"{paths[('tt', 'sg13g2_dfrbp_1')]}: no setup or hold table D_hold_fall, which {config} names for sg13g2_dfrbp_1 at tt" in error
    assert files(tmp_path / "lib" / "sample") == before


def test_sample_lib_garbled_results_fail(tmp_path, monkeypatch, capsys):
    config, paths = project(tmp_path, monkeypatch)
    before = old_sample(tmp_path)
    path = paths[("ss", "sg13g2_dfrbp_1")]
    path.write_text(path.read_text()[:300])
    assert sample_lib(config) == 1
    assert f"{path}: not a readable results file" in capsys.readouterr().err
    assert files(tmp_path / "lib" / "sample") == before


def test_sample_lib_unknown_table_key_fails(tmp_path, monkeypatch, capsys):
    config, _ = project(tmp_path, monkeypatch, keys='"D_setup_rise", "D_setup_sideways"')
    before = old_sample(tmp_path)
    assert sample_lib(config) == 1
    assert "constraints.tt.sg13g2_dfrbp_1 must list some of D_setup_rise" in capsys.readouterr().err
    assert files(tmp_path / "lib" / "sample") == before


@pytest.mark.parametrize("name, source", [("lib", "lib"), ("sample", "sample")], ids=["full library", "own results"])
def test_sample_lib_refuses_its_own_results(tmp_path, monkeypatch, capsys, name, source):
    config, _ = project(tmp_path, monkeypatch, name=name, source=source)
    assert cli.main(["sample-lib", "--config", str(config), "--results", source]) == 1
    assert "from the results of another configuration" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_write_puts_the_sample_under_its_own_folder(tmp_path, monkeypatch):
    config, _ = project(tmp_path, monkeypatch, source="sample")
    assert cli.main(["write", "--config", str(config)]) == 0
    assert files(tmp_path / "build" / "lib") == [f"sample/{name}" for name in SAMPLED]


def test_write_keeps_the_full_library_in_build_lib(tmp_path, monkeypatch):
    config, _ = project(tmp_path, monkeypatch, name="lib", source="lib")
    assert cli.main(["write", "--config", str(config)]) == 0
    assert files(tmp_path / "build" / "lib") == SAMPLED


def test_write_of_results_without_a_named_table_fails(tmp_path, monkeypatch, capsys):
    config, paths = project(tmp_path, monkeypatch, keys='"D_hold_fall"', source="sample")
    assert cli.main(["write", "--config", str(config)]) == 1
    assert f"{paths[('tt', 'sg13g2_dfrbp_1')]}: no setup or hold table D_hold_fall, which {config} names" in capsys.readouterr().err


# signoff/sample.toml against configs/sample.toml

def test_signoff_sample_compares_every_sampled_file():
    root = Path(__file__).resolve().parent.parent
    signoff = tomllib.loads((root / "signoff" / "sample.toml").read_text())
    config = configs.load(root / "configs" / "sample.toml")
    built = liberty.library_folder(config.name, root / "build" / "lib").relative_to(root)
    committed = liberty.library_folder(config.name, root / "lib").relative_to(root)
    names = [f"{corner}/{cell}.lib" for corner, cell in config.sessions] + [f"slate_sg13g2_{corner}.lib" for corner in config.corners]
    pairs = sorted((entry["committed"], entry["built"]) for entry in signoff["rebuilt"])
    assert pairs == sorted((f"{committed}/{name}", f"{built}/{name}") for name in names)
    assert [corner["lib"] for corner in signoff["corner"]] == [[f"{built}/slate_sg13g2_tt.lib"]]
    assert sorted(signoff["library"]["cells"]) == sorted(config.cells_of("tt"))
    for fault in signoff["fault"]:
        assert fault["build"] == "PYTHONPATH=. .venv/bin/python -m slate write --config configs/sample.toml"
    slate = tomllib.loads((root / "signoff" / "slate.toml").read_text())
    assert "rebuilt" not in slate and "fault" not in slate


# a table still missing a midpoint after its last addition fails its session

def test_constraint_refinement_miss_fails_the_session(tmp_path, monkeypatch, capsys):
    miss = {"axis": 2, "slew": 0.0576 * NS, "at": [0.0186 * NS], "bound": 2.5 * PS}
    found = {"mpw": [], "constraints": [{"key": "D_setup_fall", "refinement_misses": [miss]}], "sessions": [{}]}
    failures = []

    class Worker:
        def __init__(self, config, corner, cell, tally=None):
            self.grid_planned = 0

        def grid_points(self):
            return 1

        def run(self):
            return found

    monkeypatch.setattr(cli, "Worker", Worker)
    monkeypatch.setattr(cli, "write_failure", lambda *args: failures.append(args))
    monkeypatch.setattr(cli, "write_results", lambda results: pytest.fail("results of a failed session were written"))
    status = cli.main(["characterize", "--config", "configs/sample.toml", "--cells", CELL, "--corners", "tt", "--jobs", "1"])
    assert status == 1
    assert failures and "D_setup_fall misses the midpoint 0.0576 ns of axis 2" in failures[0][3]
    assert "refinement ran out of additions" in capsys.readouterr().err


def test_summary_takes_corners(tmp_path, capsys):
    assert cli.main(["summary", "--config", "configs/sample.toml", "--corners", "nokit"]) == 1
    assert "nokit is not a corner" in capsys.readouterr().err
