import math
import os
import re
import string
import subprocess

import pytest
from liberty.parser import parse_liberty

from written import CORNER, ROOT, libraries, name, require
CASES = ROOT / "tests" / "cases"
LOAD = ROOT / "sta" / "load.tcl"
PULSE_WIDTH = ROOT / "sta" / "pulse_width.tcl"

# clock port transition for the library case, an index point of every table
TRANSITION = 0.0186
# how far the library case sits on each side of the written width (ns)
STEP = 0.001
# length of the phase that is not under test (ns)
OTHER_PHASE = 5.0


def run_sta(sta, script, **settings):
    environment = dict(os.environ)
    environment.update({f"SLATE_{key.upper()}": str(value) for key, value in settings.items()})
    done = subprocess.run(
        [sta, "-no_init", "-no_splash", "-exit", str(script)],
        capture_output=True,
        text=True,
        env=environment,
        timeout=300,
    )
    output = done.stdout + done.stderr
    flagged = [line for line in output.splitlines() if re.search("warning|error", line, re.IGNORECASE)]
    assert done.returncode == 0, f"sta exited with {done.returncode}:\n{output}"
    assert not flagged, "sta reported:\n" + "\n".join(flagged)
    return done.stdout


# report parsing

HEADER = [
    re.compile(r"\s*Required\s+Actual"),
    re.compile(r"Pin\s+Width\s+Width\s+Slack"),
    re.compile(r"-+"),
]
NUMBER = r"(-?\d+\.\d+)"
CHECK = re.compile(rf"(\S+) \((high|low)\)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((MET|VIOLATED)\)")
SLEW = re.compile(rf"(\S+) \^ {NUMBER}:{NUMBER} v {NUMBER}:{NUMBER}")


def parse_report(text):
    """Pulse-width rows keyed by (pin, high|low) and slews keyed by pin."""
    checks = {}
    slews = {}
    for line in text.splitlines():
        line = line.rstrip()
        if not line or any(pattern.fullmatch(line) for pattern in HEADER):
            continue
        if match := CHECK.fullmatch(line):
            pin, sense, required, actual, slack, status = match.groups()
            required, actual, slack = float(required), float(actual), float(slack)
            if (pin, sense) in checks:
                raise ValueError(f"pulse-width check reported twice: {line!r}")
            if not math.isclose(actual - required, slack, abs_tol=2e-6):
                raise ValueError(f"slack is not actual minus required width: {line!r}")
            if (status == "VIOLATED") != (slack < 0):
                raise ValueError(f"status does not follow the slack sign: {line!r}")
            checks[(pin, sense)] = {"required": required, "actual": actual, "slack": slack, "status": status}
        elif match := SLEW.fullmatch(line):
            pin, *values = match.groups()
            slews[pin] = [float(value) for value in values]
        else:
            raise ValueError(f"line not understood in the sta report: {line!r}")
    return checks, slews


def test_parser_reads_rows_and_slews():
    text = """
                                        Required      Actual
Pin                                        Width       Width       Slack
------------------------------------------------------------------------
ff/CLK (high)                           3.000000    2.990000   -0.010000 (VIOLATED)
ff/CLK (low)                            2.000000    3.010000    1.010000 (MET)

ff/CLK ^ 0.018600:0.018600 v 0.018700:0.018800
"""
    checks, slews = parse_report(text)
    assert checks[("ff/CLK", "high")]["status"] == "VIOLATED"
    assert checks[("ff/CLK", "low")]["slack"] == 1.01
    assert slews == {"ff/CLK": [0.0186, 0.0186, 0.0187, 0.0188]}


@pytest.mark.parametrize(
    "line",
    [
        "ff/CLK (high)   3.000000   2.990000   -0.010000 (MET)",
        "ff/CLK (high)   3.000000   3.010000    0.010000 (VIOLATED)",
        "ff/CLK (high)   3.000000   3.010000    0.500000 (MET)",
        "ff/CLK (rise)   3.000000   3.010000    0.010000 (MET)",
        "ff/CLK (high)   3.000000   3.010000",
        "No paths found.",
        "Warning: something else",
    ],
)
def test_parser_rejects_garbled_lines(line):
    with pytest.raises(ValueError):
        parse_report(line)


def test_parser_rejects_repeated_check():
    row = "ff/CLK (high)   3.000000   3.010000    0.010000 (MET)"
    with pytest.raises(ValueError):
        parse_report(row + "\n" + row)


def test_missing_library_fails(tool, tmp_path):
    with pytest.raises(AssertionError):
        run_sta(tool("sta"), LOAD, liberty=tmp_path / "nokit.lib")


def test_garbled_library_fails(tool, tmp_path):
    garbled = tmp_path / "nokit.lib"
    garbled.write_text("library (nokit) {\n  cell (sg13g2_dfrbp_1) {\n    pin (CLK) {\n")
    with pytest.raises(AssertionError):
        run_sta(tool("sta"), LOAD, liberty=garbled)


# loading

@pytest.mark.parametrize("library", libraries(), ids=name)
def test_sta_reads_library(tool, library):
    require(library)
    output = run_sta(tool("sta"), LOAD, liberty=library)
    assert output.strip() == "", f"sta printed while reading {name(library)}:\n{output}"


# SDC limits: one pin just past each limit, one just inside

def test_sdc_pulse_width_limits(tool):
    require(CORNER)
    output = run_sta(
        tool("sta"),
        PULSE_WIDTH,
        liberty=CORNER,
        netlist=CASES / "pulse_width.v",
        top="pulse_width_case",
        sdc=CASES / "pulse_width.sdc",
        slew_pins="",
    )
    checks, _ = parse_report(output)

    pins = ["ff_high_fail/CLK", "ff_low_fail/CLK", "ff_high_pass/CLK", "ff_low_pass/CLK", "ff_plain/CLK", "latch/GATE"]
    assert set(checks) == {(pin, sense) for pin in pins for sense in ("high", "low")}
    for (pin, sense), check in checks.items():
        assert check["required"] == {"high": 3.0, "low": 2.0}[sense], (pin, sense, check)

    failing = {key for key, check in checks.items() if check["status"] == "VIOLATED"}
    assert failing == {("ff_high_fail/CLK", "high"), ("ff_low_fail/CLK", "low")}
    assert checks[("ff_high_fail/CLK", "high")]["slack"] == pytest.approx(-0.01, abs=1e-5)
    assert checks[("ff_low_fail/CLK", "low")]["slack"] == pytest.approx(-0.01, abs=1e-5)
    assert checks[("ff_high_pass/CLK", "high")]["slack"] == pytest.approx(0.01, abs=1e-5)
    assert checks[("ff_low_pass/CLK", "low")]["slack"] == pytest.approx(0.01, abs=1e-5)


# library widths decide the check

def one_group(parent, kind, label, *args):
    groups = parent.get_groups(kind, *args)
    assert len(groups) == 1, f"{label}: {len(groups)} {kind} groups {' '.join(args)}, not one"
    return groups[0]


def written_width(library, cell_name, pin_name, constraint, transition):
    """Width (ns) of a pin's min_pulse_width table at one index point."""
    label = f"{library.name} {cell_name}/{pin_name}"
    top = parse_liberty(library.read_text())
    cell = one_group(top, "cell", label, cell_name)
    pin = one_group(cell, "pin", label, pin_name)
    arcs = [
        timing
        for timing in pin.get_groups("timing")
        if str(timing["timing_type"]).strip('"') == "min_pulse_width"
    ]
    assert len(arcs) == 1, f"{label}: {len(arcs)} min_pulse_width groups, not one"
    assert str(arcs[0]["related_pin"]).strip('"') == pin_name, f"{label}: related_pin {arcs[0]['related_pin']}"
    table = one_group(arcs[0], constraint, label)

    # a table without its own index takes the template's
    source = table
    if table.get("index_1") is None:
        source = one_group(top, "lu_table_template", label, *table.args)
    index = [float(value) for value in source.get_array("index_1").flatten()]
    values = [float(value) for value in table.get_array("values").flatten()]
    assert len(index) == len(values), f"{label} {constraint}: {len(index)} index points, {len(values)} values"
    points = [position for position, value in enumerate(index) if math.isclose(value, transition, abs_tol=1e-9)]
    assert points, f"{label} {constraint}: {transition} ns is not an index point of {index}"
    return values[points[0]]


@pytest.mark.parametrize("offset, status", [(-STEP, "VIOLATED"), (STEP, "MET")], ids=["under", "over"])
@pytest.mark.parametrize(
    "cell_name, pin_name, instance_pin, sense",
    [
        ("sg13g2_dfrbp_1", "CLK", "ff/CLK", "high"),
        ("sg13g2_dfrbp_1", "CLK", "ff/CLK", "low"),
        ("sg13g2_dlhq_1", "GATE", "latch/GATE", "high"),
    ],
    ids=["CLK-high", "CLK-low", "GATE-high"],
)
def test_library_pulse_width(tool, tmp_path, cell_name, pin_name, instance_pin, sense, offset, status):
    require(CORNER)
    constraint = {"high": "rise_constraint", "low": "fall_constraint"}[sense]
    width = written_width(CORNER, cell_name, pin_name, constraint, TRANSITION)
    pulse = width + offset
    assert pulse > 0, f"{cell_name}/{pin_name} {constraint} width {width} ns is too small to step {STEP} ns under"
    if sense == "high":
        period, fall = pulse + OTHER_PHASE, pulse
    else:
        period, fall = OTHER_PHASE + pulse, OTHER_PHASE

    template = string.Template((CASES / "library_pulse.sdc.template").read_text())
    sdc = tmp_path / "library_pulse.sdc"
    sdc.write_text(template.substitute(period=repr(period), fall=repr(fall), transition=repr(TRANSITION)))
    output = run_sta(
        tool("sta"),
        PULSE_WIDTH,
        liberty=CORNER,
        netlist=CASES / "library_pulse.v",
        top="library_pulse_case",
        sdc=sdc,
        slew_pins=instance_pin,
    )
    checks, slews = parse_report(output)

    assert instance_pin in slews, f"no slew reported for {instance_pin}"
    for slew in slews[instance_pin]:
        assert slew == pytest.approx(TRANSITION, abs=1e-6), f"{instance_pin} slews {slews[instance_pin]}"

    assert (instance_pin, sense) in checks, f"no {sense} pulse-width check at {instance_pin}"
    check = checks[(instance_pin, sense)]
    assert check["required"] == pytest.approx(width, abs=2e-6), f"{check} against written {width}"
    assert check["actual"] == pytest.approx(pulse, abs=2e-6), check
    assert check["status"] == status, check


# library setup and hold decide the check

SETUP_HOLD = ROOT / "sta" / "setup_hold.tcl"

# instance prefix: cell, related pin, edge of the related pin that closes the window
UNITS = {
    "ff": ("sg13g2_dfrbp_1", "CLK", "rising"),
    "latch": ("sg13g2_dlhq_1", "GATE", "falling"),
}
# slack placed on each side of the written value (ns)
SIDES = {"inside": STEP, "outside": -STEP}
KINDS = ("setup", "hold")
EDGES = ("rise", "fall")
PERIOD = 2.0
FALL = 1.0


def text_of(value):
    return str(value).strip('"')


def position(index, point, label):
    points = [number for number, value in enumerate(index) if math.isclose(value, point, abs_tol=1e-9)]
    assert len(points) == 1, f"{label}: {point} ns is not an index point of {index}"
    return points[0]


def constraint_table(top, label, cell_name, related_pin, timing_type, constraint):
    """index_1 (D), index_2 (related pin) and values of one D constraint table."""
    cell = one_group(top, "cell", label, cell_name)
    pin = one_group(cell, "pin", label, "D")
    arcs = [
        timing
        for timing in pin.get_groups("timing")
        if text_of(timing["timing_type"]) == timing_type and text_of(timing["related_pin"]) == related_pin
    ]
    assert len(arcs) == 1, f"{label}: {len(arcs)} {timing_type} groups related to {related_pin}, not one"
    table = one_group(arcs[0], constraint, label)

    # the axes mean what the template says, and a table without its own index takes the template's
    template = one_group(top, "lu_table_template", label, *table.args)
    variables = [text_of(template[f"variable_{axis}"]) for axis in (1, 2)]
    assert variables == ["constrained_pin_transition", "related_pin_transition"], f"{label}: template {variables}"
    indexes = []
    for axis in ("index_1", "index_2"):
        source = table if table.get(axis) is not None else template
        assert source.get(axis) is not None, f"{label}: no {axis}"
        indexes.append([float(value) for value in source.get_array(axis).flatten()])
    values = table.get_array("values").astype(float)
    shape = tuple(len(index) for index in indexes)
    assert values.shape == shape, f"{label}: values {values.shape}, index {shape}"
    return indexes[0], indexes[1], values


def label_of(library, arc):
    cell_name, _, timing_type, constraint = arc
    return f"{library.name} {cell_name}/D {timing_type} {constraint}"


def point_value(top, label, arc, transition, related_transition):
    index_1, index_2, values = constraint_table(top, label, *arc)
    return float(values[position(index_1, transition, label), position(index_2, related_transition, label)])


def written_constraint(library, cell_name, related_pin, timing_type, constraint, transition, related_transition):
    """Setup or hold (ns) of D at one index point of each axis."""
    arc = (cell_name, related_pin, timing_type, constraint)
    top = parse_liberty(library.read_text())
    return point_value(top, label_of(library, arc), arc, transition, related_transition)


def arc_of(unit, kind, edge):
    cell_name, related_pin, closing = UNITS[unit]
    return cell_name, related_pin, f"{kind}_{closing}", f"{edge}_constraint"


def written_checks(library):
    """Every setup and hold the case checks (ns), keyed by (unit, kind, D edge)."""
    top = parse_liberty(library.read_text())
    written = {}
    for unit in UNITS:
        for kind in KINDS:
            for edge in EDGES:
                arc = arc_of(unit, kind, edge)
                written[(unit, kind, edge)] = point_value(top, label_of(library, arc), arc, TRANSITION, TRANSITION)
    return written


def group_span(text, start, end, header, pick=None):
    """Start and end (after the closing brace) of the one group opening with header in text[start:end]."""
    spans = []
    for match in re.finditer(header, text[start:end]):
        opening = start + match.end() - 1
        depth = 0
        for place in range(opening, end):
            depth += {"{": 1, "}": -1}.get(text[place], 0)
            if depth == 0:
                break
        else:
            raise AssertionError(f"group {header!r} is not closed")
        if pick is None or pick(text[opening:place]):
            spans.append((start + match.start(), place + 1))
    assert len(spans) == 1, f"{len(spans)} groups {header!r}, not one"
    return spans[0]


def move_value(library, target, unit, kind, edge, shift):
    """Copy of the library with one table value at the case's index point moved by shift (ns)."""
    arc = arc_of(unit, kind, edge)
    cell_name, related_pin, timing_type, constraint = arc
    label = label_of(library, arc)
    source = library.read_text()
    index_1, index_2, values = constraint_table(parse_liberty(source), label, *arc)
    row, column = position(index_1, TRANSITION, label), position(index_2, TRANSITION, label)
    moved = values.copy()
    moved[row, column] = round(values[row, column] + shift, 9)

    start, end = group_span(source, 0, len(source), rf"\bcell \({cell_name}\) \{{")
    start, end = group_span(source, start, end, r"\bpin \(D\) \{")
    start, end = group_span(
        source,
        start,
        end,
        r"\btiming \(\) \{",
        lambda body: re.search(rf"\btiming_type : {timing_type};", body)
        and re.search(rf'\brelated_pin : "?{related_pin}"?;', body),
    )
    start, end = group_span(source, start, end, rf"\b{constraint} \(\w+\) \{{")
    statement = list(re.finditer(r"\bvalues \(.*?\);", source[start:end], re.DOTALL))
    assert len(statement) == 1, f"{label}: {len(statement)} values statements"
    rows = ", \\\n".join('"' + ", ".join(repr(float(value)) for value in line) + '"' for line in moved)
    target.write_text(
        source[: start + statement[0].start()] + f"values ({rows});" + source[start + statement[0].end() :]
    )

    # the copy differs from the library at that point only
    _, _, reread = constraint_table(parse_liberty(target.read_text()), label, *arc)
    difference = reread - values
    assert difference[row, column] == pytest.approx(shift, abs=1e-9)
    difference[row, column] = 0
    assert not difference.any(), f"{label}: moving one value changed others"


def setup_hold_sdc(folder, written):
    """SDC placing D's arrivals at each side of the written setup and hold."""
    delays = {}
    for (unit, kind, edge), value in written.items():
        for side, slack in SIDES.items():
            # times from the launching edge: setup against the next closing edge, hold against this one
            delay = PERIOD - value - slack if kind == "setup" else value + slack
            delays[f"{unit}_{side}_{kind}_{edge}"] = repr(round(delay, 9))
    template = string.Template((CASES / "setup_hold.sdc.template").read_text())
    sdc = folder / "setup_hold.sdc"
    sdc.write_text(template.substitute(period=repr(PERIOD), fall=repr(FALL), transition=repr(TRANSITION), **delays))
    return sdc


def expected_checks(written, moved=None, shift=0.0):
    """Library value, required time and slack of every check, keyed as parse_paths keys them."""
    expected = {}
    for (unit, kind, edge), value in written.items():
        launch = 0.0 if unit == "ff" else FALL
        gained = shift if (unit, kind, edge) == moved else 0.0
        # a larger setup or hold takes the same amount from the slack
        required = launch + (PERIOD - value - gained if kind == "setup" else value + gained)
        for side, slack in SIDES.items():
            expected[(f"{unit}_{side}/D", edge, kind)] = {
                "margin": value + gained,
                "required": required,
                "slack": slack - gained,
            }
    return expected


def run_setup_hold(sta, folder, library, written):
    pins = [f"{unit}_{side}/D" for unit in UNITS for side in SIDES]
    output = run_sta(
        sta,
        SETUP_HOLD,
        liberty=library,
        netlist=CASES / "setup_hold.v",
        top="setup_hold_case",
        sdc=setup_hold_sdc(folder, written),
        data_pins=" ".join(pins),
    )
    return parse_paths(output)


def assert_checks(checks, expected):
    assert set(checks) == set(expected)
    violated = {key for key, check in checks.items() if check["status"] == "VIOLATED"}
    assert violated == {key for key, check in expected.items() if check["slack"] < 0}
    for key, check in checks.items():
        instance = key[0].split("/")[0]
        _, related_pin, closing = UNITS[instance.split("_")[0]]
        assert check["clock_pin"] == f"{instance}/{related_pin}", (key, check)
        assert check["clock_edge"] == {"rising": "rise", "falling": "fall"}[closing], (key, check)
        assert check["data_slew"] == pytest.approx(TRANSITION, abs=1e-6), (key, check)
        assert check["clock_slew"] == pytest.approx(TRANSITION, abs=1e-6), (key, check)
        for item in ("margin", "required", "slack"):
            assert check[item] == pytest.approx(expected[key][item], abs=2e-6), (key, item, check, expected[key])


def test_library_setup_hold(tool, tmp_path):
    require(CORNER)
    written = written_checks(CORNER)
    checks = run_setup_hold(tool("sta"), tmp_path, CORNER, written)
    assert_checks(checks, expected_checks(written))


# A value moved by 2 ps must turn the verdict of the instance next to it, so the case can tell.
@pytest.mark.parametrize("shift", [0.002, -0.002], ids=["up", "down"])
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("unit", UNITS)
def test_moved_value_turns_verdict(tool, tmp_path, unit, kind, edge, shift):
    require(CORNER)
    written = written_checks(CORNER)
    moved = tmp_path / "moved.lib"
    move_value(CORNER, moved, unit, kind, edge, shift)
    checks = run_setup_hold(tool("sta"), tmp_path, moved, written)

    expected = expected_checks(written, (unit, kind, edge), shift)
    turned = f"{unit}_{'inside' if shift > 0 else 'outside'}/D"
    assert (expected[(turned, edge, kind)]["slack"] < 0) == (shift > 0)
    assert_checks(checks, expected)


# path report parsing

START = re.compile(r"Startpoint: (\S+) \(input port clocked by (\S+)\)")
END = re.compile(r"Endpoint: (\S+) \((rising|falling) edge-triggered flip-flop clocked by (\S+)\)")
GROUP = re.compile(r"Path Group: (\S+)")
TYPE = re.compile(r"Path Type: (max|min)")
COLUMNS = re.compile(r"\s*Slew\s+Delay\s+Time\s+Description")
RULE = re.compile(r"-+")
CLOCK_EDGE = re.compile(rf"\s*{NUMBER}\s+{NUMBER}   clock (\S+) \((rise|fall) edge\)")
CLOCK_STEP = re.compile(
    rf"\s*{NUMBER}\s+{NUMBER}   clock (?:network delay \(propagated\)|source latency|reconvergence pessimism)"
)
EXTERNAL = re.compile(rf"\s*{NUMBER}\s+{NUMBER} ([\^v]) input external delay")
PIN_ROW = re.compile(rf"\s*{NUMBER}\s+{NUMBER}\s+{NUMBER} ([\^v]) (\S+) \((\S+)\)")
MARGIN = re.compile(rf"\s*{NUMBER}\s+{NUMBER}   library (setup|hold) time")
TOTAL = re.compile(rf"\s*{NUMBER}   data (arrival|required) time")
SLACK = re.compile(rf"\s*{NUMBER}   slack \((MET|VIOLATED)\)")
EDGE = {"^": "rise", "v": "fall"}


def close(first, second):
    return math.isclose(first, second, abs_tol=2e-6)


class TimedPath:
    """One setup or hold path of report_checks -format full_clock -fields {slew}."""

    def __init__(self, line, start, launch_clock):
        self.lines = [line]
        self.section = "head"
        self.start = start
        self.launch_clock = launch_clock
        self.head = {}
        self.rows = {"launch": [], "capture": []}
        self.totals = {}
        self.summary = []
        self.time = None
        self.margin = None
        self.slack = None

    def fail(self, reason):
        raise ValueError(f"{reason} in the sta path report:\n" + "\n".join(self.lines))

    def step(self, delay, time, first):
        if first:
            if self.time is not None or not close(delay, time):
                self.fail(f"clock edge row out of place at {time}")
        elif self.time is None or not close(self.time + delay, time):
            self.fail(f"time {time} is not the previous time plus {delay}")
        self.time = time

    def read(self, line):
        self.lines.append(line)
        section = self.section
        if section == "head":
            for key, pattern in (("end", END), ("group", GROUP), ("type", TYPE)):
                if (match := pattern.fullmatch(line)) and key not in self.head:
                    self.head[key] = match.groups()
                    return
            if COLUMNS.fullmatch(line) and len(self.head) == 3:
                self.section = "columns"
                return
        elif section == "columns" and RULE.fullmatch(line):
            self.section = "launch"
            return
        elif section in ("launch", "capture"):
            if match := CLOCK_EDGE.fullmatch(line):
                delay, time, clock, edge = match.groups()
                self.step(float(delay), float(time), first=True)
                self.rows[section].append(("clock", clock, edge))
                return
            if match := CLOCK_STEP.fullmatch(line):
                self.step(float(match[1]), float(match[2]), first=False)
                return
            if section == "launch" and (match := EXTERNAL.fullmatch(line)):
                self.step(float(match[1]), float(match[2]), first=False)
                self.rows[section].append(("external", float(match[1]), EDGE[match[3]]))
                return
            if match := PIN_ROW.fullmatch(line):
                slew, delay, time, edge, pin, cell = match.groups()
                self.step(float(delay), float(time), first=False)
                self.rows[section].append(("pin", pin, EDGE[edge], float(slew), cell))
                return
            if section == "capture" and (match := MARGIN.fullmatch(line)) and self.margin is None:
                self.step(float(match[1]), float(match[2]), first=False)
                self.margin = (match[3], float(match[1]))
                return
            if match := TOTAL.fullmatch(line):
                value, which = float(match[1]), match[2]
                if which != {"launch": "arrival", "capture": "required"}[section]:
                    self.fail(f"data {which} time in the {section} path")
                if self.time is None or not close(value, self.time):
                    self.fail(f"data {which} time {value} is not the last time {self.time}")
                self.totals[which] = value
                self.time = None
                self.section = {"launch": "capture", "capture": "summary"}[section]
                return
        elif section == "summary":
            if RULE.fullmatch(line):
                return
            if (match := TOTAL.fullmatch(line)) and len(self.summary) < 2:
                self.summary.append((match[2], float(match[1])))
                return
            if (match := SLACK.fullmatch(line)) and len(self.summary) == 2:
                self.slack = (float(match[1]), match[2])
                self.section = "done"
                return
        self.fail(f"line not understood: {line!r}")

    def check(self):
        """The path as a check keyed by (data pin, D edge, setup|hold)."""
        if self.section != "done":
            self.fail("path ends early")
        kind = {"max": "setup", "min": "hold"}[self.head["type"][0]]
        if self.margin[0] != kind:
            self.fail(f"library {self.margin[0]} time in a {self.head['type'][0]} path")
        data = [row for row in self.rows["launch"] if row[0] == "pin"]
        clock = [row for row in self.rows["capture"] if row[0] == "pin"]
        if not data or not clock or data[0][1] != self.start:
            self.fail("data or clock pins missing")
        arrival, required = self.totals["arrival"], self.totals["required"]
        if [which for which, _ in self.summary] != ["required", "arrival"]:
            self.fail("summary rows out of order")
        if not close(self.summary[0][1], required) or not close(self.summary[1][1], -arrival):
            self.fail("summary rows differ from the path")
        slack, status = self.slack
        if not close(slack, required - arrival if kind == "setup" else arrival - required):
            self.fail("slack is not the difference of required and arrival")
        if (status == "VIOLATED") != (slack < 0):
            self.fail("status does not follow the slack sign")
        _, pin, edge, slew, _ = data[-1]
        _, clock_pin, clock_edge, clock_slew, _ = clock[-1]
        return (pin, edge, kind), {
            "endpoint": self.head["end"][0],
            "data_slew": slew,
            "clock_pin": clock_pin,
            "clock_edge": clock_edge,
            "clock_slew": clock_slew,
            # the library row carries -setup and +hold
            "margin": -self.margin[1] if kind == "setup" else self.margin[1],
            "arrival": arrival,
            "required": required,
            "slack": slack,
            "status": status,
        }


def parse_paths(text):
    """Setup and hold paths keyed by (data pin, rise|fall, setup|hold)."""
    paths = []
    for line in text.splitlines():
        line = line.rstrip()
        if not line:
            continue
        if match := START.fullmatch(line):
            paths.append(TimedPath(line, *match.groups()))
        elif paths:
            paths[-1].read(line)
        else:
            raise ValueError(f"line not understood in the sta path report: {line!r}")
    checks = {}
    for path in paths:
        key, check = path.check()
        if key in checks:
            path.fail(f"check {key} reported twice")
        checks[key] = check
    return checks


SAMPLE = """
Startpoint: d_ff_outside (input port clocked by clk)
Endpoint: ff_outside (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

       Slew       Delay        Time   Description
----------------------------------------------------------------------------
               0.000000    0.000000   clock clk (rise edge)
               0.000000    0.000000   clock network delay (propagated)
               1.958100    1.958100 ^ input external delay
   0.018600    0.000000    1.958100 ^ d_ff_outside (in)
   0.018600    0.000000    1.958100 ^ ff_outside/D (sg13g2_dfrbp_1)
                           1.958100   data arrival time

               2.000000    2.000000   clock clk (rise edge)
               0.000000    2.000000   clock source latency
   0.018600    0.000000    2.000000 ^ clk (in)
   0.018600    0.000000    2.000000 ^ ff_outside/CLK (sg13g2_dfrbp_1)
               0.000000    2.000000   clock reconvergence pessimism
              -0.042900    1.957100   library setup time
                           1.957100   data required time
----------------------------------------------------------------------------
                           1.957100   data required time
                          -1.958100   data arrival time
----------------------------------------------------------------------------
                          -0.001000   slack (VIOLATED)


Startpoint: d_ff_outside (input port clocked by clk)
Endpoint: ff_outside (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min

       Slew       Delay        Time   Description
----------------------------------------------------------------------------
               0.000000    0.000000   clock clk (rise edge)
               0.000000    0.000000   clock network delay (propagated)
              -0.021100   -0.021100 v input external delay
   0.018700    0.000000   -0.021100 v d_ff_outside (in)
   0.018700    0.000000   -0.021100 v ff_outside/D (sg13g2_dfrbp_1)
                          -0.021100   data arrival time

               0.000000    0.000000   clock clk (rise edge)
               0.000000    0.000000   clock source latency
   0.018600    0.000000    0.000000 ^ clk (in)
   0.018600    0.000000    0.000000 ^ ff_outside/CLK (sg13g2_dfrbp_1)
               0.000000    0.000000   clock reconvergence pessimism
              -0.022100   -0.022100   library hold time
                          -0.022100   data required time
----------------------------------------------------------------------------
                          -0.022100   data required time
                           0.021100   data arrival time
----------------------------------------------------------------------------
                           0.001000   slack (MET)
"""


def test_path_parser_reads_checks():
    checks = parse_paths(SAMPLE)
    assert set(checks) == {("ff_outside/D", "rise", "setup"), ("ff_outside/D", "fall", "hold")}
    setup = checks[("ff_outside/D", "rise", "setup")]
    hold = checks[("ff_outside/D", "fall", "hold")]
    assert (setup["status"], setup["slack"], setup["margin"], setup["required"]) == ("VIOLATED", -0.001, 0.0429, 1.9571)
    assert (hold["status"], hold["slack"], hold["margin"], hold["required"]) == ("MET", 0.001, -0.0221, -0.0221)
    assert (hold["data_slew"], hold["clock_pin"], hold["clock_edge"], hold["clock_slew"]) == (
        0.0187,
        "ff_outside/CLK",
        "rise",
        0.0186,
    )


@pytest.mark.parametrize(
    "old, new",
    [
        ("-0.001000   slack (VIOLATED)", "-0.001000   slack (MET)"),
        ("-0.001000   slack (VIOLATED)", "-0.002000   slack (VIOLATED)"),
        ("library setup time", "library hold time"),
        ("1.958100 ^ input external delay", "1.958200 ^ input external delay"),
        ("-1.958100   data arrival time", "-1.958000   data arrival time"),
        ("-0.001000   slack (VIOLATED)\n", "\n"),
        (" 1.958100   data arrival time\n", "\n"),
        ("Path Type: min", "Path Type: max"),
        ("Path Type: min\n", "\n"),
        ("rising edge-triggered flip-flop", "positive level-sensitive latch"),
        ("-0.042900    1.957100   library setup time", " 1.957100    1.957100   time borrowed from endpoint"),
        ("0.001000   slack (MET)", "0.001000   slack (MET)\nNo paths found."),
    ],
    ids=[
        "status",
        "slack",
        "check-kind",
        "time-column",
        "summary",
        "no-slack",
        "no-arrival",
        "path-type",
        "no-path-type",
        "latch",
        "borrowing",
        "no-paths",
    ],
)
def test_path_parser_rejects_garbled_report(old, new):
    assert old in SAMPLE
    with pytest.raises(ValueError):
        parse_paths(SAMPLE.replace(old, new, 1))


def test_path_parser_rejects_line_before_first_path():
    with pytest.raises(ValueError):
        parse_paths("Warning: no clock\n" + SAMPLE)


def test_path_parser_rejects_repeated_check():
    with pytest.raises(ValueError):
        parse_paths(SAMPLE + SAMPLE)


# reading and moving constraint tables

TABLES = CASES / "setup_hold_tables.lib"


def read_table(library, timing_type="setup_rising", constraint="rise_constraint", point=(0.0186, 0.0186)):
    return written_constraint(library, "sg13g2_dfrbp_1", "CLK", timing_type, constraint, *point)


@pytest.mark.parametrize(
    "timing_type, constraint, point, value",
    [
        ("setup_rising", "rise_constraint", (0.0966, 0.0186), 0.064),
        ("setup_rising", "rise_constraint", (0.0186, 0.0966), 0.042),
        ("setup_rising", "fall_constraint", (0.0966, 0.174), 0.006),
        ("hold_rising", "rise_constraint", (0.0966, 0.0186), -0.034),
        ("hold_rising", "fall_constraint", (0.0186, 0.174), 0.037),
    ],
)
def test_reader_picks_the_point(timing_type, constraint, point, value):
    assert read_table(TABLES, timing_type, constraint, point) == value


@pytest.mark.parametrize("point", [(0.0186 + 1e-6, 0.0186), (0.0186, 0.0966 - 1e-6), (0.174, 0.0186), (0.0186, 2.5074)])
def test_reader_refuses_point_off_index(point):
    with pytest.raises(AssertionError, match="not an index point"):
        read_table(TABLES, point=point)


@pytest.mark.parametrize(
    "old, new",
    [
        ('"CLK";\n        timing_type : setup_rising;', '"GATE";\n        timing_type : setup_rising;'),
        ("timing_type : hold_rising;", "timing_type : setup_rising;"),
        ('"0.051, 0.042, 0.033", \\\n                  "0.064, 0.055, -0.016"', '"0.051, 0.042, 0.033"'),
        ('index_2 ("0.0186, 0.0966, 0.174");\n          values ("0.051', 'values ("0.051'),
        ("variable_1 : constrained_pin_transition;", "variable_1 : related_pin_transition;"),
        ("lu_table_template (constraint_template)", "lu_table_template (other_template)"),
    ],
    ids=["related-pin", "two-arcs", "short-values", "no-index-2", "swapped-axes", "no-template"],
)
def test_reader_refuses_garbled_library(tmp_path, old, new):
    source = TABLES.read_text()
    assert source.count(old) == 1
    garbled = tmp_path / "nokit.lib"
    garbled.write_text(source.replace(old, new))
    with pytest.raises(AssertionError):
        read_table(garbled)


def test_reader_refuses_missing_library(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "nokit.lib")


@pytest.mark.parametrize("shift", [0.002, -0.002])
def test_move_value_moves_one_point(tmp_path, shift):
    moved = tmp_path / "moved.lib"
    move_value(TABLES, moved, "ff", "hold", "rise", shift)
    assert read_table(moved, "hold_rising") == pytest.approx(-0.021 + shift, abs=1e-12)
    assert read_table(moved) == 0.051


def test_move_value_refuses_missing_cell(tmp_path):
    with pytest.raises(AssertionError):
        move_value(TABLES, tmp_path / "moved.lib", "latch", "setup", "rise", 0.002)
