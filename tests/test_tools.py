import os
import subprocess
import sys
from pathlib import Path

import pytest

from slate.tools import KIT_FILES, ToolError, check_tools

ROOT = Path(__file__).resolve().parent.parent


def fake_tool(folder, name, text, status=0):
    path = folder / name
    quoted = text.replace("'", "'\\''")
    # builtins only, because PATH holds nothing but the stand-ins
    path.write_text(f"#!/bin/sh\nprintf '%s\\n' '{quoted}'\nexit {status}\n")
    path.chmod(0o755)
    return path


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A PATH of stand-in tools and a kit tree of empty files, all passing."""
    folder = tmp_path / "bin"
    folder.mkdir()
    fake_tool(folder, "ngspice", "** ngspice-45 : Circuit level simulation program")
    fake_tool(folder, "sta", "3.1.0")
    fake_tool(folder, "yosys", "Yosys 0.69 (git sha1 v0.69)")
    fake_tool(folder, "signoff", "")

    pdk = tmp_path / "pdk"
    for name in KIT_FILES:
        path = pdk / "ihp-sg13g2" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")

    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    return folder, pdk


def problems():
    with pytest.raises(ToolError) as caught:
        check_tools()
    return caught.value.problems


# stand-ins

def test_stand_ins_pass(bench):
    found = check_tools()
    assert found["ngspice"].startswith("ngspice-45 ")
    assert found["sta"].startswith("3.1.0 ")
    assert found["yosys"].startswith("Yosys 0.69 ")
    assert found["PDK"] == str(bench[1] / "ihp-sg13g2")
    assert found["signoff"] == str(bench[0] / "signoff")


# missing tools

@pytest.mark.parametrize("name", ["ngspice", "sta", "yosys", "signoff"])
def test_one_tool_missing(bench, name):
    (bench[0] / name).unlink()
    assert problems() == [f"{name} not found on PATH"]


def test_empty_path_folder_names_every_tool(bench, tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    found = problems()
    for name in ("ngspice", "sta", "yosys", "signoff"):
        assert f"{name} not found on PATH" in found
    assert len(found) == 4


def test_tool_that_is_not_executable(bench):
    (bench[0] / "sta").chmod(0o644)
    assert problems() == ["sta not found on PATH"]


# ngspice version

@pytest.mark.parametrize("version", ["ngspice-44", "ngspice-46", "ngspice-450"])
def test_wrong_ngspice_version(bench, version):
    fake_tool(bench[0], "ngspice", f"** {version} : Circuit level simulation program")
    found = problems()
    assert len(found) == 1
    assert version in found[0] and "ngspice-45" in found[0]


def test_ngspice_minor_release_passes(bench):
    fake_tool(bench[0], "ngspice", "** ngspice-45.2 : Circuit level simulation program")
    assert check_tools()["ngspice"].startswith("ngspice-45.2 ")


def test_ngspice_without_version(bench):
    fake_tool(bench[0], "ngspice", "Circuit level simulation program")
    found = problems()
    assert len(found) == 1 and "no version" in found[0]


def test_ngspice_that_fails(bench):
    fake_tool(bench[0], "ngspice", "ngspice-45 : cannot open display", status=3)
    found = problems()
    assert len(found) == 1 and "exited with 3" in found[0]


# sta and yosys output

def test_sta_without_version(bench):
    fake_tool(bench[0], "sta", "OpenSTA")
    found = problems()
    assert len(found) == 1 and "sta" in found[0] and "no version" in found[0]


def test_yosys_garbled(bench):
    fake_tool(bench[0], "yosys", "yosys: unknown option -V")
    found = problems()
    assert len(found) == 1 and "yosys" in found[0] and "no version" in found[0]


# kit

def test_pdk_root_unset(bench, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    found = problems()
    assert len(found) == 1 and "PDK_ROOT is not set" in found[0]


def test_pdk_root_empty(bench, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    found = problems()
    assert len(found) == 1 and "PDK_ROOT is not set" in found[0]


def test_pdk_root_without_kit(bench, tmp_path, monkeypatch):
    other = tmp_path / "other"
    (other / "nokit").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(other))
    assert problems() == [f"PDK_ROOT={other} holds no ihp-sg13g2"]


@pytest.mark.parametrize("name", KIT_FILES)
def test_kit_file_missing(bench, name):
    path = bench[1] / "ihp-sg13g2" / name
    path.unlink()
    assert problems() == [f"ihp-sg13g2 kit file missing: {path}"]


def test_every_problem_is_reported(bench, monkeypatch):
    fake_tool(bench[0], "ngspice", "** ngspice-44 : Circuit level simulation program")
    (bench[0] / "yosys").unlink()
    monkeypatch.delenv("PDK_ROOT")
    found = problems()
    assert len(found) == 3
    assert "ngspice-44" in found[0]
    assert found[1] == "yosys not found on PATH"
    assert "PDK_ROOT is not set" in found[2]


# command line

def run_module(environment):
    environment = dict(environment, PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "slate.tools"],
        cwd=ROOT,
        env=environment,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        timeout=120,
    )


def test_module_fails_with_messages(bench):
    (bench[0] / "yosys").unlink()
    result = run_module(os.environ)
    assert result.returncode == 1
    assert "yosys not found on PATH" in result.stderr
    assert result.stdout == ""


def test_module_prints_versions(bench):
    result = run_module(os.environ)
    assert result.returncode == 0, result.stderr
    assert "ngspice-45" in result.stdout and "3.1.0" in result.stdout


# this machine

def test_real_machine_passes():
    found = check_tools()
    assert found["ngspice"].startswith("ngspice-45")
    assert Path(found["PDK"]).name == "ihp-sg13g2"


def test_real_machine_module():
    result = run_module(os.environ)
    assert result.returncode == 0, result.stderr
    for name in ("ngspice", "sta", "yosys", "PDK", "signoff"):
        assert name in result.stdout
