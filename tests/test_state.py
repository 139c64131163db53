import dataclasses
import re
import shutil

import pytest

from slate import cells, kit
from slate.cells import Pin
from slate.errors import MeasureError, SessionError
from slate.measure import mpw, state
from slate.session import Session, parse_lines

CELL = cells.get("sg13g2_sdfbbp_1")
TT = kit.CORNERS["tt"]
VDD = 1.2
LABEL = "sg13g2_sdfbbp_1 at tt"


def collect(text):
    return state.collect(CELL, parse_lines(text), VDD, LABEL)


def pwl_points(script, pin):
    found = re.search(rf"alter @v{pin.lower()}\[pwl\] = \[ ([^\]]*) \]", script)
    assert found, f"no source for {pin}"
    # the breakpoint as the first try of the script sets it
    tlast = state.TSTOP - mpw.LAST_STEP
    values = [tlast if value == "$&tlast" else float(value) for value in found.group(1).split()]
    return list(zip(values[0::2], values[1::2]))


# level mapping

def test_tt_supply():
    assert TT.vdd == VDD


@pytest.mark.parametrize("value, expected", [(1.0801, "H"), (0.1199, "L"), (VDD, "H"), (0.0, "L")])
def test_level_past_each_limit(value, expected):
    assert state.level(value, TT.vdd, LABEL) == expected


@pytest.mark.parametrize("value", [1.0799, 0.1201, 0.6])
def test_level_between_limits_fails(value):
    with pytest.raises(MeasureError, match="within neither"):
        state.level(value, TT.vdd, LABEL)


# collecting both orders

def test_orders_that_agree():
    assert collect("slate state SET_B Q=1.2 Q_N=1e-7\nslate state RESET_B Q=1.19 Q_N=2e-7\n") == {"var1": "H", "var2": "L"}


def test_q_gives_var1_and_q_n_var2():
    assert collect("slate state SET_B Q=0.01 Q_N=1.2\nslate state RESET_B Q=0 Q_N=1.15\n") == {"var1": "L", "var2": "H"}


@pytest.mark.parametrize(
    "text",
    [
        "slate state SET_B Q=1.2 Q_N=0\nslate state RESET_B Q=0 Q_N=1.2\n",
        "slate state SET_B Q=0 Q_N=1.2\nslate state RESET_B Q=1.2 Q_N=0\n",
        "slate state SET_B Q=1.2 Q_N=0\nslate state RESET_B Q=1.2 Q_N=1.2\n",
        "slate state SET_B Q=1.2 Q_N=1.2\nslate state RESET_B Q=1.2 Q_N=0\n",
    ],
    ids=["swapped", "swapped-other-way", "q_n-differs-second", "q_n-differs-first"],
)
def test_orders_that_disagree_fail(text):
    with pytest.raises(MeasureError, match="depend on their order"):
        collect(text)


@pytest.mark.parametrize("present, missing", [("SET_B", "RESET_B"), ("RESET_B", "SET_B")])
def test_missing_order_fails(present, missing):
    with pytest.raises(MeasureError, match=f"with {missing} first"):
        collect(f"slate state {present} Q=1.2 Q_N=0\n")


def test_no_state_lines_fail():
    with pytest.raises(MeasureError, match="SET_B, RESET_B first"):
        collect("slate cap CLK rise=1e-15\nslate end\n")


def test_level_between_limits_in_a_line_fails():
    with pytest.raises(MeasureError, match="Q_N with RESET_B first"):
        collect("slate state SET_B Q=1.2 Q_N=0\nslate state RESET_B Q=1.2 Q_N=0.6\n")


@pytest.mark.parametrize(
    "line, error, message",
    [
        ("slate state SET_B Q=1.2", SessionError, "has no Q_N"),
        ("slate state SET_B Q_N=0", SessionError, "has no Q"),
        ("slate state SET_B Q=1.2V Q_N=0", SessionError, "garbled value Q=1.2V"),
        ("slate state SET_B Q= Q_N=0", SessionError, "garbled value Q="),
        ("slate state Q=1.2 Q_N=0", MeasureError, "names no asserted pin"),
        ("slate state CLK Q=1.2 Q_N=0", MeasureError, "names no asserted pin"),
    ],
    ids=["no-q_n", "no-q", "unit-on-value", "empty-value", "no-pin", "not-asserted-pin"],
)
def test_garbled_or_missing_field_fails(line, error, message):
    with pytest.raises(error, match=re.escape(message)):
        collect(f"{line}\nslate state RESET_B Q=1.2 Q_N=0\n")


# control-script block

@pytest.mark.parametrize("cell_name, pin", [("sg13g2_sdfbbp_1", "CLK"), ("sg13g2_sdfbbp_1", "D"), ("sg13g2_dfrbp_1", "RESET_B")])
def test_block_refuses_other_pins(cell_name, pin):
    with pytest.raises(MeasureError, match="not one of the pins asserted together"):
        state.block(cells.get(cell_name), TT, pin)


def test_block_refuses_input_without_rest_level():
    cell = dataclasses.replace(CELL, pins=CELL.pins + (Pin("nokit", "input"),))
    with pytest.raises(MeasureError, match="nokit has no rest level"):
        state.block(cell, TT, "SET_B")


@pytest.mark.parametrize("first, second", [("SET_B", "RESET_B"), ("RESET_B", "SET_B")])
def test_block_holds_both_pins_low(first, second):
    script = state.block(CELL, TT, first)
    assert "{{" not in script and "}}" not in script
    assert script.startswith(f"* SET_B and RESET_B asserted together, {first} first")
    assert f'echo "slate state {first} Q=$&level_q Q_N=$&level_q_n"' in script
    assert f"let tstop = {state.TSTOP:.6e} + tries * " in script
    assert "tran 5.000000e-12 $&tstop 0 5.000000e-12" in script

    # each pin starts high and ends low well before the stop time, the first one first
    falls = {}
    for pin in (first, second):
        points = pwl_points(script, pin)
        if pin == first:
            assert points.pop() == (pytest.approx(state.TSTOP - mpw.LAST_STEP), 0.0)
        assert points[0] == (0.0, pytest.approx(VDD))
        assert points[-1][1] == 0.0
        assert points[-1][0] < state.TSTOP / 2
        falls[pin] = points[-2][0]
    assert falls[first] == pytest.approx(state.ASSERT)
    assert falls[second] == pytest.approx(state.ASSERT + state.STAGGER)

    for pin in ("CLK", "D", "SCD", "SCE"):
        assert all(level == 0.0 for _, level in pwl_points(script, pin)), pin


# ngspice

# Hand check from the kit netlist (slate.kit.cell_netlist): SET_B low turns on
# XP20, which ties pre_q to VDD, and turns off XN19, the foot of both pull-down
# paths of pre_q (XN18 from the slave and XN20 from resetbb, the inverted
# RESET_B). So the SET_B pull-up on pre_q wins with no fight, Q_N (XP21/XN21 on
# pre_q) is low, and Q (through pre_qb, XP22/XN22 then XP23/XN23) is high.
def test_both_low_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so this check cannot run")
    netlist = kit.cell_netlist(CELL.name)
    for device in ("XP20 pre_q SET_B VDD VDD", "XN19 net11 SET_B VSS VSS", "XN18 pre_q DbbLatch2 net11", "XN20 pre_q resetbb net11"):
        assert device in netlist, device

    session = Session(CELL, TT, tmp_path / "run", round="state")
    session.blocks = [mpw.init_block(CELL, 0)] + [state.block(CELL, TT, first) for first in CELL.both_low]
    session.expected = 2
    session.prepare()
    lines = session.check(session.run())
    assert [line.words[0] for line in lines if line.kind == "state"] == ["SET_B", "RESET_B"]
    assert state.collect(CELL, lines, TT.vdd, LABEL) == {"var1": "H", "var2": "L"}
