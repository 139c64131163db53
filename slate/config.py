"""Run configurations, read from configs/NAME.toml."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from slate import cells, kit
from slate.errors import SlateError

KEYS = {"name", "corners", "cells", "options", "refine", "grid", "grid_from", "budget", "search", "unseen"}
SEARCHES = ("seeded", "wide")
UNSEEN = ("measure", "check")


@dataclass
class Config:
    name: str
    corners: list
    cells: list
    options: str = "method=trap"
    refine: bool = False
    mpw_grid: list = field(default_factory=list)  # seconds
    grid_from: str = ""  # a folder of committed libraries whose grids are re-measured
    search: str = "seeded"  # seeded: bracket around a known width; wide: from T/0.6 up
    unseen: str = "measure"  # measure: search each unseen point; check: bracket it at its bound
    budget: dict = field(default_factory=dict)
    path: Path = None


def load(path):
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
    values = grid.get("mpw_ns", [])
    if not isinstance(values, list) or any(isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0 for v in values):
        raise SlateError(f"{path}: grid.mpw_ns must be a list of positive numbers (ns), got {values!r}")
    mpw_grid = [float(value) * 1e-9 for value in values]
    if any(b <= a for a, b in zip(mpw_grid, mpw_grid[1:])):
        raise SlateError(f"{path}: grid.mpw_ns must increase")
    if not mpw_grid and not data.get("grid_from"):
        raise SlateError(f"{path}: give grid.mpw_ns or grid_from")
    search = data.get("search", "seeded")
    if search not in SEARCHES:
        raise SlateError(f"{path}: search must be one of {', '.join(SEARCHES)}, got {search!r}")
    unseen = data.get("unseen", "measure")
    if unseen not in UNSEEN:
        raise SlateError(f"{path}: unseen must be one of {', '.join(UNSEEN)}, got {unseen!r}")
    return Config(
        name=data["name"],
        corners=list(data["corners"]),
        cells=list(data["cells"]),
        options=data.get("options", "method=trap"),
        refine=bool(data.get("refine", False)),
        mpw_grid=mpw_grid,
        grid_from=data.get("grid_from", ""),
        search=search,
        unseen=unseen,
        budget=data.get("budget", {}),
        path=path,
    )
