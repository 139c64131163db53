"""Run configurations, read from configs/NAME.toml."""

import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from slate import cells, kit
from slate.errors import SlateError

KEYS = {"name", "corners", "cells", "cells_at", "constraints", "setting", "refine", "grid", "grid_from", "budget", "search", "unseen"}
GRID_KEYS = {"mpw_ns", "constraint_ns", "constraint_points_ns", "mpw_points_ns"}
SEARCHES = ("seeded", "wide")
UNSEEN = ("measure", "check")
METHODS = ("trap", "gear")


@dataclass(frozen=True)
class Setting:
    """How ngspice steps every transient of a configuration."""

    method: str
    reltol: float
    trtol: float
    max_step: float  # s

    @property
    def options(self):
        return f"method={self.method} reltol={self.reltol:g} trtol={self.trtol:g}"

    @property
    def label(self):
        return f"{self.options} max_step={self.max_step * 1e12:g}ps"

    @classmethod
    def read(cls, table, where):
        if not isinstance(table, dict) or set(table) != {"method", "reltol", "trtol", "max_step_ps"}:
            raise SlateError(f"{where}: [setting] must give exactly method, reltol, trtol and max_step_ps, got {table!r}")
        if table["method"] not in METHODS:
            raise SlateError(f"{where}: setting.method must be one of {', '.join(METHODS)}, got {table['method']!r}")
        numbers = {}
        for key, low, high in (("reltol", 1e-7, 1e-2), ("trtol", 0.1, 50), ("max_step_ps", 0.1, 1000)):
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not low <= value <= high:
                raise SlateError(f"{where}: setting.{key} must be a number from {low:g} to {high:g}, got {value!r}")
            numbers[key] = float(value)
        return cls(table["method"], numbers["reltol"], numbers["trtol"], numbers["max_step_ps"] * 1e-12)


# ngspice's default tolerances under a fixed 10 ps maximum step, which built
# the library up to 2026-12-20
FIXED_10PS = Setting("trap", 1e-3, 7.0, 10e-12)
# the convergence study's reference
REFERENCE = Setting("gear", 1e-3, 7.0, 1e-12)

# The convergence study's report (python -m slate study), which names every
# setting it ran and whether it passed.
STUDY = Path(__file__).resolve().parent.parent / "reports" / "study.json"


def studied(setting, where, study=STUDY):
    """Refuse a setting that the convergence study did not pass."""
    if not Path(study).is_file():
        raise SlateError(f"{where}: the convergence study's report {study} is missing, so setting {setting.label} cannot be checked; run python -m slate study")
    try:
        rows = json.loads(Path(study).read_text())["settings"]
        found = {row["setting"]: row["passed"] for row in rows}
    except (ValueError, KeyError, TypeError) as error:
        raise SlateError(f"{where}: garbled convergence study report {study}: {type(error).__name__}: {error}") from None
    if any(not isinstance(passed, bool) for passed in found.values()):
        raise SlateError(f"{where}: garbled convergence study report {study}: a setting's passed is not true or false")
    if setting.label not in found:
        raise SlateError(f"{where}: setting {setting.label} was not run by the convergence study ({study}); studied: {'; '.join(found)}")
    if not found[setting.label]:
        raise SlateError(f"{where}: setting {setting.label} failed the convergence study ({study}); passed: {'; '.join(k for k, v in found.items() if v)}")
    return setting


@dataclass
class Config:
    name: str
    corners: list
    cells: list
    setting: Setting = FIXED_10PS
    refine: bool = False
    mpw_grid: list = field(default_factory=list)  # seconds
    grid_from: str = ""  # a folder of committed libraries whose grids are re-measured
    search: str = "seeded"  # seeded: bracket around a known width; wide: from T/0.6 up
    unseen: str = "measure"  # measure: search each unseen point; check: bracket it at its bound
    budget: dict = field(default_factory=dict)
    path: Path = None
    cells_at: dict = field(default_factory=dict)  # corner -> the cells run there, where fewer than all
    constraint_grid: list = field(default_factory=list)  # seconds, both axes of a new setup or hold table
    constraints: dict = field(default_factory=dict)  # corner -> "all" or {cell: [table keys]}
    constraint_points: list = field(default_factory=list)  # seconds: the committed index values a sample re-measures
    mpw_points: list = field(default_factory=list)  # seconds: the committed pulse-width index values a sample re-measures

    def constraint_keys(self, corner, cell):
        """The setup and hold tables of a cell measured at a corner, in the cell's order."""
        chosen = self.constraints.get(corner)
        if chosen is None or cell not in self.cells_of(corner):
            return []
        keys = [bench.key for bench in cells.get(cell).constraints]
        if chosen == "all":
            return keys
        return [key for key in keys if key in chosen.get(cell, [])]

    def reports(self, root):
        """Where this configuration's markdown reports go.

        A configuration that re-measures a committed library (grid_from) is a
        check of it, so its reports stay under build/ and never show in git.
        """
        if self.grid_from:
            return Path(root) / "build" / "reports"
        return Path(root) / "reports"

    def cells_of(self, corner):
        """The cells run at a corner, in the configuration's order."""
        if corner not in self.cells_at:
            return list(self.cells)
        return [cell for cell in self.cells if cell in self.cells_at[corner]]

    @property
    def sessions(self):
        """(corner, cell) of every session in the order that the pool starts them.

        A cell's corners follow each other, so that listing the longest cells
        first starts the longest sessions first.
        """
        return [(corner, cell) for cell in self.cells for corner in self.corners if cell in self.cells_of(corner)]


def slews(grid, key, path):
    """A [grid] list of slews in ns, in seconds: positive, finite and increasing."""
    values = grid.get(key, [])
    if not isinstance(values, list) or any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0 for v in values):
        raise SlateError(f"{path}: grid.{key} must be a list of positive numbers (ns), got {values!r}")
    found = [float(value) * 1e-9 for value in values]
    if any(b <= a for a, b in zip(found, found[1:])):
        raise SlateError(f"{path}: grid.{key} must increase, got {values!r}")
    return found


def load(path, study=STUDY):
    path = Path(path)
    if not path.is_file():
        raise SlateError(f"configuration missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SlateError(f"garbled configuration {path}: {error}") from None
    unknown = set(data) - KEYS
    if unknown:
        raise SlateError(f"{path}: unknown key(s) {', '.join(sorted(unknown))}")
    for key in ("name", "corners", "cells"):
        if key not in data:
            raise SlateError(f"{path}: missing key {key}")
    for name in data["cells"]:
        cells.get(name)
    for name in data["corners"]:
        if name not in kit.CORNERS:
            raise SlateError(f"{path}: unknown corner {name}; known: {', '.join(kit.CORNERS)}")
    grid = data.get("grid", {})
    if not isinstance(grid, dict):
        raise SlateError(f"{path}: grid must be a table, got {grid!r}")
    unknown = set(grid) - GRID_KEYS
    if unknown:
        raise SlateError(f"{path}: unknown key(s) in [grid]: {', '.join(sorted(unknown))}; known: {', '.join(sorted(GRID_KEYS))}")
    mpw_grid = slews(grid, "mpw_ns", path)
    if not mpw_grid and not data.get("grid_from"):
        raise SlateError(f"{path}: give grid.mpw_ns or grid_from")
    cells_at = data.get("cells_at", {})
    if not isinstance(cells_at, dict):
        raise SlateError(f"{path}: cells_at must be a table of cell lists by corner, got {cells_at!r}")
    for name, chosen in cells_at.items():
        if name not in data["corners"]:
            raise SlateError(f"{path}: cells_at names corner {name}, which is not in corners")
        if not isinstance(chosen, list) or not chosen or any(not isinstance(cell, str) for cell in chosen):
            raise SlateError(f"{path}: cells_at.{name} must be a list of cell names, got {chosen!r}")
        for cell in chosen:
            if cell not in data["cells"]:
                raise SlateError(f"{path}: cells_at.{name} names {cell}, which is not in cells")
        if len(set(chosen)) != len(chosen):
            raise SlateError(f"{path}: cells_at.{name} names a cell twice")
    constraint_grid = slews(grid, "constraint_ns", path)
    constraints = data.get("constraints", {})
    if not isinstance(constraints, dict):
        raise SlateError(f"{path}: constraints must be a table by corner, got {constraints!r}")
    for name, chosen in constraints.items():
        if name not in data["corners"]:
            raise SlateError(f"{path}: constraints names corner {name}, which is not in corners")
        if chosen == "all":
            continue
        if not isinstance(chosen, dict) or not chosen:
            raise SlateError(f"{path}: constraints.{name} must be \"all\" or a table of table keys by cell, got {chosen!r}")
        for cell, keys in chosen.items():
            if cell not in data["cells"] or (name in cells_at and cell not in cells_at[name]):
                raise SlateError(f"{path}: constraints.{name} names {cell}, which is not run at {name}")
            known = [bench.key for bench in cells.get(cell).constraints]
            if not isinstance(keys, list) or not keys or any(key not in known for key in keys) or len(set(keys)) != len(keys):
                raise SlateError(f"{path}: constraints.{name}.{cell} must list some of {', '.join(known) or 'no tables'}, got {keys!r}")
    constraint_points = slews(grid, "constraint_points_ns", path)
    if constraint_points and not data.get("grid_from"):
        raise SlateError(f"{path}: grid.constraint_points_ns picks points of committed tables, so it needs grid_from")
    mpw_points = slews(grid, "mpw_points_ns", path)
    if mpw_points and not data.get("grid_from"):
        raise SlateError(f"{path}: grid.mpw_points_ns picks points of committed pulse-width tables, so it needs grid_from")
    if constraints and not constraint_grid and not data.get("grid_from"):
        raise SlateError(f"{path}: constraints need grid.constraint_ns or grid_from")
    search = data.get("search", "seeded")
    if search not in SEARCHES:
        raise SlateError(f"{path}: search must be one of {', '.join(SEARCHES)}, got {search!r}")
    unseen = data.get("unseen", "measure")
    if unseen not in UNSEEN:
        raise SlateError(f"{path}: unseen must be one of {', '.join(UNSEEN)}, got {unseen!r}")
    if "setting" not in data:
        raise SlateError(f"{path}: missing [setting] (method, reltol, trtol, max_step_ps)")
    setting = studied(Setting.read(data["setting"], path), path, study)
    return Config(
        name=data["name"],
        corners=list(data["corners"]),
        cells=list(data["cells"]),
        setting=setting,
        refine=bool(data.get("refine", False)),
        mpw_grid=mpw_grid,
        grid_from=data.get("grid_from", ""),
        search=search,
        unseen=unseen,
        budget=data.get("budget", {}),
        path=path,
        cells_at=dict(cells_at),
        constraint_grid=constraint_grid,
        constraints=dict(constraints),
        constraint_points=constraint_points,
        mpw_points=mpw_points,
    )
