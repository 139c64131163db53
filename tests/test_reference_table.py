import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from slate.table import Table1

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "reference_mpw_constraint.lib"
TOOL = ROOT / "tools" / "extract_reference_table.py"


class FixtureError(Exception):
    pass


def read_reference(path):
    """The rise and fall tables of the pin (CP) min_pulse_width arc, as Table1."""
    path = Path(path)
    if not path.is_file():
        raise FixtureError(f"{path} missing; run tools/extract_reference_table.py")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise FixtureError(f"{path} is not readable Liberty: {str(error).splitlines()[0]}") from None

    pins = [pin for cell in library.get_groups("cell") for pin in cell.get_groups("pin") if pin.args == ["CP"]]
    if len(pins) != 1:
        raise FixtureError(f"{path} holds {len(pins)} pin (CP) groups, expected 1")
    arcs = [group for group in pins[0].get_groups("timing") if group["timing_type"] == "min_pulse_width"]
    if len(arcs) != 1:
        raise FixtureError(f"{path}: pin (CP) holds {len(arcs)} min_pulse_width arcs, expected 1")

    tables = {}
    for kind in ("rise_constraint", "fall_constraint"):
        group = arcs[0].get_group(kind)
        if group is None:
            raise FixtureError(f"{path}: no {kind} in the min_pulse_width arc")
        try:
            index = group.get_array("index_1")
            values = group.get_array("values")
            tables[kind] = Table1(index[0], values[0])
        except Exception as error:
            raise FixtureError(f"{path}: {kind} is garbled: {error}") from None
    return pins[0], arcs[0], tables


@pytest.fixture(scope="module")
def reference():
    return read_reference(FIXTURE)


# the fixture as read

def test_fixture_names_its_source():
    head = FIXTURE.read_text().split("*/")[0]
    assert "tools/extract_reference_table.py" in head
    assert "Back-end knowledge notes for chip design: the Minimum Pulse Width check" in head
    assert "Constraining the design, 1. Using .lib file" in head


def test_arc_and_tables(reference):
    pin, arc, tables = reference
    assert arc["related_pin"] == "CP"
    assert pin["clock"] == "true"
    index = [0.1, 0.6, 1.3, 1.9, 2.5]
    assert tables["rise_constraint"].index.tolist() == index
    assert tables["fall_constraint"].index.tolist() == index
    assert tables["rise_constraint"].values.tolist() == [0.131, 0.800, 1.596, 2.392, 3.066]
    assert tables["fall_constraint"].values.tolist() == [0.361, 0.800, 1.596, 2.392, 3.066]

    # the last index point is the pin's max_transition
    assert float(pin["max_transition"]) == index[-1]


# interpolation on the reference table

def test_off_grid_first_interval(reference):
    rise, fall = reference[2]["rise_constraint"], reference[2]["fall_constraint"]
    assert rise(0.35) == pytest.approx(0.131 + (0.35 - 0.1) * (0.800 - 0.131) / (0.6 - 0.1))
    assert fall(0.35) == pytest.approx(0.361 + (0.35 - 0.1) * (0.800 - 0.361) / (0.6 - 0.1))
    assert rise(0.35) == pytest.approx(0.4655)
    assert fall(0.35) == pytest.approx(0.5805)


def test_off_grid_inner_interval(reference):
    rise, fall = reference[2]["rise_constraint"], reference[2]["fall_constraint"]
    expected = 1.596 + (1.6 - 1.3) * (2.392 - 1.596) / (1.9 - 1.3)
    assert rise(1.6) == pytest.approx(expected)
    assert fall(1.6) == pytest.approx(expected)
    assert expected == pytest.approx(1.994)


def test_last_interval(reference):
    rise, fall = reference[2]["rise_constraint"], reference[2]["fall_constraint"]
    expected = 2.392 + (2.2 - 1.9) * (3.066 - 2.392) / (2.5 - 1.9)
    assert rise(2.2) == pytest.approx(expected)
    assert fall(2.2) == pytest.approx(expected)
    assert expected == pytest.approx(2.729)


def test_grid_points(reference):
    rise, fall = reference[2]["rise_constraint"], reference[2]["fall_constraint"]
    assert rise(0.1) == pytest.approx(0.131)
    assert fall(0.1) == pytest.approx(0.361)
    assert rise(2.5) == pytest.approx(3.066)


def test_extrapolation_past_both_ends(reference):
    rise, fall = reference[2]["rise_constraint"], reference[2]["fall_constraint"]
    assert rise(3.0) == pytest.approx(2.392 + (3.0 - 1.9) * (3.066 - 2.392) / (2.5 - 1.9))
    assert rise(0.05) == pytest.approx(0.131 + (0.05 - 0.1) * (0.800 - 0.131) / (0.6 - 0.1))
    assert fall(0.05) == pytest.approx(0.361 + (0.05 - 0.1) * (0.800 - 0.361) / (0.6 - 0.1))


# missing and garbled fixtures

def test_missing_fixture_fails(tmp_path):
    with pytest.raises(FixtureError, match="missing"):
        read_reference(tmp_path / "reference_mpw_constraint.lib")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("fall_constraint (mpw_constraint) {", "fall_constraint (mpw_constraint) ", "not readable Liberty"),
        ('values ("0.131, 0.800, 1.596, 2.392, 3.066");', 'values ("0.131, 0.800, 1.596, 2.392");', "garbled"),
        ('index_1 ("0.1, 0.6, 1.3, 1.9, 2.5");', 'index_1 ("0.1, 1.3, 0.6, 1.9, 2.5");', "garbled"),
        ("timing_type : min_pulse_width;", "timing_type : setup_rising;", "0 min_pulse_width arcs"),
        ("pin (CP)", "pin (CN)", "0 pin"),
    ],
)
def test_garbled_fixture_fails(tmp_path, old, new, message):
    text = FIXTURE.read_text()
    assert old in text
    garbled = tmp_path / "reference_mpw_constraint.lib"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(FixtureError, match=message):
        read_reference(garbled)


def test_truncated_fixture_fails(tmp_path):
    text = FIXTURE.read_text()
    truncated = tmp_path / "reference_mpw_constraint.lib"
    truncated.write_text(text[: text.index("fall_constraint")])
    with pytest.raises(FixtureError):
        read_reference(truncated)


# the extraction tool, on documents written here

BLOCK = """      pin (CP) {
      clock : true;
      timing () {
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint) {
          index_1 ("1, 2");
          values ("3, 4");
        }
        fall_constraint (mpw_constraint) {
          index_1 ("1, 2");
          values ("5, 6");
        }
      }"""


def extract(tmp_path, document):
    folder = tmp_path / "reference"
    folder.mkdir()
    (folder / "minimum-pulse-width-check.txt").write_text(document)
    output = tmp_path / "out.lib"
    run = subprocess.run(
        [sys.executable, str(TOOL), "--reference-dir", str(folder), "--output", str(output)],
        capture_output=True,
        text=True,
    )
    return run, output


def test_tool_copies_block_and_closes_open_group(tmp_path):
    document = f"Intro\n\nConstraining the design\n\nSome text.\n\n{BLOCK}\n\nThe index_1 is the transition.\n"
    run, output = extract(tmp_path, document)
    assert run.returncode == 0, run.stderr
    text = output.read_text()
    assert BLOCK in text
    assert "The index_1 is the transition" not in text
    assert "leaves the pin group open" in text
    _, _, tables = read_reference(output)
    assert tables["fall_constraint"].values.tolist() == [5.0, 6.0]


def test_tool_keeps_a_closed_block(tmp_path):
    document = f"Constraining the design\n{BLOCK}\n      }}\nmore prose\n"
    run, output = extract(tmp_path, document)
    assert run.returncode == 0, run.stderr
    assert "open" not in output.read_text().split("*/")[0]
    read_reference(output)


@pytest.mark.parametrize(
    "document, message",
    [
        ("Constraining the design\nno table here\n", "'pin (CP)' not found"),
        (f"{BLOCK}\n", "heading 'Constraining the design' not found"),
        ("Constraining the design\n      pin (CP) {\n      clock : true;\n      }\n", "no min_pulse_width arc"),
    ],
)
def test_tool_fails_without_the_block(tmp_path, document, message):
    run, output = extract(tmp_path, document)
    assert run.returncode == 1
    assert message in run.stderr
    assert not output.exists()


def test_tool_requires_the_reference_folder(tmp_path):
    run = subprocess.run([sys.executable, str(TOOL)], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode != 0
    assert "--reference-dir" in run.stderr
