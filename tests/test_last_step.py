import re
import shutil

import pytest

from slate import cells, kit
from slate.errors import SessionError
from slate.measure import capacitance, constraint, mpw, state
from slate.session import Session, number, scan_fatal, spice_number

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
    assert "let tlast = tstop - step_last" in text
    assert "$&tc 0.000000e+00 $&tlast 0.000000e+00 ]" in text
    assert "tran $&step_max $&tstop 0 $&step_max" in text
    assert 0 < mpw.LAST_STEP < mpw.MAX_STEP


# the session's maximum step and last step, both from its setting
@pytest.mark.parametrize("max_step", [1e-12, 5e-12, 10e-12, 100e-12])
def test_init_declares_the_steps(max_step):
    text = mpw.init_block(cells.get("sg13g2_dlhq_1"), 10, (), max_step)
    assert f"let step_max = {spice_number(max_step)}\n" in text
    assert f"let step_last = {spice_number(mpw.LAST_FRACTION * max_step)}\n" in text
    assert f"let step_short = {spice_number(mpw.LAST_FRACTION * max_step / 2)}\n" in text
    # an abort at the breakpoint ends further from the stop time than a whole transient may
    assert 0 < mpw.short(max_step) < mpw.LAST_FRACTION * max_step


# A D_hold_rise point of sg13g2_dlhq_1, the latch transparent from the
# operating point, whose check transient at its upper end aborts at the
# breakpoint 3.3 ps before its stop time under the 10 ps step, so the script
# runs it again with the stop time moved.
def test_aborted_setup_hold_transient_runs_again(tmp_path, monkeypatch):
    from slate.measure import constraint

    # the abort was captured under a window of 20 relaxed delays from the end of
    # the later ramp, and it depends on that exact stop time, so the script here
    # computes its stop as it did then
    monkeypatch.setattr(constraint, "SETTLE", 20)
    monkeypatch.setattr(constraint, "SETTLE_BAND", 20)
    monkeypatch.setattr(constraint, "LONG", 80)
    then = "      let tstop = tedge + stretch * window\n"

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so this check cannot run")
    cell, corner = cells.get("sg13g2_dlhq_1"), kit.CORNERS["tt"]
    bench = next(bench for bench in cells.latch_benches(cell.name, 0.0) if bench.key == "D_hold_rise")
    seed = constraint.Seed(-2.34219e-10, 0, check=True, fallback=False)
    session = Session(cell, corner, tmp_path / "retry")
    session.blocks = [
        mpw.init_block(cell, 10, constraint.state_names(cell) + ["relaxed_r1", "c_x"]),
        constraint.relaxed_block(cell, corner, bench, 8.739e-10, 9.63e-11, "r1"),
        constraint.point_block(cell, corner, bench, 8.739e-10, 9.63e-11, seed, "r1", "c_x"),
    ]
    now = "      let tstop = tmid + stretch * window\n"
    assert session.blocks[2].count(now) == 1
    session.blocks[2] = session.blocks[2].replace(now, then)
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
        ("slate retry cap CLK side=0 tend=8.2918e-09 tstop=8.2951e-09", None),
        ("slate step cap CLK side=0 tend=8.2918e-09 tstop=8.2951e-09", "timestep too small"),
        ("slate cap CLK side=0 rise=3.7e-15 fall=3.7e-15", "timestep too small"),
        ("slate retry state SET_B tend=8.2918e-09 tstop=8.2951e-09", None),
        ("slate step state SET_B tend=8.2918e-09 tstop=8.2951e-09", "timestep too small"),
        ("slate state SET_B Q=1.2 Q_N=0", "timestep too small"),
        ("slate retry mpw CLK high rise slew=1e-10 width=1e-10 tend=8.2918e-09 tstop=8.2951e-09 late=0.6 moving=0.6 reason=unsettled", "timestep too small"),
        ("slate retry con D_hold_rise d slew1=1e-10 tend=8.2918e-09 tstop=8.2951e-09 late=0.6 reason=unsettled", "timestep too small"),
    ],
    ids=["retried", "judged", "last line", "cap retried", "cap judged", "cap result", "state retried", "state judged", "state result", "pulse width unsettled", "setup hold unsettled"],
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


# capacitance and joint clear and preset

JOINT = cells.get("sg13g2_sdfbbp_1")
TT = kit.CORNERS["tt"]


def carries_the_retry_loop(text, kind, head):
    assert f"let tlast = tstop - {spice_number(mpw.LAST_STEP)}\n" in text
    assert f" + tries * {spice_number(constraint.RETRY_SHIFT)}\n" in text
    assert f"if tend lt tstop - {spice_number(mpw.short(mpw.MAX_STEP))}\n" in text
    assert f"if tries lt {constraint.RETRIES}\n" in text
    assert f'echo "slate retry {kind} {head} tend=$&tend tstop=$&tstop"' in text
    assert f'echo "slate step {kind} {head} tend=$&tend tstop=$&tstop"' in text
    assert re.findall(r"^\s*tran .*$", text, re.MULTILINE) == ["  tran 5.000000e-12 $&tstop 0 5.000000e-12"]
    assert text.count("$&tlast") == 1
    # the counters start again before the first transient; init declares them in the const plot
    assert text.index("let tries = 0") < text.index("while settled lt 0.5") < text.index("  tran ")
    declared = mpw.init_block(JOINT, 10)
    assert "let tries = 0\n" in declared and "let settled = 0\n" in declared


def test_capacitance_block_sets_the_breakpoint():
    mask, levels = capacitance.side_states(JOINT, "CLK")[5]
    text = capacitance.block(JOINT, TT, "CLK", mask, levels)
    carries_the_retry_loop(text, "cap", f"CLK side={mask}")
    t1, t3 = 0.5e-9, 0.5e-9 + capacitance.RAMP + capacitance.SETTLE
    tstop = t3 + capacitance.RAMP + capacitance.SETTLE
    assert f"let tstop = {spice_number(tstop)} + tries * " in text
    assert f"{spice_number(t3 + capacitance.RAMP)} 0 $&tlast 0 ]" in text
    # both windows as before, the second to the stop time of the transient that settled
    assert f"end\nmeas tran charge_rise integ i(vclk) from={spice_number(t1)} to={spice_number(t3)}\n" in text
    assert f"meas tran charge_fall integ i(vclk) from={spice_number(t3)} to=$&tstop\n" in text


@pytest.mark.parametrize("first", JOINT.both_low)
def test_joint_state_block_sets_the_breakpoint(first):
    text = state.block(JOINT, TT, first)
    carries_the_retry_loop(text, "state", first)
    assert f"let tstop = {spice_number(state.TSTOP)} + tries * " in text
    # the first pin's source, rewritten on every try
    sources = re.findall(rf"^\s*alter @v{first.lower()}\[pwl\] = .*$", text, re.MULTILINE)
    assert len(sources) == 1 and sources[0].startswith("  alter ") and sources[0].endswith(" $&tlast 0.000000e+00 ]")
    assert "end\nlet level_q = v(Q)[n-1]\n" in text


# Stop times found by a short run: the quiet 5 ps steps of the CLK capacitance
# block of sg13g2_sdfbbp_1 land a few ulps short of 6.0545 ns, and those of its
# joint clear and preset block short of 6.0525 ns, where ngspice 45 aborts.
CAP_ABORT = 6.0545e-9
STATE_ABORT = 6.0525e-9


def aborting_copy(text, tlast):
    """A deliberate change, for this test only: the block's first try runs its
    transient to tlast, which is placed on that step grid, so that ngspice aborts
    where a transient that aborts at its breakpoint ends. A stop time on the grid
    with no breakpoint aborts a few ulps short of tstop instead, which the script
    does not count as aborted, and the session check fails it."""
    run = "  tran 5.000000e-12 $&tstop 0 5.000000e-12\n"
    assert text.count(run) == 1
    first = "  let finish = tstop\n  if tries lt 0.5\n    let finish = tlast\n  end\n" + run.replace("$&tstop", "$&finish")
    text = text.replace(run, first)
    text, count = re.subn(r"let tstop = \S+ \+", f"let tstop = {spice_number(tlast + mpw.LAST_STEP)} +", text)
    assert count == 1
    return text


def run_retried(folder, blocks):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so this check cannot run")
    # init without the setup and hold names, as for a cell with no such points
    session = Session(JOINT, TT, folder)
    session.blocks = [mpw.init_block(JOINT, 0)] + blocks
    session.expected = len(blocks)
    session.prepare()
    log = session.run()
    lines = log.splitlines()
    aborts = [index for index, text in enumerate(lines) if "timestep too small" in text.lower()]
    following = [next(text for text in lines[index:] if text.startswith("slate ")) for index in aborts]
    return session, log, following


def test_aborted_capacitance_transient_runs_again(tmp_path):
    mask, levels = capacitance.side_states(JOINT, "CLK")[0]
    block = capacitance.block(JOINT, TT, "CLK", mask, levels)
    # the unchanged block runs first, so that the rerun is not in the first plot
    session, log, following = run_retried(tmp_path / "cap", [block, aborting_copy(block, CAP_ABORT)])
    assert [text.split(" tend=")[0] for text in following] == ["slate retry cap CLK side=0"], following
    lines = session.check(log)

    retries = [line for line in lines if line.kind == "retry"]
    assert len(retries) == 1 and number(retries[0], "tend") == pytest.approx(CAP_ABORT, rel=1e-6)
    steps = [line for line in lines if line.kind == "step"]
    assert number(steps[1], "tstop") == pytest.approx(CAP_ABORT + mpw.LAST_STEP + constraint.RETRY_SHIFT, rel=1e-6)
    assert all(number(line, "tend") == pytest.approx(number(line, "tstop"), rel=1e-6) for line in steps)

    # the rerun measures what the unchanged block does
    plain, rerun = [line for line in lines if line.kind == "cap"]
    for edge in ("rise", "fall"):
        assert number(rerun, edge) == pytest.approx(number(plain, edge), rel=1e-3)
    assert capacitance.collect(lines, "retry")["CLK"] == {"rise": number(plain, "rise"), "fall": max(number(plain, "fall"), number(rerun, "fall"))}
    assert sum(1 for line in lines if line.kind in ("cap", "retry")) == 3


def test_aborted_joint_state_transient_runs_again(tmp_path):
    blocks = [state.block(JOINT, TT, "RESET_B"), aborting_copy(state.block(JOINT, TT, "SET_B"), STATE_ABORT)]
    session, log, following = run_retried(tmp_path / "state", blocks)
    assert [text.split(" tend=")[0] for text in following] == ["slate retry state SET_B"], following
    lines = session.check(log)

    retries = [line for line in lines if line.kind == "retry"]
    assert len(retries) == 1 and number(retries[0], "tend") == pytest.approx(STATE_ABORT, rel=1e-6)
    assert [line.words for line in lines if line.kind == "state"] == [["RESET_B"], ["SET_B"]]
    assert state.collect(JOINT, lines, TT.vdd, "retry") == {"var1": "H", "var2": "L"}
    assert sum(1 for line in lines if line.kind in ("state", "retry")) == 3


# The script gives up after its last retry and prints the short transient's
# step line, which both the log scan and the tend check fail.
@pytest.mark.parametrize("kind, head, result", [("cap", "CLK side=0", "rise=3.7e-15 fall=3.7e-15"), ("state", "SET_B", "Q=1.2 Q_N=0")])
def test_abort_after_the_last_retry_fails_the_session(tmp_path, kind, head, result):
    log = []
    for tries in range(constraint.RETRIES + 1):
        stop = 8.2951e-09 + tries * constraint.RETRY_SHIFT
        log += [ABORT, "tran simulation(s) aborted"]
        log.append(f"slate {'retry' if tries < constraint.RETRIES else 'step'} {kind} {head} tend={stop - mpw.LAST_STEP:.6e} tstop={stop:.6e}")
    log += [f"slate {kind} {head} {result}", "slate end"]
    found = scan_fatal("\n".join(log))
    assert found and "timestep too small" in found and f"log line {3 * constraint.RETRIES + 1}:" in found

    session = Session(JOINT, TT, tmp_path / "session")
    quiet = "\n".join(text for text in log if text.startswith("slate "))
    with pytest.raises(SessionError, match="transient stopped at"):
        session.check(quiet)
    settled = quiet.replace(f"tend={8.2951e-09 + constraint.RETRIES * constraint.RETRY_SHIFT - mpw.LAST_STEP:.6e}", f"tend={8.2951e-09 + constraint.RETRIES * constraint.RETRY_SHIFT:.6e}")
    assert settled != quiet
    assert [line.kind for line in session.check(settled)] == ["retry"] * constraint.RETRIES + ["step", kind, "end"]
