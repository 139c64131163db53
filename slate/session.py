"""One ngspice session: one cell at one corner, every point in one control script."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from slate import kit
from slate.errors import SessionError

DECKS = Path(__file__).resolve().parent.parent / "decks"

FAST_RAMP = 20e-12  # full ramp of the edges that prepare a state
LOAD = 1e-15  # lightest load of the delay grid

# ngspice output that voids a session
FATAL = (
    (re.compile(r"\berror\b", re.IGNORECASE), "ngspice error"),
    (re.compile(r"timestep too small", re.IGNORECASE), "timestep too small"),
    (re.compile(r"\baborted\b", re.IGNORECASE), "transient aborted"),
    (re.compile(r"singular matrix", re.IGNORECASE), "singular matrix"),
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Largest step of a session whose configuration gives none, and of the
# capacitance and joint-state transients, whose breakpoint it sets (s). The
# search transients take the configuration's [setting].
MAX_STEP = 10e-12

# The last step of every transient, set by a breakpoint of the pulsed source
# this share of the maximum step before the stop time. Without it a transient
# whose quiet steps land within ulps of its stop time aborts there
# (tests/test_last_step.py).
LAST_FRACTION = 0.33


def short(max_step):
    """How far before its stop time a transient may end and still count as whole (s).

    ngspice ends a whole transient a few fs short of tstop, and an aborted one
    at its last breakpoint or earlier, LAST_FRACTION of the maximum step short;
    half of that tells the two apart at every step.
    """
    return LAST_FRACTION * max_step / 2


def render(template, values):
    """Fill {{key}} fields; a field left unfilled is an error."""
    text = template
    for key, value in values.items():
        text = text.replace("{{" + key + "}}", str(value))
    left = re.findall(r"\{\{(\w+)\}\}", text)
    if left:
        raise SessionError(f"template field(s) not filled: {', '.join(sorted(set(left)))}")
    return text


def template(name):
    return (DECKS / name).read_text()


def spice_number(value):
    return f"{value:.6e}"


def pwl(points):
    return " ".join(f"{spice_number(t)} {spice_number(v)}" for t, v in points)


@dataclass
class Line:
    """One 'slate' line of a session log."""

    kind: str  # step, mpw, cap, fail, end
    words: list
    fields: dict
    text: str
    number: int


def parse_lines(log):
    """The 'slate' lines of a session log; a garbled one is an error."""
    lines = []
    for number, text in enumerate(log.splitlines(), 1):
        if not text.startswith("slate "):
            continue
        parts = text.split()[1:]
        words, fields = [], {}
        for part in parts:
            if "=" in part:
                key, _, value = part.partition("=")
                fields[key] = value
            else:
                words.append(part)
        if not words:
            raise SessionError(f"garbled result line {number}: {text}")
        for key, value in fields.items():
            if key in ("verdict", "reason"):
                continue
            if not re.fullmatch(NUMBER, value):
                raise SessionError(f"garbled value {key}={value} on result line {number}: {text}")
        lines.append(Line(words[0], words[1:], fields, text, number))
    return lines


def same_slew(a, b):
    # ngspice echoes six significant digits
    return abs(a - b) <= 1e-5 * max(abs(a), abs(b))


def number(line, key):
    if key not in line.fields:
        raise SessionError(f"result line {line.number} has no {key}: {line.text}")
    return float(line.fields[key])


# An aborted transient that the script runs again says so on the next 'slate'
# line; only these two messages may stand before such a line.
RETRIED = ("timestep too small", "transient aborted")


def scan_fatal(log):
    """The first line of a log that voids the session, or None."""
    lines = log.splitlines()
    for number_, text in enumerate(lines, 1):
        if text.startswith("slate "):
            continue
        for pattern, what in FATAL:
            if pattern.search(text):
                following = next((line for line in lines[number_:] if line.startswith("slate ")), "")
                # a rerun of an unsettled verdict runs the same width again, but only an abort's own retry excuses it
                if what in RETRIED and following.startswith("slate retry ") and "reason=unsettled" not in following:
                    continue
                return f"{what} at log line {number_}: {text.strip()}"
    return None


# every transient prints one step line, or a retry line when it aborted
TRANSIENT = re.compile(r"slate (step|retry) ")
POINT = re.compile(r"slate (mpw|con|relaxed|cap|state|fail) ")


@dataclass
class Session:
    cell: object  # cells.Cell
    corner: object  # kit.Corner
    folder: Path
    options: str = "method=trap"
    blocks: list = field(default_factory=list)  # control-script text, in order
    expected: int = 0  # point lines the script must print
    round: str = "deck"  # name of this round's deck and log in the run folder
    core_seconds: float = 0.0
    resident_mb: float = 0.0  # largest resident size of the last round's ngspice
    cap: int = 0  # pulse-width transients this round may run
    short: float = short(MAX_STEP)  # a transient that ends further before its stop time was aborted

    def deck(self):
        ports = kit.cell_ports(self.cell.name)
        sources = []
        for pin in self.cell.inputs:
            sources.append(f"v{pin.lower()} {pin} 0 pwl(0 0)")
        loads = [f"cload_{pin.lower()} {pin} 0 {spice_number(LOAD)}" for pin in self.cell.outputs]
        return render(
            template("cell.cir"),
            {
                "cell": self.cell.name,
                "corner": self.corner.name,
                "section": self.corner.section,
                "vdd": f"{self.corner.vdd:.4g}",
                "temperature": f"{self.corner.temperature:.4g}",
                "options": self.options,
                "sources": "\n".join(sources),
                "ports": " ".join(ports),
                "loads": "\n".join(loads),
                "script": "\n".join(self.blocks),
            },
        )

    def prepare(self, netlist_text=None):
        """Empty the run folder and put the kit .spiceinit and the cell netlist in it."""
        self.folder.mkdir(parents=True, exist_ok=True)
        for old in self.folder.iterdir():
            if old.is_file():
                old.unlink()
        shutil.copy(kit.spiceinit(), self.folder / ".spiceinit")
        (self.folder / f"{self.cell.name}.sp").write_text(netlist_text or kit.cell_netlist(self.cell.name))

    def run(self, progress=None, ngspice="ngspice"):
        """Run ngspice in the folder; return the log.

        progress(done, expected, line, transients) is called at each point line,
        with the transients that this round has started so far.
        """
        environment = dict(os.environ)
        environment.update({"PDK": kit.KIT, "OMP_NUM_THREADS": "1", "PDK_ROOT": str(kit.kit_root().parent)})
        deck = f"{self.round}.cir"
        (self.folder / deck).write_text(self.deck())
        log_path = self.folder / f"{self.round}.log"
        command = [ngspice, "-b", deck]
        try:
            process = subprocess.Popen(
                command,
                cwd=self.folder,
                env=environment,
                stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT,
                stdin=subprocess.DEVNULL,
                text=True,
                errors="replace",
            )
        except FileNotFoundError:
            raise SessionError(f"{ngspice} not found on PATH") from None
        done = transients = 0
        with open(log_path, "w") as log:
            for text in process.stdout:
                log.write(text)
                if TRANSIENT.match(text):
                    transients += 1
                elif progress and POINT.match(text):
                    done += 1
                    progress(done, self.expected, text.strip(), transients)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        code = process.returncode
        self.core_seconds = usage.ru_utime + usage.ru_stime
        self.resident_mb = usage.ru_maxrss / 1024
        log_text = log_path.read_text()
        if code != 0:
            raise self.error(f"ngspice exited with code {code}")
        return log_text

    def error(self, message, point=""):
        where = f"{self.cell.name} at {self.corner.name}"
        if point:
            where += f", point {point}"
        return SessionError(f"{where}: {message} (run folder {self.folder})")

    def check(self, log):
        """Parse and check a session log as a whole; any fault fails the session."""
        fatal = scan_fatal(log)
        if fatal:
            raise self.error(fatal)
        try:
            lines = parse_lines(log)
        except SessionError as error:
            raise self.error(str(error)) from None
        for line in lines:
            if line.kind != "fail":
                continue
            reason = line.fields.get("reason", "no reason given")
            if reason == "transient_cap":
                fell = [other.text[6:] for other in lines if other.kind == "fallback"]
                named = "; ".join(fell) if fell else "none"
                raise self.error(
                    f"reached its cap of {line.fields.get('cap')} transients; points that fell back to the wide search: {named}",
                    point=line.text[6:],
                )
            raise self.error(f"failed: {reason}", point=line.text[6:])
        if not any(line.kind == "end" for line in lines):
            raise self.error("control script did not reach its end")
        for line in lines:
            if line.kind == "step":
                tend, tstop = number(line, "tend"), number(line, "tstop")
                # an aborted transient ends at its last breakpoint or earlier
                if tend < tstop - self.short:
                    raise self.error(f"transient stopped at {tend:.4e} s before its stop time {tstop:.4e} s", point=line.text[6:])
        points = [line for line in lines if line.kind in ("mpw", "con", "relaxed", "cap", "state")]
        if len(points) < self.expected:
            raise self.error(f"{len(points)} point lines came back, {self.expected} were asked for")
        return lines

