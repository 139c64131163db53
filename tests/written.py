"""The committed libraries that the STA and Yosys tests read."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib"
CORNER = LIB / "slate_sg13g2_tt.lib"
REQUIRED = [CORNER, LIB / "tt" / "sg13g2_dfrbp_1.lib", LIB / "tt" / "sg13g2_dlhq_1.lib"]


def libraries():
    written = set(LIB.glob("*.lib")) | set(LIB.glob("*/*.lib"))
    return sorted(written | set(REQUIRED))


def name(path):
    return str(path.relative_to(ROOT))


def require(path):
    if not path.is_file():
        pytest.fail(f"{name(path)} is missing; the Liberty writer has not produced it yet")
