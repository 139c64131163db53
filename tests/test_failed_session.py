import dataclasses
import hashlib
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from slate import cells, kit, pending

from lib_setting import SETTING

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "dllrq_reset_judged.patch"
FOLDERS = ("slate", "decks", "configs", "lib", "signoff", "reports")

# Two slews per table keep the sessions short. The search is seeded by default,
# so the first slew runs wide and the second is seeded from it.
CONFIG = """
name = "lib"
corners = ["tt"]
cells = ["sg13g2_dllrq_1", "sg13g2_dlhq_1"]
refine = false

[grid]
mpw_ns = [0.0966, 2.5074]
""" + SETTING


# every pulse-width state of every cell, as the patched copy describes it
LIST_VARIANTS = """
import json
from slate import cells
print(json.dumps([[cell.name, bench.key, variant.name, repr(variant)]
                  for cell in cells.CELLS.values() for bench in cell.mpw for variant in bench.variants]))
"""


def digest(folder):
    return {
        str(path.relative_to(folder)): hashlib.sha256(path.read_bytes()).hexdigest()
        for path in sorted(folder.rglob("*"))
        if path.is_file()
    }


def slate(copy, *args):
    environment = dict(os.environ, PYTHONPATH=str(copy), PDK_ROOT=str(kit.kit_root().parent))
    return subprocess.run(
        [sys.executable, "-m", "slate", *args, "--config", "configs/failed_session.toml"],
        cwd=copy,
        env=environment,
        capture_output=True,
        text=True,
        stdin=subprocess.DEVNULL,
        timeout=600,
    )


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so this check cannot run")
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH, so this check cannot run")
    copy = tmp_path_factory.mktemp("failed_session")
    for name in FOLDERS:
        if (ROOT / name).is_dir():
            shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))

    # lib/ must hold something for 'untouched' to mean anything
    (copy / "lib" / "tt").mkdir(parents=True, exist_ok=True)
    if not any(path.is_file() for path in (copy / "lib").rglob("*")):
        (copy / "lib" / "tt" / "marker").write_text("lib/ of the copy before install\n")
    (copy / "configs" / "failed_session.toml").write_text(CONFIG)

    assert FAULT.read_text().startswith("Deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULT)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    listed = subprocess.run(
        [sys.executable, "-c", LIST_VARIANTS],
        cwd=copy,
        env=dict(os.environ, PYTHONPATH=str(copy)),
        capture_output=True,
        text=True,
        stdin=subprocess.DEVNULL,
        timeout=60,
    )
    assert listed.returncode == 0, listed.stderr

    lib_before = digest(copy / "lib")
    characterized = slate(copy, "characterize", "--jobs", "2")
    written = slate(copy, "write")
    installed = slate(copy, "install")
    return {
        "copy": copy,
        "variants": json.loads(listed.stdout),
        "lib_before": lib_before,
        "characterize": characterized,
        "write": written,
        "install": installed,
    }


def test_fault_judges_qx_in_one_state_only(project):
    tree = {(cell.name, bench.key, variant.name): variant for cell in cells.CELLS.values() for bench in cell.mpw for variant in bench.variants}
    patched = {(name, key, state): text for name, key, state, text in project["variants"]}
    assert list(patched) == list(tree)
    changed = [where for where, variant in tree.items() if patched[where] != repr(variant)]
    assert changed == [("sg13g2_dllrq_1", "RESET_B_low", "opaque")]
    assert patched[changed[0]] == repr(dataclasses.replace(tree[changed[0]], judged="QX"))
    assert "QX" not in kit.cell_ports("sg13g2_dllrq_1")


def test_characterize_names_cell_corner_and_folder(project):
    done = project["characterize"]
    assert done.returncode != 0, done.stderr
    failed = [line for line in done.stderr.splitlines() if line.startswith("FAILED")]
    assert len(failed) == 1, done.stderr
    folder = project["copy"] / "build" / "runs" / "lib" / "tt" / "sg13g2_dllrq_1"
    assert "sg13g2_dllrq_1 at tt" in failed[0]
    assert f"run folder {folder}" in failed[0]
    assert "v(qx)" in failed[0].lower()


def test_results_of_the_failed_cell_only_are_missing(project):
    results = project["copy"] / "build" / "results" / "lib" / "tt"
    assert sorted(path.name for path in results.iterdir()) == sorted(["sg13g2_dllrq_1.failed.json", "sg13g2_dlhq_1.json"])
    failure = json.loads((results / "sg13g2_dllrq_1.failed.json").read_text())
    assert (failure["cell"], failure["corner"], failure["config"]) == ("sg13g2_dllrq_1", "tt", "lib")
    assert "sg13g2_dllrq_1 at tt" in failure["message"]
    latch = json.loads((results / "sg13g2_dlhq_1.json").read_text())
    assert latch["cell"] == "sg13g2_dlhq_1"
    assert [len(table["values"]) for table in latch["mpw"]] == [2]
    assert latch["search"] == "seeded"
    seeds, values = latch["mpw"][0]["seeds"], latch["mpw"][0]["values"]
    assert seeds[0] is None and seeds[1] == pytest.approx(values[0], rel=1e-5)


def test_written_library_holds_the_latch_only(project):
    done = project["write"]
    assert done.returncode == 0, done.stderr
    built = project["copy"] / "build" / "lib"
    assert sorted(path.name for path in (built / "tt").iterdir()) == ["sg13g2_dlhq_1.lib"]
    library = parse_liberty((built / "slate_sg13g2_tt.lib").read_text())
    assert [str(cell.args[0]).strip('"') for cell in library.get_groups("cell")] == ["sg13g2_dlhq_1"]


def test_install_refused_and_lib_untouched(project):
    done = project["install"]
    assert done.returncode != 0, done.stderr
    assert "lib/ left untouched" in done.stderr
    assert "sg13g2_dllrq_1" in done.stderr
    assert project["lib_before"]
    assert digest(project["copy"] / "lib") == project["lib_before"]


def test_pending_row_for_the_failed_cell(project):
    rows = dict(pending.read(project["copy"] / "signoff" / "pending"))
    reason = rows["slate:liberty:sg13g2_dllrq_1/tt/present"]
    assert reason.startswith("session failed: sg13g2_dllrq_1 at tt")
    assert "run folder" in reason
    assert "slate:liberty:sg13g2_dlhq_1/tt/present" not in rows


# A session that dies on anything but a SlateError must still be recorded, or the
# cell's results from an earlier run stay in build/results and get installed.
def test_crash_in_a_session_is_recorded(tmp_path, monkeypatch):
    from slate import cli

    class Crashing:
        def __init__(self, config, corner, cell, **options):
            self.grid_planned = 0

        def grid_points(self):
            raise IndexError("list index out of range")

        def run(self):
            raise IndexError("list index out of range")

    failures, rows = [], []
    monkeypatch.setattr(cli, "Worker", Crashing)
    monkeypatch.setattr(cli, "write_failure", lambda config, corner, cell, message, root=None: failures.append((cell, corner)))
    monkeypatch.setattr(cli, "write_results", lambda results, root=None: pytest.fail("results written for a crashed session"))
    monkeypatch.setattr(cli.pending, "set_row", lambda key, reason, path=None: rows.append(key))
    path = tmp_path / "lib.toml"
    path.write_text(CONFIG.replace('["sg13g2_dllrq_1", "sg13g2_dlhq_1"]', '["sg13g2_dlhq_1"]'))

    assert cli.main(["characterize", "--config", str(path), "--jobs", "1"]) == 1
    assert failures == [("sg13g2_dlhq_1", "tt")]
    assert rows == ["slate:liberty:sg13g2_dlhq_1/tt/present"]
