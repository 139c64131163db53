"""The outputs of a flip-flop with its clear and preset asserted together (clear_preset_var1 and 2)."""

from slate.errors import MeasureError
from slate.measure.constraint import RETRIES, RETRY_SHIFT
from slate.measure.mpw import BAND, LAST_STEP, MAX_STEP, short
from slate.session import FAST_RAMP, number, pwl, render, spice_number, template

ASSERT = 0.5e-9  # when the first pin goes low
STAGGER = 0.5e-9  # the second follows this much later
TSTOP = 3e-9

# the sequential cell's other inputs, at rest
IDLE = {"CLK": 0, "D": 0, "SCD": 0, "SCE": 0}


def variable(cell, function):
    for pin in cell.pins:
        if pin.direction == "output" and pin.function == function:
            return pin.name
    raise MeasureError(f"{cell.name} has no output whose function is {function}")


def block(cell, corner, first):
    """Both pins of cell.both_low low, first one ahead of the other."""
    vdd = corner.vdd
    if first not in cell.both_low:
        raise MeasureError(f"{first} is not one of the pins asserted together in {cell.name}")
    statics, prefix = [], None
    for pin in cell.inputs:
        if pin in cell.both_low:
            start = ASSERT if pin == first else ASSERT + STAGGER
            points = [(0.0, vdd), (start, vdd), (start + FAST_RAMP, 0.0)]
            # the first pin's source carries the breakpoint before the stop time
            if pin == first:
                prefix = pwl(points)
                continue
        else:
            if pin not in IDLE:
                raise MeasureError(f"{cell.name} input {pin} has no rest level for the joint clear and preset run")
            points = [(0.0, IDLE[pin] * vdd), (1e-9, IDLE[pin] * vdd)]
        statics.append(f"alter @v{pin.lower()}[pwl] = [ {pwl(points)} ]")
    outputs = cell.outputs
    return render(
        template("both_low.ctl"),
        {
            "pins": " and ".join(cell.both_low),
            "order": first,
            "statics": "\n".join(statics),
            "source": f"v{first.lower()}",
            "prefix": prefix,
            "level": spice_number(0.0),
            "tstep": spice_number(5e-12),
            "tstop": spice_number(TSTOP),
            "last_step": spice_number(LAST_STEP),
            "short": spice_number(short(MAX_STEP)),
            "retries": RETRIES,
            "retry_shift": spice_number(RETRY_SHIFT),
            "levels": "\n".join(f"let level_{pin.lower()} = v({pin})[n-1]" for pin in outputs),
            "fields": "".join(f" {pin}=$&level_{pin.lower()}" for pin in outputs),
        },
    )


def level(value, vdd, label):
    if value >= (1 - BAND) * vdd:
        return "H"
    if value <= BAND * vdd:
        return "L"
    raise MeasureError(f"{label}: {value:.4g} V is within neither 10% of VDD nor 10% of 0")


def collect(cell, lines, vdd, label):
    """clear_preset_var1 and 2 from the state lines; both orders must agree."""
    found = {}
    for line in lines:
        if line.kind != "state":
            continue
        if not line.words or line.words[0] not in cell.both_low:
            raise MeasureError(f"{label}: state line {line.number} names no asserted pin: {line.text}")
        if line.words[0] in found:
            raise MeasureError(f"{label}: second state line for {line.words[0]} first, line {line.number}")
        found[line.words[0]] = {
            key: level(number(line, variable(cell, function)), vdd, f"{label} {variable(cell, function)} with {line.words[0]} first")
            for key, function in (("var1", "IQ"), ("var2", "IQN"))
        }
    missing = [pin for pin in cell.both_low if pin not in found]
    if missing:
        raise MeasureError(f"{label}: no joint clear and preset result with {', '.join(missing)} first")
    values = list(found.values())
    if any(value != values[0] for value in values[1:]):
        raise MeasureError(f"{label}: outputs with clear and preset together depend on their order: {found}")
    return values[0]
