"""Liberty writer: results files in, one library per corner and one fragment per cell out."""

import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from slate import __version__, cells, kit
from slate.errors import SlateError
from slate.measure.constraint_tables import select
from slate.table import TableError, check_index, check_values, select_points

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

GENERATOR = f"slate write {__version__}"
TEMPLATE = "mpw_constraint"
CONSTRAINT = {"high": "rise_constraint", "low": "fall_constraint"}
TEMPLATE_2D = "constraint_template"
EDGE = {"rise": "rise_constraint", "fall": "fall_constraint"}

# Results are in SI units. A time of a microsecond or more, or a pin capacitance
# of a picofarad or more, means a value was stored in ns, ps or fF by mistake.
TIME_LIMIT = 1e-6
CAPACITANCE_LIMIT = 1e-12
FORMAT = 1


class LibertyError(SlateError):
    pass


@dataclass
class Arc:
    pin: str
    pulse: str
    index: list
    values: list


@dataclass
class Constraint:
    key: str
    pin: str
    related: str
    timing_type: str
    edge: str
    index_1: list
    index_2: list
    values: list  # one row per index_1 value


@dataclass
class Result:
    path: Path
    cell: cells.Cell
    run: str
    corner: dict
    area: float
    max_transition: float
    capacitance: dict
    arcs: list
    clear_preset: dict = None  # clear_preset_var1 and 2, for a cell with clear and preset
    constraints: list = None
    left_out: set = field(default_factory=set)  # tables that the unseen check found over their bound


# reading results

def _fail(path, key, message):
    raise LibertyError(f"{path}: key '{key}': {message}")


def _get(data, key, path, kind, label=None):
    label = label or key
    if isinstance(data, dict) and key in data:
        value = data[key]
    elif isinstance(data, list) and isinstance(key, int) and key < len(data):
        value = data[key]
    else:
        _fail(path, label, "missing")
    if kind in (int, float) and isinstance(value, bool):
        _fail(path, label, f"expected a number, found {value!r}")
    if kind is float:
        if not isinstance(value, (int, float)):
            _fail(path, label, f"expected a number, found {value!r}")
        if not math.isfinite(value):
            _fail(path, label, f"not a finite number: {value!r}")
        return float(value)
    if not isinstance(value, kind):
        _fail(path, label, f"expected {kind.__name__}, found {type(value).__name__}")
    return value


def _time(data, key, path, label=None):
    value = _get(data, key, path, float, label)
    if not 0 < value < TIME_LIMIT:
        _fail(path, label or key, f"{value!r} s is not a time in seconds (expected 0 < t < {TIME_LIMIT:g} s)")
    return value


def _times(values, path, label):
    if not values:
        _fail(path, label, "empty")
    return [_time(values, n, path, f"{label}[{n}]") for n in range(len(values))]


def read_result(path, config_name, corner_name):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise LibertyError(f"{path}: results file missing") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LibertyError(f"{path}: not a readable results file: {error}") from None
    if not isinstance(data, dict):
        raise LibertyError(f"{path}: not a results file (top level is {type(data).__name__})")

    # identity
    if _get(data, "format", path, int) != FORMAT:
        _fail(path, "format", f"format {data['format']!r} is not {FORMAT}")
    _get(data, "generator", path, str)
    run = _get(data, "run", path, str)
    if not run.strip() or "*/" in run:
        _fail(path, "run", f"{run!r} cannot name the run in a Liberty comment")
    if _get(data, "config", path, str) != config_name:
        _fail(path, "config", f"'{data['config']}' is not the configuration written ({config_name})")
    name = _get(data, "cell", path, str)
    if name != path.stem:
        _fail(path, "cell", f"'{name}' does not match the file name")
    try:
        cell = cells.get(name)
    except SlateError as error:
        _fail(path, "cell", str(error))

    # corner
    corner = _get(data, "corner", path, dict)
    if _get(corner, "name", path, str, "corner.name") != corner_name:
        _fail(path, "corner.name", f"'{corner['name']}' is not the corner written ({corner_name})")
    vdd = _get(corner, "vdd", path, float, "corner.vdd")
    if not 0.5 < vdd < 5:
        _fail(path, "corner.vdd", f"{vdd!r} V is not a supply voltage")
    temperature = _get(corner, "temperature", path, float, "corner.temperature")
    if not -273.15 < temperature < 400:
        _fail(path, "corner.temperature", f"{temperature!r} C is not a temperature")

    area = _get(data, "area_um2", path, float)
    if area <= 0:
        _fail(path, "area_um2", f"{area!r} is not an area")
    max_transition = _time(data, "max_transition", path)

    # pin capacitance
    capacitance = _get(data, "capacitance", path, dict)
    loads = {}
    for pin in cell.inputs:
        both = _get(capacitance, pin, path, dict, f"capacitance.{pin}")
        loads[pin] = {}
        for edge in ("rise", "fall"):
            value = _get(both, edge, path, float, f"capacitance.{pin}.{edge}")
            if not 0 < value < CAPACITANCE_LIMIT:
                _fail(
                    path,
                    f"capacitance.{pin}.{edge}",
                    f"{value!r} F is not a pin capacitance in farads (expected 0 < C < {CAPACITANCE_LIMIT:g} F)",
                )
            loads[pin][edge] = value
    for pin in capacitance:
        if pin not in loads:
            _fail(path, f"capacitance.{pin}", f"{cell.name} has no input pin {pin}")

    # pulse-width tables
    entries = _get(data, "mpw", path, list)
    arcs = {}
    for n, entry in enumerate(entries):
        label = f"mpw[{n}]"
        pin = _get(entry, "pin", path, str, f"{label}.pin")
        if pin not in cell.inputs:
            _fail(path, f"{label}.pin", f"{cell.name} has no input pin {pin}")
        pulse = _get(entry, "pulse", path, str, f"{label}.pulse")
        if pulse not in CONSTRAINT:
            _fail(path, f"{label}.pulse", f"'{pulse}' is neither high nor low")
        if (pin, pulse) in arcs:
            _fail(path, label, f"second table for {pin} {pulse}")
        index = _times(_get(entry, "index", path, list, f"{label}.index"), path, f"{label}.index")
        values = _times(_get(entry, "values", path, list, f"{label}.values"), path, f"{label}.values")
        try:
            check_index(index, "index")
        except TableError as error:
            _fail(path, f"{label}.index", str(error))
        try:
            check_values(values, (len(index),), "values")
        except TableError as error:
            _fail(path, f"{label}.values", str(error))
        if not math.isclose(index[-1], max_transition, rel_tol=1e-9):
            _fail(
                path,
                f"{label}.index",
                f"last point {index[-1]!r} s is not the pin's max_transition {max_transition!r} s",
            )
        arcs[(pin, pulse)] = Arc(pin, pulse, index, values)

    expected = {(bench.pin, bench.pulse) for bench in cell.mpw}
    for pin, pulse in sorted(expected - set(arcs)):
        _fail(path, "mpw", f"no table for {pin} {pulse}, which {cell.name} must have")
    for pin, pulse in sorted(set(arcs) - expected):
        _fail(path, "mpw", f"table for {pin} {pulse}, which {cell.name} does not describe")

    # setup and hold tables; a results file may hold none, or some of the cell's
    benches = {bench.key: bench for bench in cell.constraints}
    constraints = []
    for n, entry in enumerate(_get(data, "constraints", path, list) if "constraints" in data else []):
        label = f"constraints[{n}]"
        key = _get(entry, "key", path, str, f"{label}.key")
        if key not in benches:
            _fail(path, f"{label}.key", f"{cell.name} has no setup or hold table {key}")
        bench = benches[key]
        for field, expected in (("pin", bench.pin), ("related", bench.related), ("timing_type", bench.timing_type), ("edge", bench.edge)):
            if _get(entry, field, path, str, f"{label}.{field}") != expected:
                _fail(path, f"{label}.{field}", f"'{entry[field]}' is not {expected}, as {key} of {cell.name} is")
        if any(other.key == key for other in constraints):
            _fail(path, label, f"second table {key}")
        indexes = []
        for axis in ("index_1", "index_2"):
            index = _times(_get(entry, axis, path, list, f"{label}.{axis}"), path, f"{label}.{axis}")
            try:
                check_index(index, axis)
            except TableError as error:
                _fail(path, f"{label}.{axis}", str(error))
            if not math.isclose(index[-1], max_transition, rel_tol=1e-9):
                _fail(path, f"{label}.{axis}", f"last point {index[-1]!r} s is not the pin's max_transition {max_transition!r} s")
            indexes.append(index)
        rows = _get(entry, "values", path, list, f"{label}.values")
        values = []
        for i, row in enumerate(rows):
            if not isinstance(row, list):
                _fail(path, f"{label}.values[{i}]", "not a row of values")
            line = []
            for j in range(len(row)):
                value = _get(row, j, path, float, f"{label}.values[{i}][{j}]")
                if not abs(value) < TIME_LIMIT:
                    _fail(path, f"{label}.values[{i}][{j}]", f"{value!r} s is not a time in seconds (expected |t| < {TIME_LIMIT:g} s)")
                line.append(value)
            values.append(line)
        try:
            check_values(values, (len(indexes[0]), len(indexes[1])), "values")
        except TableError as error:
            _fail(path, f"{label}.values", str(error))
        constraints.append(Constraint(key, bench.pin, bench.related, bench.timing_type, bench.edge, indexes[0], indexes[1], values))

    # outputs with clear and preset asserted together
    clear_preset = None
    if cell.both_low:
        joint = _get(data, "clear_preset", path, dict)
        clear_preset = {}
        for key in ("var1", "var2"):
            value = _get(joint, key, path, str, f"clear_preset.{key}")
            if value not in ("H", "L"):
                _fail(path, f"clear_preset.{key}", f"{value!r} is neither H nor L")
            clear_preset[key] = value
    elif "clear_preset" in data:
        _fail(path, "clear_preset", f"{cell.name} has no clear and preset to assert together")

    return Result(path, cell, run, corner, area, max_transition, loads, list(arcs.values()), clear_preset, constraints)


# formatting

def number(value, digits=6):
    return f"{value:.{digits}g}"


def _list(values, scale):
    return ", ".join(number(value / scale) for value in values)


def header_text(library, corner_name, corner, header):
    vdd = number(corner["vdd"])
    temperature = number(corner["temperature"])
    capacitive_value, capacitive_unit = header["capacitive_load_unit"]
    lines = [
        f"library ({library}) {{",
        f"  delay_model : {header['delay_model']};",
    ]
    for key in kit.UNIT_KEYS:
        lines.append(f'  {key} : "{header[key]}";')
    lines.append(f"  capacitive_load_unit ({capacitive_value}, {capacitive_unit});")
    for key in kit.THRESHOLD_KEYS:
        lines.append(f"  {key} : {header[key]};")
    lines += [
        "  nom_process : 1;",
        f"  nom_voltage : {vdd};",
        f"  nom_temperature : {temperature};",
        f"  operating_conditions ({corner_name}) {{",
        "    process : 1;",
        f"    voltage : {vdd};",
        f"    temperature : {temperature};",
        "  }",
        f"  default_operating_conditions : {corner_name};",
        f"  voltage_map (VDD, {vdd});",
        "  voltage_map (VSS, 0);",
        f"  lu_table_template ({TEMPLATE}) {{",
        "    variable_1 : constrained_pin_transition;",
        "  }",
        f"  lu_table_template ({TEMPLATE_2D}) {{",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        "  }",
    ]
    return "\n".join(lines) + "\n"


def cell_text(result, time_unit, capacitance_unit):
    cell = result.cell
    lines = [
        f"  cell ({cell.name}) {{",
        f"    area : {number(result.area, 10)};",
    ]
    lines += [f"    {line}" for line in cell.attributes]
    lines += [
        "    pg_pin (VDD) {",
        "      pg_type : primary_power;",
        "      voltage_name : VDD;",
        "    }",
        "    pg_pin (VSS) {",
        "      pg_type : primary_ground;",
        "      voltage_name : VSS;",
        "    }",
    ]
    group = cell.group
    if cell.both_low:
        group = group.replace("{var1}", result.clear_preset["var1"]).replace("{var2}", result.clear_preset["var2"])
    lines += ["    " + line for line in group.splitlines()]

    for pin in cell.pins:
        lines += [f"    pin ({pin.name}) {{", f"      direction : {pin.direction};"]
        if pin.direction != "internal":
            lines += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        if pin.clock:
            lines.append("      clock : true;")
        if pin.function:
            lines.append(f'      function : "{pin.function}";')
        lines += [f"      {line}" for line in pin.attributes]
        if pin.direction == "input":
            load = result.capacitance[pin.name]
            lines += [
                f"      capacitance : {number(max(load['rise'], load['fall']) / capacitance_unit)};",
                f"      rise_capacitance : {number(load['rise'] / capacitance_unit)};",
                f"      fall_capacitance : {number(load['fall'] / capacitance_unit)};",
                f"      max_transition : {number(result.max_transition / time_unit)};",
            ]
        arcs = {arc.pulse: arc for arc in result.arcs if arc.pin == pin.name}
        if arcs:
            lines += [
                "      timing () {",
                f'        related_pin : "{pin.name}";',
                "        timing_type : min_pulse_width;",
            ]
            for pulse in ("high", "low"):
                if pulse in arcs:
                    lines += [
                        f"        {CONSTRAINT[pulse]} ({TEMPLATE}) {{",
                        f'          index_1 ("{_list(arcs[pulse].index, time_unit)}");',
                        f'          values ("{_list(arcs[pulse].values, time_unit)}");',
                        "        }",
                    ]
            lines.append("      }")
        groups = {}
        for table in result.constraints or []:
            if table.pin == pin.name:
                groups.setdefault((table.related, table.timing_type), {})[table.edge] = table
        for (related, timing_type), tables in groups.items():
            lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {timing_type};"]
            for edge in ("rise", "fall"):
                if edge not in tables:
                    continue
                table = tables[edge]
                rows = ", \\\n                  ".join(f'"{_list(row, time_unit)}"' for row in table.values)
                lines += [
                    f"        {EDGE[edge]} ({TEMPLATE_2D}) {{",
                    f'          index_1 ("{_list(table.index_1, time_unit)}");',
                    f'          index_2 ("{_list(table.index_2, time_unit)}");',
                    f"          values ({rows});",
                    "        }",
                ]
            lines.append("      }")
        lines.append("    }")

    lines.append("  }")
    return "\n".join(lines) + "\n"


def banner(runs, config_name, corner_name):
    named = "; ".join(sorted(set(runs)))
    return f"/* Written by {GENERATOR} from results of config {config_name}, corner {corner_name}, run {named} */\n"


# writing

# the configuration whose library install copies to lib/
FULL = "lib"


def library_folder(config_name, base=None):
    """Folder of a configuration's Liberty under base (build/lib by default): base itself for the full library, base/NAME for any other.

    A name that is a corner's, or more than one plain word, would put its files
    among the full library's, so it is refused.
    """
    base = BUILD / "lib" if base is None else Path(base)
    if config_name == FULL:
        return base
    if config_name in kit.CORNERS or not re.fullmatch(r"[A-Za-z0-9][A-Za-z0-9_-]*", config_name):
        raise LibertyError(f"configuration name {config_name!r} cannot name a library folder beside the corners of {base}")
    return base / config_name


def subset_folder(config_name, source):
    """Where a configuration's cells, corners and tables are written from the results of another, before install."""
    for name in (config_name, source):
        library_folder(name)
    return BUILD / "subset" / f"{config_name}-of-{source}"


def _check_target(out_dir, allow_outside):
    target = Path(out_dir).resolve()
    if allow_outside or target.is_relative_to(BUILD.resolve()):
        return target
    raise LibertyError(f"refusing to write Liberty to {target}: the writer writes only under {BUILD}")


def drop_left_out(result, path):
    """Leave out the tables that the unseen check of the same run found over their bound."""
    if not path.is_file():
        return result
    try:
        tables = json.loads(path.read_text())["tables"]
        own = [entry for entry in tables if entry["cell"] == result.cell.name]
        names = {entry["table"] for entry in own}
        runs = {entry["run"] for entry in own}
    except (ValueError, KeyError, TypeError) as error:
        raise LibertyError(f"{path}: not a list of tables left out: {error}") from None
    if runs - {result.run}:
        raise LibertyError(f"{path} lists tables of {result.cell.name} from run {', '.join(sorted(runs))}, the results are of run {result.run}; run the unseen check again")
    result.left_out = names
    result.arcs = [arc for arc in result.arcs if f"{arc.pin}_{arc.pulse}" not in names]
    result.constraints = [table for table in result.constraints or [] if table.key not in names]
    return result


def keep_constraints(result, keys, named_by="the configuration", points=None):
    """Keep the named setup and hold tables of a result, in the cell's order; a named table that the results lack fails.

    With points (s), each kept table is cut to those index values on both axes.
    """

    held = {table.key: table for table in result.constraints or []}
    for table in held.values():
        if points:
            try:
                table.index_1, table.index_2, table.values = select(table.index_1, table.index_2, table.values, points, f"{result.path} {table.key}")
            except SlateError as error:
                raise LibertyError(str(error)) from None
    missing = [key for key in keys if key not in held and key not in result.left_out]
    if missing:
        raise LibertyError(
            f"{result.path}: no setup or hold table {', '.join(missing)}, which {named_by} names for {result.cell.name} at {result.corner['name']}"
        )
    order = [bench.key for bench in result.cell.constraints]
    result.constraints = [held[key] for key in order if key in keys and key in held]
    return result


def cut_pulse_widths(result, points):
    """Cut every pulse-width table of a result to the given index values (s)."""
    for arc in result.arcs:
        try:
            arc.index, arc.values = select_points(arc.index, arc.values, points, f"{result.path} {arc.pin}_{arc.pulse}")
        except SlateError as error:
            raise LibertyError(str(error)) from None
    return result


def write(config_name, corner_name, results_dir="build/results", out_dir="build/lib", only=None, allow_outside=False, constraints=None, named_by="the configuration", points=None, mpw_points=None):
    """Write one fragment per cell and the corner's library; returns the paths written.

    constraints ({cell: [table keys]}) keeps only the named setup and hold tables
    of each cell, none for a cell it leaves out; without it every table of the results is written.
    points and mpw_points (s) cut the kept setup and hold tables and the pulse-width tables to those index values.
    """
    target = _check_target(out_dir, allow_outside)
    if corner_name not in kit.CORNERS:
        raise LibertyError(f"unknown corner '{corner_name}'; known: {', '.join(kit.CORNERS)}")

    # results
    folder = Path(results_dir) / config_name / corner_name
    if only is not None:
        names = [only] if isinstance(only, str) else list(only)
        if not names:
            raise LibertyError("no cell asked for")
        paths = [folder / f"{name}.json" for name in names]
        for path in paths:
            if not path.is_file():
                raise LibertyError(f"{path}: results file missing for cell {path.stem}")
    else:
        paths = sorted(folder.glob("*.json"))
        if not paths:
            raise LibertyError(f"no results files in {folder}")
    # cells in name order, whichever way they were asked for, so that every library of a corner compares equal
    results = sorted((read_result(path, config_name, corner_name) for path in paths), key=lambda result: result.cell.name)
    results = [drop_left_out(result, Path(results_dir) / config_name / f"left_out_{corner_name}.json") for result in results]
    if constraints is not None:
        results = [keep_constraints(result, constraints.get(result.cell.name, []), named_by, points) for result in results]
    if mpw_points:
        results = [cut_pulse_widths(result, mpw_points) for result in results]

    # every cell of one library must come from the same supply and temperature
    corner = results[0].corner
    for result in results[1:]:
        for key in ("vdd", "temperature"):
            if result.corner[key] != corner[key]:
                raise LibertyError(
                    f"{result.path}: key 'corner.{key}': {result.corner[key]!r} differs from "
                    f"{corner[key]!r} in {results[0].path}"
                )

    # header from the shipped library of the corner, or of tt where the kit has none
    shipped = kit.shipped_library(corner_name) or kit.shipped_library("tt")
    header = kit.read_header(shipped)
    time_unit = kit.time_scale(header)
    capacitance_unit = kit.capacitance_scale(header)
    library = f"slate_sg13g2_{corner_name}"
    head = header_text(library, corner_name, corner, header)
    bodies = {result.cell.name: cell_text(result, time_unit, capacitance_unit) for result in results}

    # files
    fragments = target / corner_name
    fragments.mkdir(parents=True, exist_ok=True)
    written = []
    for result in results:
        path = fragments / f"{result.cell.name}.lib"
        text = banner([result.run], config_name, corner_name) + head + bodies[result.cell.name] + "}\n"
        path.write_text(text)
        written.append(path)
    whole = target / f"{library}.lib"
    text = banner([r.run for r in results], config_name, corner_name) + head + "".join(bodies.values()) + "}\n"
    whole.write_text(text)
    written.append(whole)
    return written
