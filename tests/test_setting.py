import json

import pytest

from slate import config
from slate.errors import SlateError

GOOD = {"method": "trap", "reltol": 1e-4, "trtol": 1, "max_step_ps": 50}


# reading a setting

def test_setting_read():
    setting = config.Setting.read(GOOD, "case")
    assert setting.options == "method=trap reltol=0.0001 trtol=1"
    assert setting.max_step == pytest.approx(50e-12)
    assert setting.label == "method=trap reltol=0.0001 trtol=1 max_step=50ps"


@pytest.mark.parametrize(
    "change, message",
    [
        ({"method": "nokit"}, "method must be one of trap, gear"),
        ({"reltol": 1.01e-2}, "reltol must be a number from 1e-07 to 0.01"),
        ({"reltol": 0.99e-7}, "reltol must be a number"),
        ({"trtol": True}, "trtol must be a number"),
        ({"max_step_ps": 0.099}, "max_step_ps must be a number from 0.1 to 1000"),
        ({"max_step_ps": 1001}, "max_step_ps must be a number"),
        ({"max_step_ps": "50"}, "max_step_ps must be a number"),
        ({"max_step_ps": float("nan")}, "max_step_ps must be a number"),
    ],
)
def test_setting_refused(change, message):
    with pytest.raises(SlateError, match=message):
        config.Setting.read({**GOOD, **change}, "case")


@pytest.mark.parametrize("table", [{k: v for k, v in GOOD.items() if k != "trtol"}, {**GOOD, "tmax": 1}, "trap"])
def test_setting_keys_refused(table):
    with pytest.raises(SlateError, match="exactly method, reltol, trtol and max_step_ps"):
        config.Setting.read(table, "case")


def test_setting_at_the_limits():
    edge = config.Setting.read({"method": "gear", "reltol": 1e-2, "trtol": 0.1, "max_step_ps": 1000}, "case")
    assert edge.max_step == pytest.approx(1e-9)


# a configuration must carry a setting

CONFIG = """name = "small"
corners = ["tt"]
cells = ["sg13g2_dlhq_1"]

[grid]
mpw_ns = [0.0966, 2.5074]
"""


def test_configuration_without_a_setting(tmp_path):
    path = tmp_path / "small.toml"
    path.write_text(CONFIG)
    with pytest.raises(SlateError, match=r"missing \[setting\]"):
        config.load(path)


def study_file(tmp_path, rows):
    path = tmp_path / "study.json"
    path.write_text(json.dumps({"generator": "slate study 0.1.0", "agreement_ps": 0.5, "settings": rows}))
    return path


SEVEN = config.Setting("trap", 1e-4, 1.0, 7e-12)


def test_configuration_with_a_setting(tmp_path):
    path = tmp_path / "small.toml"
    path.write_text(CONFIG + '\n[setting]\nmethod = "trap"\nreltol = 1e-4\ntrtol = 1\nmax_step_ps = 7\n')
    study = study_file(tmp_path, [{"setting": SEVEN.label, "passed": True}])
    loaded = config.load(path, study)
    assert loaded.setting == SEVEN


# a setting that the convergence study did not pass is refused (DR-19)

@pytest.mark.parametrize(
    "rows, message",
    [
        ([], "was not run by the convergence study"),
        ([{"setting": config.Setting("trap", 1e-4, 1.0, 7.1e-12).label, "passed": True}], "was not run by the convergence study"),
        ([{"setting": SEVEN.label, "passed": False}], "failed the convergence study"),
    ],
    ids=["no settings", "another step", "failed"],
)
def test_unstudied_setting_refused(tmp_path, rows, message):
    path = tmp_path / "small.toml"
    path.write_text(CONFIG + '\n[setting]\nmethod = "trap"\nreltol = 1e-4\ntrtol = 1\nmax_step_ps = 7\n')
    with pytest.raises(SlateError, match=message):
        config.load(path, study_file(tmp_path, rows))


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "report .* is missing"),
        ("{", "garbled convergence study report"),
        ('{"generator": "slate study 0.1.0"}', "garbled convergence study report"),
        ('{"settings": [{"setting": "x"}]}', "garbled convergence study report"),
        ('{"settings": [{"setting": "method=trap reltol=0.0001 trtol=1 max_step=7ps", "passed": "yes"}]}', "passed is not true or false"),
    ],
    ids=["missing", "cut short", "no settings", "no passed", "passed garbled"],
)
def test_study_report_missing_or_garbled(tmp_path, text, message):
    path = tmp_path / "small.toml"
    path.write_text(CONFIG + '\n[setting]\nmethod = "trap"\nreltol = 1e-4\ntrtol = 1\nmax_step_ps = 7\n')
    study = tmp_path / "study.json"
    if text is not None:
        study.write_text(text)
    with pytest.raises(SlateError, match=message):
        config.load(path, study)


def test_configurations_take_the_studied_setting():
    chosen = config.Setting("trap", 1e-3, 7.0, 5e-12)
    rows = {row["setting"]: row for row in json.loads(config.STUDY.read_text())["settings"]}
    assert rows[chosen.label]["passed"] and not rows[config.FIXED_10PS.label]["passed"]
    for name in ("lib", "sample"):
        assert config.load(config.Path(__file__).resolve().parent.parent / "configs" / f"{name}.toml").setting == chosen
