"""Pin capacitance: charge into the pin over the swing, for both edges."""

from slate.errors import MeasureError
from slate.session import number, pwl, render, spice_number, template

RAMP = 0.0186e-9 / 0.6  # the kit's first slew, as a full ramp
SETTLE = 2e-9


def block(cell, corner, pin):
    vdd = corner.vdd
    statics = []
    for other in cell.inputs:
        if other != pin:
            level = cell.idle[other] * vdd
            statics.append(f"alter @v{other.lower()}[pwl] = [ {pwl([(0.0, level), (1e-9, level)])} ]")
    t1 = 0.5e-9
    t2 = t1 + RAMP
    t3 = t2 + SETTLE
    t4 = t3 + RAMP
    tstop = t4 + SETTLE
    return render(
        template("capacitance.ctl"),
        {
            "pin": pin,
            "statics": "\n".join(statics),
            "source": f"v{pin.lower()}",
            "vdd": spice_number(vdd),
            "t1": spice_number(t1),
            "t2": spice_number(t2),
            "t3": spice_number(t3),
            "t4": spice_number(t4),
            "tstop": spice_number(tstop),
            "tstep": spice_number(5e-12),
        },
    )


def collect(lines, label):
    values = {}
    for line in lines:
        if line.kind != "cap":
            continue
        pin = line.words[0]
        rise, fall = number(line, "rise"), number(line, "fall")
        for edge, value in (("rise", rise), ("fall", fall)):
            if not 0 < value < 1e-12:
                raise MeasureError(f"{label}: {pin} {edge} capacitance {value:.4e} F is outside (0, 1 pF)")
        values[pin] = {"rise": rise, "fall": fall}
    return values
