"""Paths and facts read from the IHP SG13G2 kit."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from slate.errors import KitError

KIT = "ihp-sg13g2"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    shipped: str  # shipped sg13g2_stdcell library compared with, or "" where the kit has none
    delay_scale: float = 1.0  # the seeded window's delay guess at this corner, over that at tt

    @property
    def section(self):
        return f"mos_{self.process}"


# Corner factors of the seeded window's delay guess. The largest relaxed delay
# of run lib 2026-12-20T04:51:06Z was 1.31 times the tt guess at ss (sg13g2_dfrbp_2 RESET_B low at
# 0.0966 ns), 0.85 at sf and fs and 0.57 at ff, and a scratch wide search at
# 0.6408 and 2.5074 ns found at most 1.32 at ss. The summary of every run
# checks each table against them.
CORNERS = {
    "tt": Corner("tt", "tt", 1.20, 25.0, "sg13g2_stdcell_typ_1p20V_25C"),
    "ss": Corner("ss", "ss", 1.08, 125.0, "sg13g2_stdcell_slow_1p08V_125C", delay_scale=1.5),
    "ff": Corner("ff", "ff", 1.32, -40.0, "sg13g2_stdcell_fast_1p32V_m40C"),
    "sf": Corner("sf", "sf", 1.20, 25.0, "", delay_scale=1.25),
    "fs": Corner("fs", "fs", 1.20, 25.0, "", delay_scale=1.25),
}

# header attributes taken from the shipped Liberty
UNIT_KEYS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
THRESHOLD_KEYS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
HEADER_KEYS = ("delay_model", *UNIT_KEYS, "capacitive_load_unit", *THRESHOLD_KEYS, "default_max_transition")


def kit_root(pdk_root=None):
    raw = str(pdk_root or os.environ.get("PDK_ROOT", "")).strip()
    if not raw:
        raise KitError(f"PDK_ROOT is unset; set it to the folder that contains {KIT}")
    root = Path(raw)
    if not (root / KIT).is_dir():
        raise KitError(f"PDK_ROOT={root} holds no {KIT}; set PDK_ROOT to the folder that contains {KIT}")
    return root / KIT


def models_dir(pdk_root=None):
    return kit_root(pdk_root) / "libs.tech" / "ngspice" / "models"


def spiceinit(pdk_root=None):
    path = kit_root(pdk_root) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"kit .spiceinit missing: {path}")
    return path


def stdcell_dir(pdk_root=None):
    return kit_root(pdk_root) / "libs.ref" / "sg13g2_stdcell"


def corner_sections(path):
    """Section names of a corner file, from its .LIB lines."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"corner file missing: {path}")
    sections = []
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*\.lib\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            sections.append(match.group(1))
    if not sections:
        raise KitError(f"no .LIB section found in {path}")
    return sections


def corner(name, pdk_root=None, corner_file=None):
    """The corner by name, refused unless its section is in cornerMOSlv.lib."""
    corner_file = Path(corner_file) if corner_file else models_dir(pdk_root) / "cornerMOSlv.lib"
    sections = corner_sections(corner_file)
    known = CORNERS.get(name)
    section = known.section if known else f"mos_{name}"
    if known is None or section not in sections:
        raise KitError(
            f"corner '{name}': section {section} not in {corner_file}; sections found: {', '.join(sections)}"
        )
    return known


def shipped_library(corner_name, pdk_root=None):
    known = CORNERS[corner_name]
    if not known.shipped:
        return None
    return stdcell_dir(pdk_root) / "lib" / f"{known.shipped}.lib"


def read_header(path):
    """Units, thresholds and slew derate of a shipped Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"shipped Liberty missing: {path}")
    text = path.read_text(errors="replace")

    # the header ends where the first cell begins, so only that part is parsed
    cut = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    head = text[: cut.start()] + "\n}\n" if cut else text
    try:
        library = parse_liberty(head)
    except Exception as error:
        raise KitError(f"garbled Liberty header in {path}: {str(error).splitlines()[0]}") from None

    header = {}
    for key in HEADER_KEYS:
        value = library[key]
        if value is None:
            raise KitError(f"Liberty header of {path} has no {key}")
        header[key] = _plain(value)
    capacitive = library.get_attributes("capacitive_load_unit")
    if not capacitive:
        raise KitError(f"Liberty header of {path} has no capacitive_load_unit")
    header["capacitive_load_unit"] = [_plain(v) for v in capacitive[0]]
    _check_units(header, path)
    return header


def _plain(value):
    if isinstance(value, (int, float)):
        return value
    text = str(value)
    return text.strip('"')


UNIT_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _check_units(header, path):
    match = re.fullmatch(r"1\s*([fpnum]?)s", str(header["time_unit"]))
    if not match:
        raise KitError(f"time_unit '{header['time_unit']}' in {path} is not understood")
    value, unit = header["capacitive_load_unit"]
    if float(value) != 1 or str(unit).lower() not in ("ff", "pf"):
        raise KitError(f"capacitive_load_unit {header['capacitive_load_unit']} in {path} is not understood")


def time_scale(header):
    """Seconds per Liberty time unit."""
    return UNIT_SCALE[re.fullmatch(r"1\s*([fpnum]?)s", str(header["time_unit"])).group(1)]


def capacitance_scale(header):
    """Farads per Liberty capacitance unit."""
    return UNIT_SCALE[str(header["capacitive_load_unit"][1]).lower()[0]]


def cell_netlist(cell, pdk_root=None, netlist=None):
    """The kit subcircuit of a cell, as text from .subckt to .ends."""
    netlist = Path(netlist) if netlist else stdcell_dir(pdk_root) / "spice" / "sg13g2_stdcell.spice"
    if not netlist.is_file():
        raise KitError(f"kit netlist missing: {netlist}")
    lines, inside = [], False
    for line in netlist.read_text(errors="replace").splitlines():
        words = line.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(lines) + "\n"
    raise KitError(f"cell {cell} not found in {netlist}")


def cell_ports(cell, pdk_root=None, netlist=None):
    first = cell_netlist(cell, pdk_root, netlist).splitlines()[0].split()
    return first[2:]


def cell_area(cell, pdk_root=None, lef=None):
    """Cell area in square microns from the kit LEF."""
    lef = Path(lef) if lef else stdcell_dir(pdk_root) / "lef" / "sg13g2_stdcell.lef"
    if not lef.is_file():
        raise KitError(f"kit LEF missing: {lef}")
    inside = False
    for line in lef.read_text(errors="replace").splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            return round(float(words[1]) * float(words[3]), 6)
        elif inside and words[:1] == ["END"] and words[1:2] == [cell]:
            break
    raise KitError(f"no SIZE for {cell} in {lef}")
