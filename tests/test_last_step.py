import shutil

import pytest

from slate import cells, kit
from slate.measure import mpw
from slate.session import Session, scan_fatal, spice_number

# A GATE pulse of sg13g2_dlhq_1 at tt whose transient stops at 13.327 ns, where
# ngspice 45's quiet steps of 10 ps end a few ulps short of the stop time.
STOP = 13.327e-9
GATE = "0 0 1e-10 0 1.2e-10 1.2 6e-10 1.2 6.2e-10 0 2e-9 0 2.031e-9 1.2 2.131e-9 1.2 2.162e-9 0"


def run(folder, last_step):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so this check cannot run")
    session = Session(cells.get("sg13g2_dlhq_1"), kit.CORNERS["tt"], folder)
    breakpoint = f" {spice_number(STOP - last_step)} 0" if last_step else ""
    session.blocks = [
        "alter @vd[pwl] = [ 0 0 1e-9 0 1.02e-9 1.2 ]",
        f"alter @vgate[pwl] = [ {GATE}{breakpoint} ]",
        f"tran {spice_number(mpw.MAX_STEP)} {spice_number(STOP)} 0 {spice_number(mpw.MAX_STEP)}",
        "let tend = time[length(time) - 1]",
        'echo "last time=$&tend"',
    ]
    session.prepare()
    return session.run()


def test_stop_time_on_the_step_grid_aborts(tmp_path):
    log = run(tmp_path / "plain", None)
    assert "timestep too small" in (scan_fatal(log) or "").lower()


def test_breakpoint_before_the_stop_time_completes(tmp_path):
    log = run(tmp_path / "breakpoint", mpw.LAST_STEP)
    assert scan_fatal(log) is None
    last = float(log.split("last time=")[1].split()[0])
    assert last == pytest.approx(STOP, rel=1e-9)


def test_state_block_sets_the_breakpoint():
    cell = cells.get("sg13g2_dlhq_1")
    bench = cell.mpw[0]
    text = mpw.state_block(cell, kit.CORNERS["tt"], bench, bench.variants[0], 0, 0.0186e-9)
    assert f"let tlast = tstop - {spice_number(mpw.LAST_STEP)}" in text
    assert "$&tc 0.000000e+00 $&tlast 0.000000e+00 ]" in text
    assert 0 < mpw.LAST_STEP < mpw.MAX_STEP
