import json
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib"
CORNER = LIB / "slate_sg13g2_tt.lib"
REQUIRED = [CORNER, LIB / "tt" / "sg13g2_dfrbp_1.lib", LIB / "tt" / "sg13g2_dlhq_1.lib"]
DESIGN = ROOT / "tests" / "cases" / "shift_latch.v"


def libraries():
    written = set(LIB.glob("*.lib")) | set(LIB.glob("*/*.lib"))
    return sorted(written | set(REQUIRED))


def name(path):
    return str(path.relative_to(ROOT))


def require(path):
    if not path.is_file():
        pytest.fail(f"{name(path)} is missing; the Liberty writer has not produced it yet")


def run_yosys(yosys, commands):
    done = subprocess.run([yosys, "-p", "; ".join(commands)], capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    flagged = [line for line in output.splitlines() if re.search("warning|error", line, re.IGNORECASE)]
    assert done.returncode == 0, f"yosys exited with {done.returncode}:\n{output}"
    assert not flagged, "yosys reported:\n" + "\n".join(flagged)
    return output


def test_missing_library_fails(tool, tmp_path):
    with pytest.raises(AssertionError):
        run_yosys(tool("yosys"), [f"read_liberty -lib {tmp_path / 'nokit.lib'}"])


def test_garbled_library_fails(tool, tmp_path):
    garbled = tmp_path / "nokit.lib"
    garbled.write_text("library (nokit) {\n  cell (sg13g2_dfrbp_1) {\n    pin (CLK) {\n")
    with pytest.raises(AssertionError):
        run_yosys(tool("yosys"), [f"read_liberty -lib {garbled}"])


@pytest.mark.parametrize("library", libraries(), ids=name)
def test_yosys_reads_library(tool, library):
    require(library)
    run_yosys(tool("yosys"), [f"read_liberty -lib {library}"])


def test_flops_and_latch_map(tool, tmp_path):
    require(CORNER)
    statistics = tmp_path / "stat.json"
    run_yosys(
        tool("yosys"),
        [
            f"read_liberty -lib {CORNER}",
            f"read_verilog -icells {DESIGN}",
            "hierarchy -check -top shift_latch",
            "proc",
            "opt",
            "techmap",
            "opt",
            f"dfflibmap -liberty {CORNER}",
            "opt_clean",
            "check -assert",
            f"tee -q -o {statistics} stat -json",
        ],
    )

    cells = json.loads(statistics.read_text())["design"]["num_cells_by_type"]
    unmapped = {kind: count for kind, count in cells.items() if kind.startswith("$")}
    assert not unmapped, f"left unmapped: {unmapped}"
    assert cells == {"sg13g2_dfrbp_1": 4, "sg13g2_dlhq_1": 1}
