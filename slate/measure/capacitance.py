"""Pin capacitance: charge into the pin over the swing, for both edges."""

from slate.errors import MeasureError
from slate.measure.constraint import RETRIES, RETRY_SHIFT
from slate.measure.mpw import LAST_STEP, MAX_STEP, short
from slate.session import number, pwl, render, spice_number, template

RAMP = 0.0186e-9 / 0.6  # the kit's first slew, as a full ramp
SETTLE = 2e-9


def side_states(cell, pin):
    """Every combination of the other inputs' levels, as a bit mask and a level map."""
    others = [name for name in cell.inputs if name != pin]
    return [(mask, {name: (mask >> bit) & 1 for bit, name in enumerate(others)}) for mask in range(2 ** len(others))]


def block(cell, corner, pin, mask, levels):
    vdd = corner.vdd
    statics = []
    for other, level in levels.items():
        statics.append(f"alter @v{other.lower()}[pwl] = [ {pwl([(0.0, level * vdd), (1e-9, level * vdd)])} ]")
    t1 = 0.5e-9
    t2 = t1 + RAMP
    t3 = t2 + SETTLE
    t4 = t3 + RAMP
    tstop = t4 + SETTLE
    return render(
        template("capacitance.ctl"),
        {
            "pin": pin,
            "mask": mask,
            "statics": "\n".join(statics),
            "source": f"v{pin.lower()}",
            "vdd": spice_number(vdd),
            "t1": spice_number(t1),
            "t2": spice_number(t2),
            "t3": spice_number(t3),
            "t4": spice_number(t4),
            "tstop": spice_number(tstop),
            "tstep": spice_number(5e-12),
            "last_step": spice_number(LAST_STEP),
            "short": spice_number(short(MAX_STEP)),
            "retries": RETRIES,
            "retry_shift": spice_number(RETRY_SHIFT),
        },
    )


def collect(lines, label):
    """The largest charge over swing of each pin and edge, over every side state."""
    values = {}
    for line in lines:
        if line.kind != "cap":
            continue
        if not line.words:
            raise MeasureError(f"{label}: capacitance line {line.number} names no pin: {line.text}")
        pin = line.words[0]
        for edge in ("rise", "fall"):
            value = number(line, edge)
            if not 0 < value < 1e-12:
                raise MeasureError(f"{label}: {pin} {edge} capacitance {value:.4e} F is outside (0, 1 pF) in side state {line.fields.get('side')}")
            slot = values.setdefault(pin, {})
            slot[edge] = max(slot.get(edge, 0.0), value)
    return values
