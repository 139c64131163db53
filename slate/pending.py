"""signoff/pending: one row per unmet figure or part not built yet."""

import re
from pathlib import Path

from slate.errors import SlateError

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
KEY = re.compile(r"^[A-Za-z0-9_*.-]+(:[^\s:]+){1,2}$")

def read(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise SlateError(f"pending list missing: {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise SlateError(f"{path} line {number}: not 'KEY reason': {line}")
        rows.append((parts[0], parts[1].strip()))
    return rows


# accuracy gates never stand on the list
GATES = ("unseen", "timed_paths", "kit_median", "reference")


def gate_rows(rows):
    """Rows that name an accuracy gate; CI fails when there is one."""
    found = []
    for key, reason in rows:
        parts = key.split(":")[1:]
        if parts[:1] == ["goals"]:
            parts = parts[1:]
        check = ":".join(parts)
        if any(re.match(rf"{gate}($|[:_])", check) for gate in GATES):
            found.append((key, reason))
    return found


def set_row(key, reason, path=PENDING):
    path = Path(path)
    lines = path.read_text().splitlines() if path.is_file() else []
    row = f"{key}  {reason}"
    for number, line in enumerate(lines):
        if line.split(None, 1)[:1] == [key]:
            lines[number] = row
            break
    else:
        lines.append(row)
    path.write_text("\n".join(lines) + "\n")


def remove_row(key, path=PENDING):
    path = Path(path)
    if not path.is_file():
        return
    lines = [line for line in path.read_text().splitlines() if line.split(None, 1)[:1] != [key]]
    path.write_text("\n".join(lines) + "\n")
