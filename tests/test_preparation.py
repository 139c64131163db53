"""How long a bench prepares its state, as a second simulation.

The shorter preparation of a flip-flop setup or hold is searched against the
one it replaced, and a pulse width against a later pulse.

A flip-flop setup or hold bench now loads Q with a clock pulse from 0.05 to
0.35 ns, returns a hold's D at 0.45 ns and starts its judged edges at 0.75 ns.
Before, the pulse ran from 0.1 to 0.6 ns, D returned at 0.7 ns and the judged
edges started at 1 ns. Each point here is searched both ways, seeded at its
committed tt value, and the two must agree within the search's resolution: a
state that had not settled by the judged edges would move an offset by more.
"""

import dataclasses
from pathlib import Path

import pytest

from slate import cells
from slate.characterize import Worker
from slate.config import load
from slate.measure import constraint, mpw
from slate.measure.constraint import Seed
from slate.measure.constraint_tables import committed
from slate.session import number

ROOT = Path(__file__).resolve().parent.parent
SLEW = 0.0186e-9

# the old time of each preparing edge (ns)
OLD = {cells.OPEN: 0.1, cells.CLOSE: 0.6, cells.DATA: 0.7}


def prepared(cell, times, ready):
    """The flip-flop with every setup and hold bench's preparing edges moved to times[edge] and its judged edges from ready (ns)."""
    benches = tuple(
        dataclasses.replace(bench, states=tuple(dataclasses.replace(state, prepare=tuple((times[at], pin, level) for at, pin, level in state.prepare), ready=ready) for state in bench.states))
        for bench in cell.constraints
    )
    return dataclasses.replace(cell, constraints=benches)


def old_cell(cell):
    return prepared(cell, OLD, 1.0)


def test_old_cell_is_the_old_preparation():
    cell = old_cell(cells.get("sg13g2_dfrbp_1"))
    setup, hold = (next(bench for bench in cell.constraints if bench.key == key) for key in ("D_setup_fall", "D_hold_rise"))
    assert setup.states[0].prepare == ((0.1, "CLK", 1), (0.6, "CLK", 0)) and constraint.ready(setup) == 1e-9
    assert hold.states[0].prepare == ((0.1, "CLK", 1), (0.6, "CLK", 0), (0.7, "D", 0)) and constraint.ready(hold) == 1e-9
    # and the library's cell is prepared the new way
    new = next(bench for bench in cells.get("sg13g2_dfrbp_1").constraints if bench.key == "D_hold_rise")
    assert new.states[0].prepare == ((0.05, "CLK", 1), (0.35, "CLK", 0), (0.45, "D", 0))
    assert constraint.ready(new) == pytest.approx(0.75e-9, rel=1e-12)


def zero(tmp_path, name, cell, key, q=constraint.Q_LEAST):
    """The offset where the margin crosses zero, between a failing and a passing end q either side of the committed value (s).

    A push-out margin moves with the offset near the answer, so the line
    through the two ends places the answer much closer than a bracket of
    the search's resolution would.
    """
    bench = next(bench for bench in cell.constraints if bench.key == key)
    index_1, index_2, values = committed(ROOT / "lib" / "tt" / f"{cell.name}.lib", cells.get(cell.name), [key])[key]
    assert (index_1[0], index_2[0]) == pytest.approx((SLEW, SLEW))
    worker = Worker(load(ROOT / "configs" / "lib.toml"), "tt", cell.name, quiet=True, folder=tmp_path / name)
    worker.session.prepare()
    seed = Seed(values[0][0], q, check=True, fallback=False)
    worker.run_round(name, [], cpoints=[(bench, SLEW, SLEW, seed, "c_point")])
    low, high = [line for line in worker.lines if line.kind == "step" and line.words[:1] == ["con"]]
    (x_low, m_low), (x_high, m_high) = ((number(line, "offset"), number(line, "margin")) for line in (low, high))
    assert low.fields["verdict"] == "fail" and high.fields["verdict"] == "pass" and m_low < 0 < m_high
    assert x_high - x_low == pytest.approx(2 * q, rel=1e-3)
    return x_low - m_low * (x_high - x_low) / (m_high - m_low)


NOW = {}


def now(tmp_path_factory, key, q=constraint.Q_LEAST):
    """zero() of the library's own preparation, run once per table and bracket for this module."""
    if (key, q) not in NOW:
        NOW[key, q] = zero(tmp_path_factory.mktemp("now"), "now", cells.get("sg13g2_dfrbp_1"), key, q)
    return NOW[key, q]


# Every table of sg13g2_dfrbp_1 at its first point. Within half the search's
# resolution; the review of this change found D_setup_fall 0.19 ps lower than
# before, because a floating node of the master keeps the level that the
# shorter loading pulse left on it.
@pytest.mark.parametrize("key", ["D_setup_rise", "D_setup_fall", "D_hold_rise", "D_hold_fall"])
def test_setup_and_hold_agree_with_the_old_preparation(tmp_path, tmp_path_factory, monkeypatch, key):
    new = now(tmp_path_factory, key)
    old = old_cell(cells.get("sg13g2_dfrbp_1"))
    monkeypatch.setitem(cells.CELLS, "sg13g2_dfrbp_1", old)
    before = zero(tmp_path, "old", old, key)
    assert abs(new - before) <= constraint.RESOLUTION / 2, f"{key}: {new * 1e12:.3f} ps now, {before * 1e12:.3f} ps prepared as before"


# A clock that stays high longer, or a D that returned to its old value
# longer before the judged edges, still moves a setup or a hold: the master's
# floating node keeps the level that the loading pulse left, and the input
# stage is still settling 0.3 ns after D returned. Both stay strict expected
# failures, listed in signoff/pending (method:state_age).
@pytest.mark.xfail(strict=True, reason="listed miss method:state_age: a longer loading pulse moves D_setup_fall")
def test_setup_does_not_move_with_a_longer_loading_pulse(tmp_path, tmp_path_factory, monkeypatch):
    cell = cells.get("sg13g2_dfrbp_1")
    new = now(tmp_path_factory, "D_setup_fall")
    longer = prepared(cell, {cells.OPEN: cells.OPEN, cells.CLOSE: 1.35, cells.DATA: 1.45}, 1.75)
    monkeypatch.setitem(cells.CELLS, cell.name, longer)
    moved = zero(tmp_path, "longer", longer, "D_setup_fall")
    assert abs(moved - new) <= constraint.RESOLUTION / 2, f"{new * 1e12:.3f} ps now, {moved * 1e12:.3f} ps with CLK high 1.3 ns"


@pytest.mark.xfail(strict=True, reason="listed miss method:state_age: D returned earlier moves D_hold_rise")
def test_hold_does_not_move_with_d_back_earlier(tmp_path, tmp_path_factory, monkeypatch):
    cell = cells.get("sg13g2_dfrbp_1")
    new = now(tmp_path_factory, "D_hold_rise", q=2 * constraint.Q_LEAST)
    earlier = prepared(cell, {cells.OPEN: cells.OPEN, cells.CLOSE: cells.CLOSE, cells.DATA: cells.DATA}, 3.0)
    monkeypatch.setitem(cells.CELLS, cell.name, earlier)
    moved = zero(tmp_path, "earlier", earlier, "D_hold_rise", q=2 * constraint.Q_LEAST)
    assert abs(moved - new) <= constraint.RESOLUTION / 2, f"{new * 1e12:.3f} ps now, {moved * 1e12:.3f} ps with D back 2.55 ns ahead"


# The pulse-width benches keep their preparation, with the pulse at 2 ns. A
# state that had not settled by then would move a width when the pulse comes
# later. With CLK high since 0.1 ns, the sg13g2_dfrbp_1 RESET_B low state
# clk_high sets the written width at 0.0186 ns, and it is still moving at
# 2 ns: with the pulse at 4 ns the width came out 0.31 ps wider and the
# relaxed delay 12 ps longer, and at 8 ns 0.46 ps wider and 26 ps longer
# (scratch runs of 2026-12-21, not kept). This stays a strict expected
# failure, listed in signoff/pending (method:state_age).
@pytest.mark.xfail(strict=True, reason="listed miss method:state_age: the clk_high state of RESET_B low still moves at 2 ns")
def test_reset_width_does_not_move_with_a_later_pulse(tmp_path, monkeypatch):
    cell = cells.get("sg13g2_dfrbp_1")
    bench = next(bench for bench in cell.mpw if bench.key == "RESET_B_low")
    index, values = mpw.committed_tables(ROOT / "lib" / "tt" / f"{cell.name}.lib", cell)["RESET_B_low"]
    assert index[1] == pytest.approx(SLEW)

    def widths(name):
        worker = Worker(load(ROOT / "configs" / "lib.toml"), "tt", cell.name, quiet=True, folder=tmp_path / name)
        worker.session.prepare()
        own = next(each for each in worker.cell.mpw if each.key == "RESET_B_low")
        searches, _, _, _ = worker.run_round(name, [(own, SLEW, values[1])])
        return {search.variant: search.width for search in searches}

    now = widths("now")
    later = dataclasses.replace(cell, mpw=tuple(dataclasses.replace(each, variants=tuple(dataclasses.replace(variant, pulse_start=4.0) for variant in each.variants)) for each in cell.mpw))
    monkeypatch.setitem(cells.CELLS, cell.name, later)
    moved = widths("later")
    assert bench.variants[1].name == "clk_high" and set(now) == set(moved) == {"clk_low", "clk_high"}
    for variant in now:
        assert abs(moved[variant] - now[variant]) <= mpw.RESOLUTION * 1.001, f"{variant}: {now[variant] * 1e12:.2f} ps with the pulse at 2 ns, {moved[variant] * 1e12:.2f} ps at 4 ns"
