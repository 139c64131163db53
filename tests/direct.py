"""One ngspice run of a second-simulation deck, in a folder of its own."""

import os
import shutil
import subprocess

import pytest

from slate import kit
from slate.session import scan_fatal


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH, so this check cannot run")
    return path


def run_deck(folder, deck, files=None, timeout=120):
    """Run deck as direct.cir with the kit .spiceinit beside it; return the log.

    The deck must print "direct end" as its last line; an ngspice error, a
    non-zero exit or a missing end line fails the test.
    """
    program = ngspice()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "direct.cir").write_text(deck)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    environment = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.kit_root().parent), OMP_NUM_THREADS="1")
    done = subprocess.run(
        [program, "-b", "direct.cir"],
        cwd=folder,
        env=environment,
        capture_output=True,
        text=True,
        stdin=subprocess.DEVNULL,
        timeout=timeout,
    )
    log = done.stdout + done.stderr
    (folder / "direct.log").write_text(log)
    assert done.returncode == 0, log
    fatal = scan_fatal(log)
    assert fatal is None, fatal
    assert "direct end" in log, log
    return log
