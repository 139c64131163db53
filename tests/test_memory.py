import re
import shutil

import pytest

from slate import cells, kit
from slate.measure import capacitance, constraint, mpw, state
from slate.session import Session

TT = kit.CORNERS["tt"]
LATCH = cells.get("sg13g2_dlhq_1")
JOINT = cells.get("sg13g2_sdfbbp_1")


def plots_at_end(log):
    """The plots that ngspice lists after the script's last transient."""
    listed = log.split("List of plots available:")
    if len(listed) != 2:
        pytest.fail(f"expected one list of plots in the log, found {len(listed) - 1}")
    names = []
    for text in listed[1].splitlines()[1:]:
        if not text.strip():
            continue
        if text.startswith("slate ") or text.startswith("Note:"):
            break
        names.append(re.sub(r"^Current\s+", "", text.strip()).split()[0])
    return names


def run(folder, cell, blocks, expected):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so this check cannot run")
    session = Session(cell, TT, folder)
    session.blocks = blocks + ["setplot"]
    session.expected = expected
    session.prepare()
    log = session.run()
    lines = session.check(log)
    return log, lines


# Every kind of block destroys its transient's plot, so after any number of
# transients only the const plot is left.
def test_plots_do_not_pile_up(tmp_path):
    gate = LATCH.mpw[0]
    hold = next(bench for bench in LATCH.constraints if bench.key == "D_hold_fall")
    extra = constraint.state_names(LATCH) + ["relaxed_r1", "c_x"]
    mask, levels = capacitance.side_states(LATCH, "D")[0]
    blocks = [
        mpw.init_block(LATCH, 200, extra),
        capacitance.block(LATCH, TT, "D", mask, levels),
        mpw.point_block(LATCH, TT, gate, 0.0186e-9, None),
        constraint.relaxed_block(LATCH, TT, hold, 0.0186e-9, 0.0186e-9, "r1"),
        constraint.point_block(LATCH, TT, hold, 0.0186e-9, 0.0186e-9, constraint.Seed(None), "r1", "c_x"),
    ]
    log, lines = run(tmp_path / "latch", LATCH, blocks, 1 + len(gate.variants) + 1 + len(hold.states))
    transients = sum(1 for line in lines if line.kind in ("step", "retry"))
    assert transients >= 30
    assert plots_at_end(log) == ["const"]


def test_joint_state_plots_do_not_pile_up(tmp_path):
    blocks = [mpw.init_block(JOINT, 10)] + [state.block(JOINT, TT, first) for first in JOINT.both_low]
    log, lines = run(tmp_path / "joint", JOINT, blocks, len(JOINT.both_low))
    assert sum(1 for line in lines if line.kind == "step") == len(JOINT.both_low)
    assert plots_at_end(log) == ["const"]


# the same script with every destroy taken out, a deliberate change for this
# test only, keeps one plot a transient, so the count above sees them
def test_count_sees_plots_that_stay(tmp_path):
    mask, levels = capacitance.side_states(LATCH, "D")[0]
    blocks = [mpw.init_block(LATCH, 10), capacitance.block(LATCH, TT, "D", mask, levels), capacitance.block(LATCH, TT, "GATE", mask, levels)]
    blocks = [re.sub(r"^\s*destroy\s*$", "", block, flags=re.MULTILINE) for block in blocks]
    log, _ = run(tmp_path / "kept", LATCH, blocks, 2)
    assert sorted(plots_at_end(log)) == ["const", "tran1", "tran2"]


def test_session_saves_only_what_the_judges_read():
    text = mpw.init_block(JOINT, 10)
    assert "save v(Q) v(Q_N) i(vclk) i(vd) i(vreset_b) i(vscd) i(vsce) i(vset_b)\n" in text


def test_plot_list_missing_fails():
    with pytest.raises(pytest.fail.Exception, match="one list of plots"):
        plots_at_end("slate end\n")
