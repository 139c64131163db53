"""Minimum pulse width by bisection, run inside the session's control script."""

from dataclasses import dataclass

from slate.errors import MeasureError
from slate.session import FAST_RAMP, number, pwl, render, spice_number, template

BAND = 0.1  # share of VDD around the expected level
STEPS = 12
DOUBLINGS = 4


def delay_guess(slew):
    """A generous relaxed delay for the first transient's settling window (s)."""
    return 2.5e-10 + 0.6 * slew


def refuse_do_nothing(cell, bench, variant):
    if variant.before == variant.expect:
        raise MeasureError(
            f"{cell.name} {bench.pin} {bench.pulse} {variant.name}: the prepared {variant.judged} already equals "
            f"its expected level {variant.expect}, so any pulse would pass"
        )


def _levels(variant, pin, vdd, until):
    """PWL points of an input from its start level through its prepare edges."""
    level = variant.start[pin] * vdd
    points = [(0.0, level)]
    for time_ns, name, value in variant.prepare:
        if name != pin:
            continue
        start = time_ns * 1e-9
        if start + FAST_RAMP >= until:
            raise MeasureError(f"prepare edge of {pin} at {time_ns} ns runs into the pulse")
        points += [(start, level), (start + FAST_RAMP, value * vdd)]
        level = value * vdd
    return points, level


def search_block(cell, corner, bench, variant, slew, tstep, tmax):
    """Control-script text of one search at one slew."""
    refuse_do_nothing(cell, bench, variant)
    vdd = corner.vdd
    t0 = variant.pulse_start * 1e-9
    idle = 0.0 if bench.pulse == "high" else vdd
    active = vdd - idle

    statics = []
    for pin in cell.inputs:
        points, level = _levels(variant, pin, vdd, t0)
        if pin == bench.pin:
            if abs(level - idle) > 1e-9:
                raise MeasureError(f"{cell.name} {bench.pin} {bench.pulse} {variant.name}: pin idles at {level} V, not {idle} V")
            prefix = pwl(points)
            continue
        statics.append(f"alter @v{pin.lower()}[pwl] = [ {pwl(points + [(t0, level)])} ]")

    expect_volts = variant.expect * vdd
    return render(
        template("mpw_search.ctl"),
        {
            "pin": bench.pin,
            "pulse": bench.pulse,
            "steps": STEPS,
            "doublings": DOUBLINGS,
            "variant": variant.name,
            "slew": spice_number(slew),
            "statics": "\n".join(statics),
            "t0": spice_number(t0),
            "delay_guess": spice_number(delay_guess(slew)),
            "source": f"v{bench.pin.lower()}",
            "prefix": prefix,
            "idle": spice_number(idle),
            "active": spice_number(active),
            "tstep": spice_number(tstep),
            "tmax": spice_number(tmax),
            "judged": variant.judged,
            "expect_volts": spice_number(expect_volts),
            "band": spice_number(BAND * vdd),
            "edge_time": "t0 + ramp / 2" if variant.active_edge == "first" else "tb + ramp / 2",
            "half": spice_number(vdd / 2),
            "direction": "rise" if variant.expect else "fall",
        },
    )


# Print step and largest internal step of every transient (s). A 10 ps limit
# moves a width by about 0.25 ps against 2 ps at the first slews, at a quarter
# of the cost, and the error is the same in every run we compare.
MAX_STEP = 10e-12


@dataclass
class Search:
    pin: str
    pulse: str
    variant: str
    slew: float
    width: float
    edge_limited: bool
    steps: int
    transients: int
    delay: float


def check_search(steps, lines_label):
    """Verdicts of one search must be monotonic in width."""
    passes = [number(line, "width") for line in steps if line.fields.get("verdict") == "pass"]
    fails = [number(line, "width") for line in steps if line.fields.get("verdict") == "fail"]
    for line in steps:
        if line.fields.get("verdict") not in ("pass", "fail"):
            raise MeasureError(f"{lines_label}: undecided verdict on line {line.number}: {line.text}")
    if passes and fails and min(passes) <= max(fails):
        raise MeasureError(
            f"{lines_label}: verdicts not monotonic, pass at {min(passes):.4e} s but fail at {max(fails):.4e} s"
        )


def collect(lines, vdd, label):
    """Searches from a checked session's lines, with the do-nothing and monotonic checks."""
    searches, pending_steps = [], []
    for line in lines:
        if line.kind == "step" and line.words[:1] == ["mpw"]:
            pending_steps.append(line)
            if abs(number(line, "qstart") - number(line, "expect")) <= BAND * vdd:
                raise MeasureError(f"{label}: {line.text[6:]}: the output already sits at its expected level before the pulse")
        elif line.kind == "mpw":
            if len(line.words) < 3:
                raise MeasureError(f"{label}: result line {line.number} lacks pin, pulse or state: {line.text}")
            pin, pulse, variant = line.words[:3]
            own = [s for s in pending_steps if s.words[1:4] == [pin, pulse, variant]]
            check_search(own, f"{label} {pin} {pulse} {variant} slew={line.fields.get('slew')}")
            searches.append(
                Search(
                    pin=pin,
                    pulse=pulse,
                    variant=variant,
                    slew=number(line, "slew"),
                    width=number(line, "width"),
                    edge_limited=number(line, "edge_limited") > 0.5,
                    steps=int(number(line, "steps")),
                    transients=int(number(line, "transients")),
                    delay=number(line, "delay"),
                )
            )
            pending_steps = []
    return searches

