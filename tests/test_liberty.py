import copy
import json
import math
import re
import subprocess

import pytest
from liberty.parser import parse_liberty

from slate import __version__, kit, liberty
from slate.liberty import LibertyError
from slate.table import Table1

import test_sta
import test_yosys

RUN = "lib/tt 2026-12-19T22:30:00Z"
SLEWS = [5e-12, 1.86e-11, 9.66e-11, 1.74e-10, 3.294e-10, 6.408e-10, 1.263e-9, 2.5074e-9]

# High and low tables differ everywhere, so a swap shows. Values are in seconds,
# so a missing or doubled 1e9 shows as well.
CLK_HIGH = [1.078e-10, 1.086e-10, 1.61e-10, 2.9e-10, 5.49e-10, 1.068e-9, 2.105e-9, 4.179e-9]
CLK_LOW = [2.311e-10, 2.42e-10, 2.733e-10, 3.5e-10, 6.02e-10, 1.15e-9, 2.3e-9, 4.6e-9]
RESET_LOW = [1.5e-10, 1.52e-10, 1.9e-10, 3.1e-10, 5.7e-10, 1.09e-9, 2.2e-9, 4.25e-9]
GATE_HIGH = [9.1e-11, 9.3e-11, 1.4e-10, 2.6e-10]
GATE_SLEWS = [5e-12, 9.66e-11, 6.408e-10, 2.5074e-9]


def flop(corner="tt", vdd=1.2, temperature=25.0):
    return {
        "format": 1,
        "generator": "slate characterize 0.1.0",
        "run": RUN,
        "config": "lib",
        "cell": "sg13g2_dfrbp_1",
        "corner": {"name": corner, "section": f"mos_{corner}", "vdd": vdd, "temperature": temperature},
        "area_um2": 52.6176,
        "options": "method=trap",
        "max_transition": 2.5074e-9,
        # CLK rise is the larger, D fall is the larger
        "capacitance": {
            "CLK": {"rise": 2.97e-15, "fall": 2.54e-15},
            "D": {"rise": 1.4e-15, "fall": 1.7e-15},
            "RESET_B": {"rise": 5.2e-15, "fall": 5.1e-15},
        },
        "mpw": [
            {"pin": "CLK", "pulse": "high", "index": SLEWS, "values": CLK_HIGH},
            {"pin": "CLK", "pulse": "low", "index": SLEWS, "values": CLK_LOW},
            {"pin": "RESET_B", "pulse": "low", "index": SLEWS, "values": RESET_LOW},
        ],
        "sessions": [{"folder": "build/runs/lib/tt/sg13g2_dfrbp_1", "core_seconds": 31.5, "transients": 212}],
    }


def latch(corner="tt", vdd=1.2, temperature=25.0):
    return {
        "format": 1,
        "generator": "slate characterize 0.1.0",
        "run": "lib/tt 2026-12-20T08:00:00Z",
        "config": "lib",
        "cell": "sg13g2_dlhq_1",
        "corner": {"name": corner, "section": f"mos_{corner}", "vdd": vdd, "temperature": temperature},
        "area_um2": 34.4736,
        "max_transition": 2.5074e-9,
        "capacitance": {"D": {"rise": 1.6e-15, "fall": 1.5e-15}, "GATE": {"rise": 2.1e-15, "fall": 2.3e-15}},
        "mpw": [{"pin": "GATE", "pulse": "high", "index": GATE_SLEWS, "values": GATE_HIGH}],
    }


SET_LOW = [1.21e-10, 1.24e-10, 1.72e-10, 2.95e-10, 5.5e-10, 1.07e-9, 2.15e-9, 4.2e-9]
GATE_N_LOW = [9.6e-11, 9.8e-11, 1.45e-10, 2.7e-10, 5.2e-10, 1.03e-9, 2.05e-9, 4.1e-9]


def results(name, area, loads, tables):
    return {
        "format": 1,
        "generator": "slate characterize 0.1.0",
        "run": RUN,
        "config": "lib",
        "cell": name,
        "corner": {"name": "tt", "section": "mos_tt", "vdd": 1.2, "temperature": 25.0},
        "area_um2": area,
        "max_transition": 2.5074e-9,
        "capacitance": {pin: {"rise": rise, "fall": fall} for pin, (rise, fall) in loads.items()},
        "mpw": [{"pin": pin, "pulse": pulse, "index": SLEWS, "values": values} for pin, pulse, values in tables],
    }


def scan_flop(var1="H", var2="L"):
    data = results(
        "sg13g2_sdfbbp_1",
        63.504,
        {
            "CLK": (3.1e-15, 2.8e-15),
            "D": (1.5e-15, 1.6e-15),
            "RESET_B": (4.9e-15, 4.7e-15),
            "SCD": (1.3e-15, 1.4e-15),
            "SCE": (2.6e-15, 2.5e-15),
            "SET_B": (3.9e-15, 4.1e-15),
        },
        [("CLK", "high", CLK_HIGH), ("CLK", "low", CLK_LOW), ("SET_B", "low", SET_LOW), ("RESET_B", "low", RESET_LOW)],
    )
    data["clear_preset"] = {"var1": var1, "var2": var2}
    return data


def clock_gate():
    return results(
        "sg13g2_slgcp_1",
        30.8448,
        {"CLK": (2.2e-15, 2.0e-15), "GATE": (1.2e-15, 1.3e-15), "SCE": (1.1e-15, 1.2e-15)},
        [("CLK", "high", CLK_HIGH), ("CLK", "low", CLK_LOW)],
    )


def reset_latch():
    return results(
        "sg13g2_dllrq_1",
        29.0304,
        {"D": (1.6e-15, 1.5e-15), "GATE_N": (2.3e-15, 2.4e-15), "RESET_B": (2.0e-15, 1.9e-15)},
        [("GATE_N", "low", GATE_N_LOW), ("RESET_B", "low", RESET_LOW)],
    )


def save(root, data, corner="tt", name=None):
    folder = root / "results" / "lib" / corner
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name or data['cell']}.json"
    path.write_text(json.dumps(data))
    return path


def write(root, corner="tt", **options):
    return liberty.write("lib", corner, results_dir=root / "results", out_dir=root / "lib", allow_outside=True, **options)


def text(value):
    return str(value).strip('"')


def numbers(group, name):
    return [float(x) for x in group.get_array(name)[0]]


def pin_of(cell, name):
    return next(pin for pin in cell.get_groups("pin") if pin.args == [name])


def constraints(cell, name):
    timing = pin_of(cell, name).get_groups("timing")
    assert len(timing) == 1
    assert text(timing[0]["related_pin"]) == name
    assert timing[0]["timing_type"] == "min_pulse_width"
    tables = {}
    for kind in ("rise_constraint", "fall_constraint"):
        groups = timing[0].get_groups(kind)
        assert len(groups) <= 1
        tables[kind] = groups[0] if groups else None
    return tables


def write_alone(root, data):
    """Write one cell; return the paths, the fragment text and its parsed cell group."""
    save(root, data)
    paths = write(root)
    body = (root / "lib" / "tt" / f"{data['cell']}.lib").read_text()
    return paths, body, parse_liberty(body).get_group("cell", data["cell"])


def group_text(body, opening):
    start = body.index(opening)
    return body[start : body.index("}", start)]


@pytest.fixture
def written(tmp_path):
    save(tmp_path, flop_with_tables())
    save(tmp_path, latch())
    paths = write(tmp_path)
    return tmp_path, paths


@pytest.fixture
def library(written):
    root, _ = written
    return parse_liberty((root / "lib" / "slate_sg13g2_tt.lib").read_text())


# files and header

def test_files_written(written):
    root, paths = written
    expected = [
        root / "lib" / "tt" / "sg13g2_dfrbp_1.lib",
        root / "lib" / "tt" / "sg13g2_dlhq_1.lib",
        root / "lib" / "slate_sg13g2_tt.lib",
    ]
    assert sorted(paths) == sorted(expected)
    assert sorted(p for p in (root / "lib").rglob("*") if p.is_file()) == sorted(expected)


def test_banner_names_generator_and_run(written):
    root, _ = written
    fragment = (root / "lib" / "tt" / "sg13g2_dfrbp_1.lib").read_text()
    whole = (root / "lib" / "slate_sg13g2_tt.lib").read_text()
    for body in (fragment, whole):
        first = body.splitlines()[0]
        assert first.startswith("/*") and first.endswith("*/")
        assert f"slate write {__version__}" in first
        assert RUN in first
    assert "2026-12-20T08:00:00Z" in whole.splitlines()[0]
    assert "2026-12-20T08:00:00Z" not in fragment.splitlines()[0]


def test_header_from_kit(library):
    header = kit.read_header(kit.shipped_library("tt"))
    assert library.args == ["slate_sg13g2_tt"]
    assert text(library["time_unit"]) == "1ns"
    assert library.get_attributes("capacitive_load_unit") == [[1, "pf"]]
    for key in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"):
        assert text(library[key]) == header[key]
    for key in (
        "delay_model",
        "input_threshold_pct_rise",
        "input_threshold_pct_fall",
        "output_threshold_pct_rise",
        "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise",
        "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise",
        "slew_upper_threshold_pct_fall",
        "slew_derate_from_library",
    ):
        assert library[key] == header[key], key


def test_header_corner(library):
    assert library["nom_process"] == 1
    assert library["nom_voltage"] == 1.2
    assert library["nom_temperature"] == 25
    conditions = library.get_group("operating_conditions")
    assert conditions.args == ["tt"]
    assert conditions["voltage"] == 1.2 and conditions["temperature"] == 25
    assert library["default_operating_conditions"] == "tt"
    assert library.get_attributes("voltage_map") == [["VDD", 1.2], ["VSS", 0]]
    templates = {group.args[0]: group for group in library.get_groups("lu_table_template")}
    assert sorted(templates) == ["constraint_template", "mpw_constraint"]
    assert templates["mpw_constraint"]["variable_1"] == "constrained_pin_transition"
    assert templates["mpw_constraint"]["variable_2"] is None
    assert templates["constraint_template"]["variable_1"] == "constrained_pin_transition"
    assert templates["constraint_template"]["variable_2"] == "related_pin_transition"


# cells

def test_flop_cell(library):
    cell = library.get_group("cell", "sg13g2_dfrbp_1")
    assert cell["area"] == 52.6176
    supplies = {tuple(g.args): (g["pg_type"], g["voltage_name"]) for g in cell.get_groups("pg_pin")}
    assert supplies == {("VDD",): ("primary_power", "VDD"), ("VSS",): ("primary_ground", "VSS")}
    ff = cell.get_group("ff")
    assert ff.args == ["IQ", "IQN"]
    assert text(ff["clocked_on"]) == "CLK" and text(ff["clear"]) == "!RESET_B"

    for pin in cell.get_groups("pin"):
        assert pin["related_power_pin"] == "VDD" and pin["related_ground_pin"] == "VSS"
    assert pin_of(cell, "CLK")["clock"] == "true"
    assert pin_of(cell, "D")["clock"] is None
    assert pin_of(cell, "Q")["direction"] == "output"
    assert text(pin_of(cell, "Q")["function"]) == "IQ"
    assert text(pin_of(cell, "Q_N")["function"]) == "IQN"


def test_capacitance_in_pf_larger_edge(library):
    cell = library.get_group("cell", "sg13g2_dfrbp_1")
    clock, data = pin_of(cell, "CLK"), pin_of(cell, "D")
    assert clock["capacitance"] == pytest.approx(0.00297)
    assert clock["rise_capacitance"] == pytest.approx(0.00297)
    assert clock["fall_capacitance"] == pytest.approx(0.00254)
    assert data["capacitance"] == pytest.approx(0.0017)
    assert data["rise_capacitance"] == pytest.approx(0.0014)
    for name in ("CLK", "D", "RESET_B"):
        assert pin_of(cell, name)["max_transition"] == pytest.approx(2.5074)


def test_high_pulse_is_rise_constraint_in_ns(library):
    tables = constraints(library.get_group("cell", "sg13g2_dfrbp_1"), "CLK")
    rise, fall = tables["rise_constraint"], tables["fall_constraint"]
    assert rise.args == ["mpw_constraint"]
    assert numbers(rise, "index_1") == pytest.approx([x * 1e9 for x in SLEWS])
    assert numbers(rise, "values") == pytest.approx([x * 1e9 for x in CLK_HIGH])
    assert numbers(fall, "index_1") == pytest.approx([x * 1e9 for x in SLEWS])
    assert numbers(fall, "values") == pytest.approx([x * 1e9 for x in CLK_LOW])
    assert numbers(rise, "values")[0] == pytest.approx(0.1078)
    assert numbers(fall, "index_1")[-1] == pytest.approx(2.5074)


def test_one_pulse_pins_get_one_table(library):
    reset = constraints(library.get_group("cell", "sg13g2_dfrbp_1"), "RESET_B")
    assert reset["rise_constraint"] is None
    assert numbers(reset["fall_constraint"], "values") == pytest.approx([x * 1e9 for x in RESET_LOW])

    cell = library.get_group("cell", "sg13g2_dlhq_1")
    gate = constraints(cell, "GATE")
    assert gate["fall_constraint"] is None
    assert numbers(gate["rise_constraint"], "index_1") == pytest.approx([x * 1e9 for x in GATE_SLEWS])
    assert numbers(gate["rise_constraint"], "values") == pytest.approx([x * 1e9 for x in GATE_HIGH])
    assert cell.get_group("latch").args == ["IQ", "IQN"]
    assert pin_of(cell, "GATE")["clock"] == "true"
    assert pin_of(cell, "D").get_groups("timing") == []


def test_six_significant_digits(tmp_path):
    data = flop()
    data["mpw"][0]["values"] = [1.234567891e-10] + CLK_HIGH[1:]
    save(tmp_path, data)
    write(tmp_path)
    body = (tmp_path / "lib" / "tt" / "sg13g2_dfrbp_1.lib").read_text()
    assert 'values ("0.123457, 0.1086,' in body


def test_fragment_reads_alone(written):
    root, _ = written
    fragment = parse_liberty((root / "lib" / "tt" / "sg13g2_dlhq_1.lib").read_text())
    assert fragment.args == ["slate_sg13g2_tt"]
    assert [cell.args for cell in fragment.get_groups("cell")] == [["sg13g2_dlhq_1"]]
    assert text(fragment["time_unit"]) == "1ns"


def test_only_writes_listed_cells(tmp_path):
    save(tmp_path, flop())
    save(tmp_path, latch())
    paths = write(tmp_path, only=["sg13g2_dlhq_1"])
    assert sorted(p.name for p in paths) == ["sg13g2_dlhq_1.lib", "slate_sg13g2_tt.lib"]
    whole = parse_liberty((tmp_path / "lib" / "slate_sg13g2_tt.lib").read_text())
    assert [cell.args for cell in whole.get_groups("cell")] == [["sg13g2_dlhq_1"]]


def test_corner_without_shipped_library_takes_tt_header(tmp_path):
    save(tmp_path, flop("sf"), "sf")
    write(tmp_path, "sf")
    library = parse_liberty((tmp_path / "lib" / "slate_sg13g2_sf.lib").read_text())
    assert library.args == ["slate_sg13g2_sf"]
    assert text(library["time_unit"]) == "1ns"
    assert library.get_group("operating_conditions").args == ["sf"]


def test_slow_corner_conditions(tmp_path):
    save(tmp_path, flop("ss", 1.08, 125.0), "ss")
    write(tmp_path, "ss")
    library = parse_liberty((tmp_path / "lib" / "slate_sg13g2_ss.lib").read_text())
    assert library["nom_voltage"] == 1.08 and library["nom_temperature"] == 125
    assert library.get_attributes("voltage_map")[0] == ["VDD", 1.08]



@pytest.mark.parametrize("var1, var2", [("H", "L"), ("L", "H")])
def test_scan_flop_clear_preset(tmp_path, var1, var2):
    _, body, cell = write_alone(tmp_path, scan_flop(var1, var2))
    ff = cell.get_group("ff")
    assert ff.args == ["IQ", "IQN"]
    assert ff["clear_preset_var1"] == var1 and ff["clear_preset_var2"] == var2
    assert text(ff["clear"]) == "!RESET_B" and text(ff["preset"]) == "!SET_B"
    assert text(ff["next_state"]) == "(SCE*SCD)+(!SCE*D)"

    group = group_text(body, "    ff (IQ,IQN) {")
    for line in (f"clear_preset_var1 : {var1};", f"clear_preset_var2 : {var2};", 'preset : "!SET_B";', 'clear : "!RESET_B";'):
        assert f"\n      {line}\n" in group, line
    assert "{var" not in body


def test_scan_flop_tables(tmp_path):
    _, _, cell = write_alone(tmp_path, scan_flop())
    clock = constraints(cell, "CLK")
    assert numbers(clock["rise_constraint"], "values") == pytest.approx([x * 1e9 for x in CLK_HIGH])
    assert numbers(clock["fall_constraint"], "values") == pytest.approx([x * 1e9 for x in CLK_LOW])
    for name, values in (("SET_B", SET_LOW), ("RESET_B", RESET_LOW)):
        tables = constraints(cell, name)
        assert tables["rise_constraint"] is None, name
        assert numbers(tables["fall_constraint"], "index_1") == pytest.approx([x * 1e9 for x in SLEWS])
        assert numbers(tables["fall_constraint"], "values") == pytest.approx([x * 1e9 for x in values])
    for name, kind in (("D", "data"), ("SCD", "scan_in"), ("SCE", "scan_enable")):
        assert pin_of(cell, name).get_groups("timing") == []
        assert pin_of(cell, name)["nextstate_type"] == kind


def test_clock_gate_cell(tmp_path):
    _, body, cell = write_alone(tmp_path, clock_gate())
    assert '\n    clock_gating_integrated_cell : "latch_posedge_precontrol";\n' in body
    assert text(cell["clock_gating_integrated_cell"]) == "latch_posedge_precontrol"

    table = cell.get_group("statetable")
    assert [text(arg) for arg in table.args] == ["CLK GATE SCE", "int_GATE"]
    rows = [row.strip() for row in text(table["table"]).replace("\\\n", "").split(",")]
    assert rows == ["L L L : - : L", "L L H : - : H", "L H - : - : H", "H - - : - : N"]

    internal = pin_of(cell, "int_GATE")
    assert internal["direction"] == "internal"
    assert text(internal["internal_node"]) == "int_GATE"
    assert internal["related_power_pin"] is None and internal["related_ground_pin"] is None
    assert internal["capacitance"] is None and internal.get_groups("timing") == []

    out = pin_of(cell, "GCLK")
    assert out["direction"] == "output"
    assert text(out["state_function"]) == "CLK * int_GATE"
    assert out["function"] is None

    # each clock-gate role sits on its own pin, and on no other
    roles = {
        pin.args[0]: [attribute.name for attribute in pin.attributes if attribute.name.startswith("clock_gate_")]
        for pin in cell.get_groups("pin")
    }
    assert roles == {
        "CLK": ["clock_gate_clock_pin"],
        "GATE": ["clock_gate_enable_pin"],
        "SCE": ["clock_gate_test_pin"],
        "int_GATE": [],
        "GCLK": ["clock_gate_out_pin"],
    }
    for name in ("CLK", "GATE", "SCE", "GCLK"):
        assert pin_of(cell, name)[roles[name][0]] == "true", name

    clock = constraints(cell, "CLK")
    assert pin_of(cell, "CLK")["clock"] == "true"
    assert numbers(clock["rise_constraint"], "values") == pytest.approx([x * 1e9 for x in CLK_HIGH])
    assert numbers(clock["fall_constraint"], "values") == pytest.approx([x * 1e9 for x in CLK_LOW])
    for name in ("GATE", "SCE", "GCLK"):
        assert pin_of(cell, name).get_groups("timing") == [], name


def test_reset_latch_cell(tmp_path):
    _, body, cell = write_alone(tmp_path, reset_latch())
    latch_group = cell.get_group("latch")
    assert latch_group.args == ["IQ", "IQN"]
    assert text(latch_group["enable"]) == "!GATE_N"
    assert text(latch_group["clear"]) == "!RESET_B"
    assert text(latch_group["data_in"]) == "D"
    assert latch_group["preset"] is None

    assert "rise_constraint" not in body
    for name, values in (("GATE_N", GATE_N_LOW), ("RESET_B", RESET_LOW)):
        tables = constraints(cell, name)
        assert tables["rise_constraint"] is None, name
        assert numbers(tables["fall_constraint"], "values") == pytest.approx([x * 1e9 for x in values])
    assert pin_of(cell, "GATE_N")["clock"] == "true"
    assert pin_of(cell, "D").get_groups("timing") == []


# OpenSTA and Yosys

def run_sta(tool, folder, lines):
    script = folder / "read.tcl"
    script.write_text("\n".join(lines) + "\n")
    run = subprocess.run(
        [tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
        capture_output=True,
        text=True,
        timeout=120,
    )
    output = run.stdout + run.stderr
    complaints = [line for line in output.splitlines() if "Warning" in line or "Error" in line]
    assert run.returncode == 0, output
    assert not complaints, "\n".join(complaints)
    return output


DESIGN = """module top (clk, d, rst_n, gate, q, l);
  input clk, d, rst_n, gate;
  output q, l;
  sg13g2_dfrbp_1 flop (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q), .Q_N());
  sg13g2_dlhq_1 hold (.GATE(gate), .D(d), .Q(l));
endmodule
"""


def test_opensta_reads_every_file(written, tool):
    root, paths = written
    for path in paths:
        run_sta(tool, root, [f"read_liberty {path}"])


def test_opensta_interpolates_our_tables(written, tool):
    root, _ = written
    (root / "top.v").write_text(DESIGN)
    output = run_sta(
        tool,
        root,
        [
            f"read_liberty {root / 'lib' / 'slate_sg13g2_tt.lib'}",
            f"read_verilog {root / 'top.v'}",
            "link_design top",
            "set_input_transition 0.25 [get_ports clk]",
            "report_dcalc -from flop/CLK -to flop/CLK -digits 6",
        ],
    )

    # OpenSTA makes the rise_constraint an arc from the rising edge, which opens a high pulse
    checks = dict(re.findall(r"CLK ([v^]) -> CLK [v^].*?Check = ([-\d.]+)", output, re.DOTALL))
    high = Table1([x * 1e9 for x in SLEWS], [x * 1e9 for x in CLK_HIGH])(0.25)
    low = Table1([x * 1e9 for x in SLEWS], [x * 1e9 for x in CLK_LOW])(0.25)
    assert high == pytest.approx(0.29 + (0.25 - 0.174) * (0.549 - 0.29) / (0.3294 - 0.174))
    assert float(checks["^"]) == pytest.approx(high, abs=2e-6)
    assert float(checks["v"]) == pytest.approx(low, abs=2e-6)


def test_opensta_pulse_width_check_uses_our_table(written, tool, library):
    root, _ = written
    (root / "top.v").write_text(DESIGN)

    # OpenSTA 3.1.0 leaves the width at zero on a pin that clocks no setup, hold, recovery or removal arc
    flop = library.get_group("cell", "sg13g2_dfrbp_1")
    clocked = [timing for timing in pin_of(flop, "D").get_groups("timing") if text(timing["related_pin"]) == "CLK"]
    assert clocked, "the written sg13g2_dfrbp_1 has no D arc related to CLK"

    output = run_sta(
        tool,
        root,
        [
            f"read_liberty {root / 'lib' / 'slate_sg13g2_tt.lib'}",
            f"read_verilog {root / 'top.v'}",
            "link_design top",
            "create_clock -name clk -period 10 [get_ports clk]",
            "set_input_transition 0.25 [get_ports clk]",
            "set_propagated_clock [get_clocks clk]",
            "report_check_types -min_pulse_width -verbose -digits 6",
        ],
    )
    required = re.search(r"([-\d.]+)\s+required pulse width \(low\)", output)
    low = Table1([x * 1e9 for x in SLEWS], [x * 1e9 for x in CLK_LOW])(0.25)
    assert required is not None, output
    assert float(required.group(1)) == pytest.approx(low, abs=2e-6)


def test_yosys_reads_every_file(written, tool):
    _, paths = written
    for path in paths:
        run = subprocess.run(
            [tool("yosys"), "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=120
        )
        output = run.stdout + run.stderr
        assert run.returncode == 0, output
        assert not [line for line in output.splitlines() if "ERROR" in line or "Warning" in line], output
        assert "Imported 1 cell types" in output or "Imported 2 cell types" in output



NEW_CELLS = {"sg13g2_sdfbbp_1": scan_flop, "sg13g2_slgcp_1": clock_gate, "sg13g2_dllrq_1": reset_latch}


@pytest.mark.parametrize("build", NEW_CELLS.values(), ids=NEW_CELLS.keys())
def test_opensta_reads_new_cell(tmp_path, tool, build):
    paths, _, _ = write_alone(tmp_path, build())
    for path in paths:
        output = test_sta.run_sta(tool("sta"), test_sta.LOAD, liberty=path)
        assert output.strip() == "", f"sta printed while reading {path.name}:\n{output}"


@pytest.mark.parametrize("build", NEW_CELLS.values(), ids=NEW_CELLS.keys())
def test_yosys_reads_new_cell(tmp_path, tool, build):
    paths, _, _ = write_alone(tmp_path, build())
    for path in paths:
        output = test_yosys.run_yosys(tool("yosys"), [f"read_liberty -lib {path}"])
        assert "Imported 1 cell types" in output, output


# refused results

def garble(data, change):
    data = copy.deepcopy(data)
    change(data)
    return data


def drop(key):
    return lambda data: data.pop(key)


CASES = {
    "missing max_transition": (drop("max_transition"), "'max_transition': missing"),
    "missing run": (drop("run"), "'run': missing"),
    "missing capacitance of a pin": (lambda d: d["capacitance"].pop("D"), "'capacitance.D': missing"),
    "capacitance in fF": (lambda d: d["capacitance"]["CLK"].update(rise=2.97), "'capacitance.CLK.rise'"),
    "capacitance just past 1 pF": (
        lambda d: d["capacitance"]["CLK"].update(rise=1.0001e-12),
        "'capacitance.CLK.rise'",
    ),
    "index in ns": (lambda d: d["mpw"][0].update(index=[x * 1e9 for x in SLEWS]), "'mpw[0].index[0]'"),
    "values in ps": (lambda d: d["mpw"][1].update(values=[x * 1e12 for x in CLK_LOW]), "'mpw[1].values[0]'"),
    "value just past 1 us": (lambda d: d["mpw"][1]["values"].__setitem__(7, 1.0001e-6), "'mpw[1].values[7]'"),
    "non-increasing index": (
        lambda d: d["mpw"][0].update(index=SLEWS[:2] + [SLEWS[1]] + SLEWS[3:]),
        "'mpw[0].index': index is not strictly increasing",
    ),
    "length mismatch": (lambda d: d["mpw"][2].update(values=RESET_LOW[:-1]), "'mpw[2].values'"),
    "NaN value": (lambda d: d["mpw"][0]["values"].__setitem__(2, math.nan), "'mpw[0].values[2]': not a finite"),
    "text value": (lambda d: d["mpw"][0]["values"].__setitem__(2, "0.1n"), "'mpw[0].values[2]': expected a number"),
    "last index not max_transition": (lambda d: d.update(max_transition=2.5e-9), "'mpw[0].index': last point"),
    "unknown pulse": (lambda d: d["mpw"][0].update(pulse="both"), "'mpw[0].pulse'"),
    "unknown pin": (lambda d: d["mpw"][2].update(pin="SET_B"), "'mpw[2].pin'"),
    "second table": (lambda d: d["mpw"].append(copy.deepcopy(d["mpw"][0])), "'mpw[3]': second table"),
    "missing low table": (lambda d: d["mpw"].pop(1), "'mpw': no table for CLK low"),
    "wrong format": (lambda d: d.update(format=2), "'format'"),
    "wrong config": (lambda d: d.update(config="other"), "'config'"),
    "wrong corner": (lambda d: d["corner"].update(name="ss"), "'corner.name'"),
    "cell not its file": (lambda d: d.update(cell="sg13g2_dlhq_1"), "'cell'"),
    "vdd in mV": (lambda d: d["corner"].update(vdd=1200), "'corner.vdd'"),
    "area missing": (drop("area_um2"), "'area_um2': missing"),
    "boolean area": (lambda d: d.update(area_um2=True), "'area_um2'"),
}


@pytest.mark.parametrize("change, message", CASES.values(), ids=CASES.keys())
def test_garbled_results_fail(tmp_path, change, message):
    path = save(tmp_path, garble(flop(), change), name="sg13g2_dfrbp_1")
    save(tmp_path, latch())
    with pytest.raises(LibertyError) as error:
        write(tmp_path)
    assert str(path) in str(error.value)
    assert message in str(error.value)
    assert not (tmp_path / "lib").exists()



JOINT_CASES = {
    "missing clear_preset": (drop("clear_preset"), "'clear_preset': missing"),
    "var1 X": (lambda d: d["clear_preset"].update(var1="X"), "'clear_preset.var1': 'X' is neither H nor L"),
    "var2 X": (lambda d: d["clear_preset"].update(var2="X"), "'clear_preset.var2': 'X' is neither H nor L"),
    "lower-case var1": (lambda d: d["clear_preset"].update(var1="h"), "'clear_preset.var1': 'h' is neither H nor L"),
    "missing var2": (lambda d: d["clear_preset"].pop("var2"), "'clear_preset.var2': missing"),
    "numeric var1": (lambda d: d["clear_preset"].update(var1=1), "'clear_preset.var1': expected str"),
    "not a group": (lambda d: d.update(clear_preset="HL"), "'clear_preset': expected dict"),
}


@pytest.mark.parametrize("change, message", JOINT_CASES.values(), ids=JOINT_CASES.keys())
def test_garbled_clear_preset_fails(tmp_path, change, message):
    path = save(tmp_path, garble(scan_flop(), change))
    save(tmp_path, flop())
    with pytest.raises(LibertyError) as error:
        write(tmp_path)
    assert str(path) in str(error.value)
    assert message in str(error.value)
    assert not (tmp_path / "lib").exists()


@pytest.mark.parametrize("build", [flop, latch, reset_latch, clock_gate], ids=lambda build: build.__name__)
def test_clear_preset_without_both_low_fails(tmp_path, build):
    data = build()
    data["clear_preset"] = {"var1": "H", "var2": "L"}
    path = save(tmp_path, data)
    with pytest.raises(LibertyError) as error:
        write(tmp_path)
    assert f"{path}: key 'clear_preset': {data['cell']} has no clear and preset" in str(error.value)
    assert not (tmp_path / "lib").exists()


def test_limits_just_inside_pass(tmp_path):
    data = flop()
    data["capacitance"]["CLK"]["rise"] = 0.9999e-12
    data["mpw"][1]["values"][7] = 0.9999e-6
    save(tmp_path, data)
    write(tmp_path)


def test_unreadable_results_file_fails(tmp_path):
    path = save(tmp_path, flop())
    path.write_text(path.read_text()[:200])
    with pytest.raises(LibertyError, match=re.escape(str(path))):
        write(tmp_path)


def test_corners_that_disagree_fail(tmp_path):
    save(tmp_path, flop())
    path = save(tmp_path, latch(temperature=85.0))
    with pytest.raises(LibertyError, match=r"corner\.temperature") as error:
        write(tmp_path)
    assert str(path) in str(error.value)


def test_listed_cell_without_results_fails(tmp_path):
    save(tmp_path, flop())
    with pytest.raises(LibertyError, match="sg13g2_dlhq_1.json: results file missing"):
        write(tmp_path, only=["sg13g2_dfrbp_1", "sg13g2_dlhq_1"])
    assert not (tmp_path / "lib").exists()


def test_no_results_fails(tmp_path):
    with pytest.raises(LibertyError, match="no results files"):
        write(tmp_path)


def test_unknown_corner_fails(tmp_path):
    save(tmp_path, flop("nokit"), "nokit")
    with pytest.raises(LibertyError, match="unknown corner 'nokit'"):
        write(tmp_path, "nokit")


# where the writer may write

def test_refuses_outside_build(tmp_path):
    save(tmp_path, flop())
    with pytest.raises(LibertyError, match="only under"):
        liberty.write("lib", "tt", results_dir=tmp_path / "results", out_dir=tmp_path / "lib")
    assert not (tmp_path / "lib").exists()


@pytest.mark.parametrize("folder", ["lib", "build/../lib", "."])
def test_refuses_project_folders(folder):
    with pytest.raises(LibertyError, match="only under"):
        liberty.write("lib", "tt", out_dir=liberty.ROOT / folder)


def test_build_is_accepted():
    assert liberty._check_target(liberty.BUILD / "lib", False) == (liberty.BUILD / "lib").resolve()


# setup and hold tables that a configuration keeps

INDEX_1 = [1.86e-11, 2.5074e-9]
INDEX_2 = [1.86e-11, 1.74e-10, 2.5074e-9]


def setup_hold(key, timing_type, edge, values, related="CLK"):
    return {"key": key, "pin": "D", "related": related, "timing_type": timing_type, "edge": edge, "index_1": INDEX_1, "index_2": INDEX_2, "values": values}


# every table differs from the others, and rows from columns
FLOP_TABLES = [
    setup_hold("D_setup_rise", "setup_rising", "rise", [[5.1e-11, 6.2e-11, 9.3e-11], [1.4e-10, 1.55e-10, 2.1e-10]]),
    setup_hold("D_setup_fall", "setup_rising", "fall", [[7.1e-11, 8.2e-11, 1.13e-10], [1.8e-10, 1.95e-10, 2.6e-10]]),
    setup_hold("D_hold_rise", "hold_rising", "rise", [[-2.1e-11, -1.5e-11, 3e-12], [-6.2e-11, -5.1e-11, -2.2e-11]]),
]


def flop_with_tables(tables=FLOP_TABLES):
    data = flop()
    data["constraints"] = copy.deepcopy(tables)
    return data


def timing_groups(cell, pin):
    return {(text(group["related_pin"]), text(group["timing_type"])): group for group in pin_of(cell, pin).get_groups("timing")}


def rows_of(group, kind):
    """The values of a 2-D table, row after row (ns)."""
    tables = group.get_groups(kind)
    assert len(tables) == 1
    return [float(x) for row in tables[0].get_array("values") for x in row]


def flat_ns(rows):
    return [x * 1e9 for row in rows for x in row]


def test_kept_tables_only(tmp_path):
    save(tmp_path, flop_with_tables())
    save(tmp_path, latch())
    write(tmp_path, constraints={"sg13g2_dfrbp_1": ["D_hold_rise", "D_setup_rise"]})
    cell = parse_liberty((tmp_path / "lib" / "tt" / "sg13g2_dfrbp_1.lib").read_text()).get_group("cell", "sg13g2_dfrbp_1")
    groups = timing_groups(cell, "D")
    assert list(groups) == [("CLK", "setup_rising"), ("CLK", "hold_rising")]
    setup, hold = groups[("CLK", "setup_rising")], groups[("CLK", "hold_rising")]
    assert setup.get_groups("fall_constraint") == [] and hold.get_groups("fall_constraint") == []
    assert rows_of(setup, "rise_constraint") == pytest.approx(flat_ns(FLOP_TABLES[0]["values"]))
    assert rows_of(hold, "rise_constraint") == pytest.approx(flat_ns(FLOP_TABLES[2]["values"]))
    assert numbers(setup.get_groups("rise_constraint")[0], "index_2") == pytest.approx([x * 1e9 for x in INDEX_2])
    assert numbers(constraints(cell, "CLK")["rise_constraint"], "values") == pytest.approx([x * 1e9 for x in CLK_HIGH])


def test_kept_tables_equal_the_whole_library(tmp_path):
    # the kept fragment is the whole one less the setup_rising fall_constraint
    save(tmp_path, flop_with_tables())
    whole = liberty.write("lib", "tt", results_dir=tmp_path / "results", out_dir=tmp_path / "whole", allow_outside=True)
    kept = write(tmp_path, constraints={"sg13g2_dfrbp_1": ["D_setup_rise", "D_hold_rise"]})
    full_text = whole[0].read_text()
    start = full_text.index("        fall_constraint (constraint_template) {")
    end = full_text.index("        }\n", start) + len("        }\n")
    assert kept[0].read_text() == full_text[:start] + full_text[end:]


def test_cell_left_out_keeps_no_table(tmp_path):
    save(tmp_path, flop_with_tables())
    write(tmp_path, constraints={"sg13g2_dlhq_1": ["D_setup_fall"]})
    cell = parse_liberty((tmp_path / "lib" / "tt" / "sg13g2_dfrbp_1.lib").read_text()).get_group("cell", "sg13g2_dfrbp_1")
    assert pin_of(cell, "D").get_groups("timing") == []


def test_without_a_filter_every_table_is_written(tmp_path):
    save(tmp_path, flop_with_tables())
    write(tmp_path)
    cell = parse_liberty((tmp_path / "lib" / "tt" / "sg13g2_dfrbp_1.lib").read_text()).get_group("cell", "sg13g2_dfrbp_1")
    groups = timing_groups(cell, "D")
    assert len(groups[("CLK", "setup_rising")].get_groups("fall_constraint")) == 1


@pytest.mark.parametrize("held", [FLOP_TABLES[1:], [], None], ids=["another table", "empty list", "no constraints key"])
def test_named_table_missing_from_results_fails(tmp_path, held):
    data = flop_with_tables(held or [])
    if held is None:
        data.pop("constraints")
    path = save(tmp_path, data)
    with pytest.raises(LibertyError) as error:
        write(tmp_path, constraints={"sg13g2_dfrbp_1": ["D_setup_rise", "D_hold_rise"]}, named_by="configs/case.toml")
    missing = "D_setup_rise" if held else "D_setup_rise, D_hold_rise"
    assert f"{path}: no setup or hold table {missing}, which configs/case.toml names for sg13g2_dfrbp_1 at tt" in str(error.value)
    assert not (tmp_path / "lib").exists()


# where each configuration's library goes

def test_full_library_folder_is_build_lib():
    assert liberty.library_folder("lib") == liberty.BUILD / "lib"
    assert liberty.library_folder("lib", "x") == liberty.Path("x")


@pytest.mark.parametrize("name", ["sample", "case_2", "sample-of-lib", "S"])
def test_other_configurations_get_their_own_folder(name):
    assert liberty.library_folder(name) == liberty.BUILD / "lib" / name


@pytest.mark.parametrize("name", ["tt", "ss", "fs", "a/b", "..", ".", "", "sample.x", "-x", "lib/"])
def test_folder_names_refused(name):
    with pytest.raises(LibertyError, match="cannot name a library folder"):
        liberty.library_folder(name)


def test_subset_folder():
    assert liberty.subset_folder("sample", "lib") == liberty.BUILD / "subset" / "sample-of-lib"
    with pytest.raises(LibertyError, match="cannot name a library folder"):
        liberty.subset_folder("sample", "../lib")
    with pytest.raises(LibertyError, match="cannot name a library folder"):
        liberty.subset_folder("tt", "lib")


def test_cells_in_name_order_whatever_the_request(tmp_path):
    save(tmp_path, latch())
    save(tmp_path, flop())
    for order in (["sg13g2_dlhq_1", "sg13g2_dfrbp_1"], ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"]):
        write(tmp_path, only=order)
        text = (tmp_path / "lib" / "slate_sg13g2_tt.lib").read_text()
        assert text.index("cell (sg13g2_dfrbp_1)") < text.index("cell (sg13g2_dlhq_1)"), order
