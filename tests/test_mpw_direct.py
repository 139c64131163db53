import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from slate import cells, kit
from slate.characterize import Worker
from slate.config import Config

from direct import ngspice, run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBRARY = ROOT / "lib" / "tt" / "sg13g2_dfrbp_1.lib"
SLEW_NS = 0.0186



# edge-limited point against T/0.6

# A seed at T/0.6 puts the lower end of the bracket on the ramp, so each state
# passes there at once and is below its bracket.
@pytest.mark.parametrize("search", ["wide", "seeded"])
def test_edge_limited_latch_point(tmp_path, search):
    ngspice()
    slew = 0.3294e-9
    seed = None if search == "wide" else slew / 0.6
    config = Config(name="direct", corners=["tt"], cells=["sg13g2_dlhq_1"], mpw_grid=[slew], search=search)
    worker = Worker(config, "tt", "sg13g2_dlhq_1", quiet=True, folder=tmp_path / "run")
    worker.session.prepare()
    bench = cells.get("sg13g2_dlhq_1").mpw[0]
    searches, _, joint, transients = worker.run_round("direct", [(bench, slew, seed)])

    assert joint == {}
    assert sorted(found.variant for found in searches) == ["fall", "rise"]
    for found in searches:
        assert (found.pin, found.pulse) == ("GATE", "high")
        assert found.edge_limited
        assert found.width == pytest.approx(slew / 0.6, rel=1e-4)
        assert found.steps == 0
        assert not found.fallback
        if search == "seeded":
            assert found.below and found.transients == 1
            assert found.seed == pytest.approx(seed, rel=1e-5)
        else:
            assert not found.below and found.seed == 0
    assert transients == sum(found.transients for found in searches)
    assert worker.rounds[-1]["transients"] == transients and worker.rounds[-1]["fallbacks"] == 0
    assert transients <= worker.session.cap


# second simulation against the committed library

def written_widths():
    """CLK high and low widths of the committed library at 0.0186 ns (s)."""
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY.relative_to(ROOT)} is missing; install the lib configuration first")
    library = parse_liberty(LIBRARY.read_text())
    scale = kit.time_scale({"time_unit": str(library["time_unit"]).strip('"')})
    widths = {}
    for cell in library.get_groups("cell"):
        if cell.args[0] != "sg13g2_dfrbp_1":
            continue
        for pin in cell.get_groups("pin"):
            if pin.args[0] != "CLK":
                continue
            for timing in pin.get_groups("timing"):
                if str(timing["timing_type"]).strip('"') != "min_pulse_width":
                    continue
                for group, pulse in (("rise_constraint", "high"), ("fall_constraint", "low")):
                    for table in timing.get_groups(group):
                        index = [float(value) for value in table.get_array("index_1")[0]]
                        values = [float(value) for value in table.get_array("values")[0]]
                        match = [n for n, value in enumerate(index) if abs(value - SLEW_NS) < 1e-9]
                        if len(match) != 1:
                            pytest.fail(f"CLK {pulse} table of {LIBRARY.name} has no {SLEW_NS} ns point: {index}")
                        widths[pulse] = values[match[0]] * scale
    if set(widths) != {"high", "low"}:
        pytest.fail(f"{LIBRARY.name}: CLK pulse-width tables found: {sorted(widths)}")
    return widths


def run_direct(folder, high, low):
    deck = (CASES / "dfrbp_direct.cir").read_text()
    deck = deck.replace("{{high}}", f"{high:.6e}").replace("{{low}}", f"{low:.6e}")
    assert "{{" not in deck
    log = run_deck(folder, deck)

    loaded = {}
    for match in re.finditer(r"^direct (high|low) scale=(\S+) d=(\d) width=\S+ qend=(\S+)$", log, re.MULTILINE):
        pulse, scale, d, qend = match.group(1), float(match.group(2)), int(match.group(3)), float(match.group(4))
        level = qend / kit.CORNERS["tt"].vdd
        if 0.1 <= level <= 0.9:
            pytest.fail(f"{pulse} pulse at {scale} x, D={d}: Q ends at {qend} V, neither level")
        loaded[(pulse, scale, d)] = (level > 0.5) == bool(d)
    assert len(loaded) == 8, log
    return loaded


# The committed widths are the larger of the two D values, so at 0.97 x one D
# value must fail to load and at 1.03 x both must load. A width written twice
# too large passes at 0.97 x, and one written half as large fails at 1.03 x.
# At 0.0186 ns the low width is about 17% above the high one, so a swap puts the
# high check above its real width (it passes at 0.97 x) and the low check below
# its real width (it fails at 1.03 x).
def test_committed_clock_widths_in_second_simulation(tmp_path):
    widths = written_widths()
    loaded = run_direct(tmp_path, widths["high"], widths["low"])
    for pulse in ("high", "low"):
        short = [loaded[(pulse, 0.97, d)] for d in (0, 1)]
        long = [loaded[(pulse, 1.03, d)] for d in (0, 1)]
        assert not all(short), f"CLK {pulse} at 0.97 x {widths[pulse]:.4e} s still loads D both ways"
        assert all(long), f"CLK {pulse} at 1.03 x {widths[pulse]:.4e} s fails to load D: {long}"
