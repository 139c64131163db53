import json

import pytest

from slate import cli, summary
from slate import config as configs
from slate.measure import mpw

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
