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


# A D_hold_rise point of sg13g2_dlhq_1 whose check transient at its upper end
# aborts at the breakpoint 3.3 ps before its stop time, so the script runs it
# again with the stop time moved.
def test_aborted_setup_hold_transient_runs_again(tmp_path):
    from slate.measure import constraint

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so this check cannot run")
    cell, corner = cells.get("sg13g2_dlhq_1"), kit.CORNERS["tt"]
    bench = next(bench for bench in cell.constraints if bench.key == "D_hold_rise")
    seed = constraint.Seed(-2.34219e-10, 0, check=True, fallback=False)
    session = Session(cell, corner, tmp_path / "retry")
    session.blocks = [
        mpw.init_block(cell, 10, constraint.state_names(cell) + ["relaxed_r1", "c_x"]),
        constraint.relaxed_block(cell, corner, bench, 8.739e-10, 9.63e-11, "r1"),
        constraint.point_block(cell, corner, bench, 8.739e-10, 9.63e-11, seed, "r1", "c_x"),
    ]
    session.expected = 2
    session.prepare()
    log = session.run()
    lines = log.splitlines()
    aborted = next(number for number, text in enumerate(lines) if "timestep too small" in text.lower())
    following = next(text for text in lines[aborted:] if text.startswith("slate "))
    assert following.startswith("slate retry con D_hold_rise"), following
    checked = session.check(log)
    searches, _ = constraint.collect(checked, corner.vdd, "retry")
    assert [search.transients for search in searches] == [2]
    steps = [line for line in checked if line.kind == "step" and line.words[0] == "con"]
    assert all(float(line.fields["tend"]) == pytest.approx(float(line.fields["tstop"]), rel=1e-6) for line in steps)


ABORT = 'doAnalyses: TRAN:  Timestep too small; time = 8.2918e-09, timestep = 1.25e-23: trouble with node "vvss#branch"'


@pytest.mark.parametrize(
    "after, fatal",
    [
        ("slate retry con D_hold_rise d slew1=1e-10 tend=8.2918e-09 tstop=8.2951e-09", None),
        ("slate step con D_hold_rise d slew1=1e-10 tend=8.2918e-09 tstop=8.2951e-09", "timestep too small"),
        ("", "timestep too small"),
    ],
    ids=["retried", "judged", "last line"],
)
def test_abort_passes_only_before_a_retry(after, fatal):
    found = scan_fatal("\n".join([ABORT, "", "tran simulation(s) aborted", after]))
    if fatal is None:
        assert found is None
    else:
        assert found and fatal in found


def test_error_before_a_retry_is_still_fatal():
    found = scan_fatal("\n".join(["Error: no such vector tend", "slate retry con D_hold_rise d slew1=1e-10"]))
    assert found and "ngspice error" in found
