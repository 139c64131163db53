import json
import re
import subprocess

import pytest

from written import CORNER, ROOT, libraries, name, require
DESIGN = ROOT / "tests" / "cases" / "shift_latch.v"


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
