"""The [setting] table of configs/lib.toml, for test configurations, which must carry one."""

import tomllib
from pathlib import Path

LIB = Path(__file__).resolve().parent.parent / "configs" / "lib.toml"
_table = tomllib.loads(LIB.read_text())["setting"]

SETTING = "\n[setting]\n" + "".join(f"{key} = {value!r}\n".replace("'", '"') for key, value in _table.items())
