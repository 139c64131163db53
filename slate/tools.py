"""Tools and kit files the bench needs before it starts."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from slate.errors import SlateError
from slate.kit import KIT

NGSPICE_MAJOR = 45
TIMEOUT = 60  # seconds for one version query

KIT_FILES = (
    "libs.tech/ngspice/models/cornerMOSlv.lib",
    "libs.tech/ngspice/.spiceinit",
    "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
)


class ToolError(SlateError):
    def __init__(self, problems):
        self.problems = list(problems)
        super().__init__("\n".join(self.problems))


def _query(program, argument):
    """Text a tool prints for its version, or raise with what went wrong."""
    try:
        result = subprocess.run(
            [program, argument],
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            errors="replace",
            timeout=TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        raise ToolError([f"{program} {argument} did not finish in {TIMEOUT} s"]) from None
    except OSError as error:
        raise ToolError([f"{program} {argument} could not start: {error}"]) from None
    text = (result.stdout + result.stderr).strip()
    if result.returncode != 0:
        first = text.splitlines()[0] if text else "no output"
        raise ToolError([f"{program} {argument} exited with {result.returncode}: {first}"])
    return text


def _ngspice(path):
    text = _query(path, "-v")
    match = re.search(r"\bngspice-(\d+)(\.\d+)*\b", text)
    if not match:
        raise ToolError([f"ngspice at {path}: no version in the output of 'ngspice -v'"])
    if int(match.group(1)) != NGSPICE_MAJOR:
        raise ToolError([f"ngspice at {path} is {match.group(0)}; the bench needs ngspice-{NGSPICE_MAJOR}"])
    return match.group(0)


def _sta(path):
    text = _query(path, "-version")
    if not re.search(r"\d+\.\d+", text):
        raise ToolError([f"sta at {path}: no version in the output of 'sta -version'"])
    return text.splitlines()[0].strip()


def _yosys(path):
    text = _query(path, "-V")
    if not re.match(r"Yosys \d+\.\d+", text):
        raise ToolError([f"yosys at {path}: no version in the output of 'yosys -V'"])
    return text.splitlines()[0].strip()


def _kit(pdk_root):
    if not pdk_root:
        raise ToolError([f"PDK_ROOT is not set; set it to the folder that holds {KIT}"])
    kit = Path(pdk_root) / KIT
    if not kit.is_dir():
        raise ToolError([f"PDK_ROOT={pdk_root} holds no {KIT}"])
    missing = [f"{KIT} kit file missing: {kit / name}" for name in KIT_FILES if not (kit / name).is_file()]
    if missing:
        raise ToolError(missing)
    return str(kit)


def check_tools():
    """Versions of every tool found, or ToolError naming each missing item."""
    search = os.environ.get("PATH", "")
    found, problems = {}, []

    # tools with a version to report
    for name, probe in (("ngspice", _ngspice), ("sta", _sta), ("yosys", _yosys)):
        path = shutil.which(name, path=search)
        if path is None:
            problems.append(f"{name} not found on PATH")
            continue
        try:
            found[name] = f"{probe(path)} ({path})"
        except ToolError as error:
            problems.extend(error.problems)

    # kit
    try:
        found["PDK"] = _kit(os.environ.get("PDK_ROOT", ""))
    except ToolError as error:
        problems.extend(error.problems)

    # sign-off is only looked up, never run here
    path = shutil.which("signoff", path=search)
    if path is None:
        problems.append("signoff not found on PATH")
    else:
        found["signoff"] = path

    if problems:
        raise ToolError(problems)
    return found


def main():
    try:
        found = check_tools()
    except ToolError as error:
        print("tool check failed:", file=sys.stderr)
        for problem in error.problems:
            print(f"  {problem}", file=sys.stderr)
        return 1
    width = max(len(name) for name in found)
    for name, text in found.items():
        print(f"{name:<{width}}  {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
