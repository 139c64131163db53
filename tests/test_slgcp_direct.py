import re
from pathlib import Path

import pytest

from slate import cells, kit
from slate.measure.mpw import committed_tables
from slate.errors import SlateError

from direct import run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBRARY = ROOT / "lib" / "tt" / "sg13g2_slgcp_1.lib"
SLEW_NS = 0.005
VDD = kit.CORNERS["tt"].vdd


def written_high(library=LIBRARY):
    """The committed CLK high width of sg13g2_slgcp_1 at 0.005 ns (s)."""
    index, values = committed_tables(library, cells.get("sg13g2_slgcp_1"))["CLK_high"]
    match = [n for n, slew in enumerate(index) if abs(slew - SLEW_NS * 1e-9) < 1e-18]
    if len(match) != 1:
        pytest.fail(f"CLK high table of {library.name} has no {SLEW_NS} ns point: {index}")
    return values[match[0]]


def run_direct(folder, high):
    deck = (CASES / "slgcp_direct.cir").read_text().replace("{{high}}", f"{high:.6e}")
    assert "{{" not in deck
    log = run_deck(folder, deck, {"sg13g2_stdcell.spice": kit.cell_netlist("sg13g2_slgcp_1")})
    found = {}
    for match in re.finditer(r"^direct high scale=(\S+) width=\S+ peak=(\S+) tail=(\S+)$", log, re.MULTILINE):
        found[float(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    assert sorted(found) == [0.7, 1.0, 1.03], log
    return found


def whole_pulse(peak, tail):
    return peak >= 0.9 * VDD and abs(tail) <= 0.1 * VDD


# signoff 1.6c does not simulate this arc ("no allowed input sequence shows
# them"), so this second simulation stands in for its pulse check: the cell
# must give a whole GCLK pulse at the written width and miss one 30% short of
# it. A width written twice too large would pass at 0.7 x; one written too
# small, or the low-pulse width swapped in, would change which scales pass.
def test_committed_clock_gate_high_width(tmp_path):
    high = written_high()
    found = run_direct(tmp_path, high)
    assert whole_pulse(*found[1.0]), f"no whole GCLK pulse at the written {high:.4e} s: peak, tail {found[1.0]}"
    assert whole_pulse(*found[1.03]), f"no whole GCLK pulse at 1.03 x {high:.4e} s: {found[1.03]}"
    assert not whole_pulse(*found[0.7]), f"a whole GCLK pulse at 0.7 x {high:.4e} s: {found[0.7]}"


@pytest.mark.parametrize(
    "peak, tail, whole",
    [(1.0801, 0.0, True), (1.0799, 0.0, False), (1.2, 0.1199, True), (1.2, 0.1201, False), (1.2, -0.1201, False)],
)
def test_whole_pulse_edges(peak, tail, whole):
    assert whole_pulse(peak, tail) is whole


def test_missing_library_fails(tmp_path):
    with pytest.raises(SlateError, match="committed library missing"):
        written_high(tmp_path / "nokit.lib")


def test_library_without_the_table_fails(tmp_path):
    library = tmp_path / "nokit.lib"
    library.write_text('library (nokit) {\n  time_unit : "1ns";\n  cell (sg13g2_slgcp_1) {\n    pin (CLK) {\n    }\n  }\n}\n')
    with pytest.raises(SlateError, match="no CLK high pulse-width table"):
        written_high(library)
