import pytest

from slate import kit
from slate.errors import KitError

KIT_CORNERS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}

# made-up header, a value for every key the writer takes
HEADER = """library (made_up) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2.5;
  cell (made_up_cell) {
    area : 1;
  }
}
"""


@pytest.fixture
def shipped_tt():
    path = kit.shipped_library("tt")
    if not path.is_file():
        pytest.fail(f"shipped tt Liberty missing: {path}")
    return path


# corner sections

def test_sections_from_lib_lines(tmp_path):
    corner_file = tmp_path / "corners.lib"
    corner_file.write_text(
        "* two sections and a call into another file\n"
        ".LIB mos_tt\n"
        ".include models_tt.lib\n"
        ".ENDL mos_tt\n"
        "  .lib mos_ss\n"
        ".endl mos_ss\n"
        ".lib other.lib mos_tt\n"
    )
    assert kit.corner_sections(corner_file) == ["mos_tt", "mos_ss"]


def test_kit_corner_file_sections():
    sections = kit.corner_sections(kit.models_dir() / "cornerMOSlv.lib")
    for section in KIT_CORNERS.values():
        assert section in sections


@pytest.mark.parametrize("name", sorted(KIT_CORNERS))
def test_kit_corners_accepted(name):
    corner = kit.corner(name)
    assert corner.name == name
    assert corner.section == KIT_CORNERS[name]


def test_made_up_corner_refused_with_sections_found():
    with pytest.raises(KitError) as error:
        kit.corner("nokit")
    message = str(error.value)
    assert "nokit" in message
    assert "sections found" in message
    for section in KIT_CORNERS.values():
        assert section in message


def test_corner_missing_from_small_file(tmp_path):
    corner_file = tmp_path / "corners.lib"
    corner_file.write_text(".LIB mos_tt\n.ENDL mos_tt\n")
    assert kit.corner("tt", corner_file=corner_file).section == "mos_tt"
    with pytest.raises(KitError, match="mos_ff.*sections found: mos_tt"):
        kit.corner("ff", corner_file=corner_file)


def test_missing_corner_file(tmp_path):
    with pytest.raises(KitError, match="corner file missing"):
        kit.corner_sections(tmp_path / "cornerMOSlv.lib")
    with pytest.raises(KitError, match="corner file missing"):
        kit.corner("tt", corner_file=tmp_path / "cornerMOSlv.lib")


def test_corner_file_without_lib_line(tmp_path):
    corner_file = tmp_path / "corners.lib"
    corner_file.write_text("* no sections\n.include models_tt.lib\n.lib other.lib mos_tt\n")
    with pytest.raises(KitError, match="no .LIB section"):
        kit.corner_sections(corner_file)


# Liberty header

def test_shipped_tt_header(shipped_tt):
    header = kit.read_header(shipped_tt)
    assert header["time_unit"] == "1ns"
    assert header["capacitive_load_unit"] == [1, "pf"]
    for edge in ("rise", "fall"):
        assert header[f"input_threshold_pct_{edge}"] == 50
        assert header[f"output_threshold_pct_{edge}"] == 50
        assert header[f"slew_lower_threshold_pct_{edge}"] == 20
        assert header[f"slew_upper_threshold_pct_{edge}"] == 80
    assert header["slew_derate_from_library"] == 1
    assert kit.time_scale(header) == 1e-9
    assert kit.capacitance_scale(header) == 1e-12


def test_made_up_header_reads(tmp_path):
    path = tmp_path / "made_up.lib"
    path.write_text(HEADER)
    header = kit.read_header(path)
    assert header["default_max_transition"] == 2.5
    assert header["capacitive_load_unit"] == [1, "pf"]


def test_missing_header_file(tmp_path):
    with pytest.raises(KitError, match="shipped Liberty missing"):
        kit.read_header(tmp_path / "made_up.lib")


@pytest.mark.parametrize(
    "old, new",
    [
        ("library (made_up) {", "library (made_up)"),
        ('time_unit : "1ns";', 'time_unit : "1ns"; }'),
        ("  cell (made_up_cell) {\n    area : 1;\n  }\n}\n", ""),
    ],
    ids=["open brace dropped", "extra close brace", "library never closed"],
)
def test_garbled_header(tmp_path, old, new):
    path = tmp_path / "made_up.lib"
    path.write_text(HEADER.replace(old, new))
    with pytest.raises(KitError, match="garbled Liberty header"):
        kit.read_header(path)


@pytest.mark.parametrize("key", ["time_unit", "capacitive_load_unit", "slew_derate_from_library", "default_max_transition"])
def test_header_without_key(tmp_path, key):
    lines = [line for line in HEADER.splitlines() if not line.strip().startswith(key)]
    path = tmp_path / "made_up.lib"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(KitError, match=f"has no {key}"):
        kit.read_header(path)


@pytest.mark.parametrize("old, new", [('"1ns"', '"1 parsec"'), ("(1, pf)", "(1, nf)"), ("(1, pf)", "(10, ff)")])
def test_header_unit_not_understood(tmp_path, old, new):
    path = tmp_path / "made_up.lib"
    path.write_text(HEADER.replace(old, new))
    with pytest.raises(KitError, match="not understood"):
        kit.read_header(path)


# netlist and area

def test_cell_netlist_dfrbp():
    text = kit.cell_netlist("sg13g2_dfrbp_1")
    lines = text.strip().splitlines()
    assert lines[0].split()[:2] == [".subckt", "sg13g2_dfrbp_1"]
    assert lines[-1].split()[0].lower() == ".ends"
    names = {line.split()[0] for line in lines}
    assert {"XN6", "XP5"} <= names
    # the next cell of the kit file is not taken along
    assert "sg13g2_dfrbp_2" not in text


def test_cell_ports_dfrbp():
    assert kit.cell_ports("sg13g2_dfrbp_1") == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_unknown_cell_netlist():
    with pytest.raises(KitError, match="cell nokit not found"):
        kit.cell_netlist("nokit")


def test_missing_netlist_file(tmp_path):
    with pytest.raises(KitError, match="kit netlist missing"):
        kit.cell_netlist("sg13g2_dfrbp_1", netlist=tmp_path / "cells.spice")


def test_cell_area_dfrbp():
    assert kit.cell_area("sg13g2_dfrbp_1") == pytest.approx(13.92 * 3.78, rel=1e-9)


def test_cell_area_unknown_cell():
    with pytest.raises(KitError, match="no SIZE for nokit"):
        kit.cell_area("nokit")


# PDK_ROOT

def test_pdk_root_without_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="holds no ihp-sg13g2"):
        kit.kit_root()
    with pytest.raises(KitError, match="holds no ihp-sg13g2"):
        kit.corner("tt")


def test_pdk_root_unset(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.kit_root()


def test_pdk_root_unset_ignores_current_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.chdir(tmp_path)
    with pytest.raises(KitError, match="PDK_ROOT is unset"):
        kit.kit_root()
