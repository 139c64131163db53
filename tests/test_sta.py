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

class ZeroWidth(AssertionError):
    pass


def one_group(parent, kind, label, *args):
    groups = parent.get_groups(kind, *args)
    assert len(groups) == 1, f"{label}: {len(groups)} {kind} groups {' '.join(args)}, not one"
    return groups[0]


def written_width(library, cell_name, pin_name, constraint, transition):
    """Width (ns) of a pin's min_pulse_width table at one index point."""
    label = f"{name(library)} {cell_name}/{pin_name}"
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


# The marker names ZeroWidth, so a missing library or any other failure still fails.
@pytest.mark.xfail(
    strict=True,
    raises=ZeroWidth,
    reason="OpenSTA 3.1.0 leaves a min_pulse_width arc at zero on a pin that is not the clock of "
    "any setup, hold, recovery or removal arc, and the writer writes none of those yet",
)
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
    if check["required"] == 0 and width > 0:
        raise ZeroWidth(f"sta checked {instance_pin} {sense} against zero, the library has {width} ns")
    assert check["required"] == pytest.approx(width, abs=2e-6), f"{check} against written {width}"
    assert check["actual"] == pytest.approx(pulse, abs=2e-6), check
    assert check["status"] == status, check
