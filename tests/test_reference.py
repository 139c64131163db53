import shutil

import pytest

from slate import config as configs
from slate import study
from slate.characterize import ROOT

NS = 1e-9
LIB = configs.load(ROOT / "configs" / "lib.toml")
PRICED = configs.load(ROOT / "configs" / "sample.toml").budget["reference"]["transients"]

# Two points of the convergence study at the first slews, where the
# reference's 1 ps step stays cheap (its transients are priced in the tests'
# line of the budget).
POINTS = [
    study.Point("sg13g2_dfrbp_1", "D_setup_rise", study.FIRST_CON, study.FIRST_CON),
    study.Point("sg13g2_dlhq_1", "D_setup_fall", study.FIRST_CON, study.FIRST_CON),
]

RAN = []


@pytest.mark.parametrize("point", POINTS, ids=lambda point: f"{point.cell} {point.key}")
def test_setting_agrees_with_the_reference(tmp_path, point):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so this check cannot run")
    seeded = study.seeds([point], ROOT / "lib")
    values = {}
    for setting in (configs.REFERENCE, LIB.setting):
        outcome = study.run_group(setting, point.group, [point], seeded, root=tmp_path, sweep=False)
        values[setting] = outcome["values"][point]
        RAN.append(sum(detail["transients"] for detail in outcome["rounds"]))
    error = values[LIB.setting] - values[configs.REFERENCE]
    assert abs(error) <= study.AGREEMENT, f"{point.name}: {LIB.setting.label} is {error * 1e12:+.2f} ps from the reference"


# the count that the budget prices these tests at holds what they ran
def test_reference_transients_within_their_price():
    if len(RAN) != 2 * len(POINTS):
        pytest.fail(f"the reference cases ran {len(RAN) // 2} of {len(POINTS)} points, so their transients cannot be counted")
    assert sum(RAN) <= PRICED, f"the reference cases ran {sum(RAN)} transients, priced at {PRICED}"
