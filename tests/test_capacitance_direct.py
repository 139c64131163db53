from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from slate import cells, kit
from slate.measure import capacitance
from slate.session import Session, render, spice_number

from direct import ngspice, run_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "capacitance_direct.cir"
LIBRARY = ROOT / "lib" / "tt" / "sg13g2_dfrbp_1.lib"
CELL = "sg13g2_dfrbp_1"
VDD = kit.CORNERS["tt"].vdd
TOLERANCE = 0.05

# step through the series resistor, each edge held as long as the block holds it
RESISTANCE = 1e3
EDGE = 1e-12
RISE = 0.2e-9
HOLD = 2e-9

# An edge counts as settled when the last quarter of its window carries less
# than 1% of its charge. Most edges leave only gate leakage there (a few 1e-6),
# but D rising with RESET_B low keeps losing about 0.2% per quarter, because
# the node between the two NMOS under Db creeps up below threshold.
SETTLED = 1e-2



def written_capacitance(path, cell_name, pin):
    """rise_capacitance, fall_capacitance and capacitance of one pin of a library (F)."""
    path = Path(path)
    if not path.is_file():
        pytest.fail(f"{path} is missing; install the lib configuration first")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        pytest.fail(f"garbled library {path}: {str(error).splitlines()[0]}")

    units = library.get_attributes("capacitive_load_unit")
    unit = [str(value).strip('"').lower() for value in units[0]] if units else []
    if len(unit) != 2 or unit[1] not in ("ff", "pf") or unit[0] not in ("1", "1.0"):
        pytest.fail(f"{path}: capacitive_load_unit {unit} is neither (1, ff) nor (1, pf)")
    scale = kit.capacitance_scale({"capacitive_load_unit": unit})

    found = [group for group in library.get_groups("cell") if str(group.args[0]) == cell_name]
    if len(found) != 1:
        pytest.fail(f"{path} holds {len(found)} cells named {cell_name}")
    pins = [group for group in found[0].get_groups("pin") if str(group.args[0]) == pin]
    if len(pins) != 1:
        pytest.fail(f"{path}: {cell_name} has no pin {pin}")

    values = {}
    for key, attribute in (("rise", "rise_capacitance"), ("fall", "fall_capacitance"), ("both", "capacitance")):
        raw = pins[0][attribute]
        try:
            value = float(raw) * scale
        except (TypeError, ValueError):
            pytest.fail(f"{path}: {cell_name} {pin} {attribute} is {raw!r}, not a number")
        if not 0 < value < 1e-12:
            pytest.fail(f"{path}: {cell_name} {pin} {attribute} is {value:.4e} F, outside (0, 1 pF)")
        values[key] = value
    return values


def agrees(measured, written, tolerance=TOLERANCE):
    return abs(written - measured) <= tolerance * measured


def edge_capacitance(time, drive, pin, start, stop, resistance=RESISTANCE):
    """Charge through the series resistor over one edge, divided by the pin's swing (F)."""
    # ngspice prints the breakpoint times exactly, and the sums of our constants
    # may land a hair past them
    inside = (time >= start - 1e-15) & (time <= stop + 1e-15)
    if inside.sum() < 10:
        pytest.fail(f"{inside.sum()} trace points between {start:.3e} s and {stop:.3e} s")
    times = time[inside]
    current = (drive[inside] - pin[inside]) / resistance
    charge = np.trapezoid(current, times)

    swing = pin[inside][-1] - pin[inside][0]
    if abs(abs(swing) - VDD) > 0.01 * VDD:
        pytest.fail(f"pin swings {swing:.4f} V between {start:.3e} s and {stop:.3e} s, not rail to rail")
    tail = times >= stop - (stop - start) / 4
    late = np.trapezoid(current[tail], times[tail])
    if abs(late) > SETTLED * abs(charge):
        pytest.fail(f"edge at {start:.3e} s has not settled: its last quarter carries {late / charge:.2e} of the charge")
    return charge / swing


def run_direct(folder, pin, levels):
    """Rise and fall charge over swing of one pin with the other two inputs held (F)."""
    (first, first_level), (second, second_level) = levels.items()
    fall = RISE + HOLD
    stop = fall + HOLD
    deck = render(
        DECK.read_text(),
        {
            "pin": pin,
            "first": first,
            "first_level": f"{first_level * VDD:g}",
            "second": second,
            "second_level": f"{second_level * VDD:g}",
            "resistance": spice_number(RESISTANCE),
            "rise": spice_number(RISE),
            "high": spice_number(RISE + EDGE),
            "fall": spice_number(fall),
            "low": spice_number(fall + EDGE),
            "stop": spice_number(stop),
        },
    )
    run_deck(folder, deck, {f"{CELL}.sp": kit.cell_netlist(CELL)})

    time, drive, level = np.loadtxt(folder / "trace.txt", skiprows=1, unpack=True)
    return {"rise": edge_capacitance(time, drive, level, RISE, fall), "fall": edge_capacitance(time, drive, level, fall, stop)}


def product_capacitance(folder, pin, levels):
    """Rise and fall of the product's capacitance block in one side state (F)."""
    ngspice()
    cell = cells.get(CELL)
    corner = kit.CORNERS["tt"]
    masks = [mask for mask, state in capacitance.side_states(cell, pin) if state == levels]
    assert len(masks) == 1, f"{pin} has no side state {levels}"
    session = Session(cell, corner, folder, round="cap")
    session.blocks = [capacitance.block(cell, corner, pin, masks[0], levels)]
    session.expected = 1
    session.prepare()
    lines = session.check(session.run())
    return capacitance.collect(lines, f"{CELL} {pin}")[pin]


# CLK against the library

# The capacitance block puts the written CLK rise in side state D=0, RESET_B=1
# and the fall in D=1, RESET_B=1, so each edge is checked in its own state. The
# four states are within 0.02% of each other on CLK, which drives one inverter
# only.
# This check cannot see a swapped edge on CLK. The written rise and fall are
# 0.5% apart (3.746 and 3.727 fF) and the second method gives 3.745 fF for
# both, so a swap stays well inside 5%. Swaps are checked on D below.
def test_clock_capacitance_in_second_simulation(tmp_path):
    written = written_capacitance(LIBRARY, CELL, "CLK")
    rise = run_direct(tmp_path / "rise", "CLK", {"D": 0, "RESET_B": 1})["rise"]
    fall = run_direct(tmp_path / "fall", "CLK", {"D": 1, "RESET_B": 1})["fall"]

    for edge, measured in (("rise", rise), ("fall", fall)):
        assert agrees(measured, written[edge]), (
            f"CLK {edge}: second method {measured:.4e} F, written {written[edge]:.4e} F "
            f"({written[edge] / measured - 1:+.2%})"
        )
        assert not agrees(measured, 2 * written[edge])
        assert not agrees(measured, written[edge] / 2)
    assert agrees(max(rise, fall), written["both"])


# D: side states and edges

# With RESET_B high the NAND that D drives swings with it and D needs 1.72 fF.
# With RESET_B low that node stays high, D needs 0.96 fF to rise and 1.03 fF to
# fall, and the two edges are 7% apart. The library must hold the RESET_B high
# value, so a writer that took the least state fails here. The written D rise
# and fall are 0.5% apart, so a swap in the writer cannot be seen. Instead the
# capacitance block is run at RESET_B low, where it must match the second method
# edge for edge and fail when the edges are crossed.
def test_data_capacitance_over_side_states_and_edges(tmp_path):
    written = written_capacitance(LIBRARY, CELL, "D")
    high = run_direct(tmp_path / "reset_high", "D", {"CLK": 0, "RESET_B": 1})
    low = run_direct(tmp_path / "reset_low", "D", {"CLK": 0, "RESET_B": 0})

    for edge in ("rise", "fall"):
        assert agrees(high[edge], written[edge]), f"D {edge}: second method {high[edge]:.4e} F, written {written[edge]:.4e} F"
        assert not agrees(low[edge], written[edge]), f"D {edge} with RESET_B low ({low[edge]:.4e} F) matches the written value"

    product = product_capacitance(tmp_path / "product", "D", {"CLK": 0, "RESET_B": 0})
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        assert agrees(low[edge], product[edge]), f"D {edge} at RESET_B low: second method {low[edge]:.4e} F, block {product[edge]:.4e} F"
        assert not agrees(low[edge], product[other]), f"D {edge} at RESET_B low also matches the block's {other}"


# comparison limits

@pytest.mark.parametrize(
    ("ratio", "expected"),
    [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)],
)
def test_comparison_limit(ratio, expected):
    assert agrees(2.0e-15, 2.0e-15 * ratio) is expected


# integration on made-up traces

def step_trace(capacitance_farads, stop, creep=0.0):
    """Pin of an RC charged by a 1 ps edge at RISE, sampled every 0.1 ps.

    creep adds that share of the RC's charge through the resistor with a 0.5 ns
    time constant, as a slow internal node would.
    """
    time = np.arange(0.0, stop, 0.1e-12)
    drive = VDD * np.clip((time - RISE) / EDGE, 0.0, 1.0)
    pin = np.zeros_like(time)
    tau = RESISTANCE * capacitance_farads
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        pin[index] = pin[index - 1] + (drive[index] - pin[index - 1]) * (1 - np.exp(-step / tau))
    slow = 0.5e-9
    after = np.clip(time - RISE, 0.0, None)
    pin -= np.where(time > RISE, RESISTANCE * creep * capacitance_farads * VDD / slow * np.exp(-after / slow), 0.0)
    return time, drive, pin


def test_settled_edge_gives_its_capacitance():
    time, drive, pin = step_trace(3e-15, RISE + 0.2e-9)
    assert edge_capacitance(time, drive, pin, RISE, time[-1]) == pytest.approx(3e-15, rel=1e-3)


def test_edge_cut_before_the_pin_swings_fails():
    time, drive, pin = step_trace(3e-15, RISE + 0.2e-9)
    with pytest.raises(pytest.fail.Exception, match="not rail to rail"):
        edge_capacitance(time, drive, pin, RISE, RISE + 10e-12)


def test_edge_with_a_slow_tail_fails():
    time, drive, pin = step_trace(3e-15, RISE + 0.2e-9, creep=0.5)
    with pytest.raises(pytest.fail.Exception, match="has not settled"):
        edge_capacitance(time, drive, pin, RISE, time[-1])


# reading the library

BODY = """library (made_up) {
  capacitive_load_unit (1, UNIT);
  cell (sg13g2_dfrbp_1) {
    pin (CLK) {
      direction : input;
      capacitance : BOTH;
      rise_capacitance : RISE;
      fall_capacitance : FALL;
    }
  }
}
"""


def made_up(tmp_path, text):
    path = tmp_path / "made_up.lib"
    path.write_text(text)
    return path


def test_library_in_femtofarads(tmp_path):
    text = BODY.replace("UNIT", "ff").replace("BOTH", "3.746").replace("RISE", "3.746").replace("FALL", "3.727")
    values = written_capacitance(made_up(tmp_path, text), CELL, "CLK")
    assert values["rise"] == pytest.approx(3.746e-15)
    assert values["fall"] == pytest.approx(3.727e-15)


GOOD = BODY.replace("UNIT", "pf").replace("BOTH", "0.003746").replace("RISE", "0.003746").replace("FALL", "0.003727")


@pytest.mark.parametrize(
    ("text", "message"),
    [
        (GOOD.replace("pin (CLK)", "pin (D)"), "no pin CLK"),
        (GOOD.replace("fall_capacitance : 0.003727;", ""), "fall_capacitance is None"),
        (GOOD.replace("0.003727", "lots"), "not a number"),
        (GOOD.replace("0.003727", "-0.003727"), "outside"),
        (GOOD.replace("cell (sg13g2_dfrbp_1)", "cell (nokit_dfrbp_1)"), "0 cells"),
        (GOOD.replace("(1, pf)", "(1, nf)"), "capacitive_load_unit"),
        (GOOD.replace("  capacitive_load_unit (1, pf);\n", ""), "capacitive_load_unit"),
        (GOOD.replace("rise_capacitance : 0.003746;", "rise_capacitance 0.003746;"), "garbled"),
        (GOOD[: len(GOOD) // 2], "garbled"),
    ],
    ids=["pin missing", "edge missing", "value garbled", "value negative", "cell missing", "unit unknown", "unit missing", "colon missing", "cut short"],
)
def test_bad_library_fails(tmp_path, text, message):
    with pytest.raises(pytest.fail.Exception, match=message):
        written_capacitance(made_up(tmp_path, text), CELL, "CLK")


def test_missing_library_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="missing"):
        written_capacitance(tmp_path / "absent.lib", CELL, "CLK")
