"""Cell descriptions: pins, Liberty function groups and pulse-width benches."""

from dataclasses import dataclass, field

from slate.errors import SlateError


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str  # input or output
    clock: bool = False
    function: str = ""


@dataclass(frozen=True)
class Variant:
    """One prepared state of a pulse-width bench.

    Times are in ns from the start of the transient, and prepare edges use the
    fast ramp of the session. The pulse starts at pulse_start.
    """

    name: str
    start: dict  # input levels at t = 0 (0 or 1)
    prepare: tuple  # (time_ns, pin, level) edges before the pulse
    judged: str  # output pin
    before: int  # judged output level that the preparation leaves
    expect: int  # level the judged output must reach and keep
    active_edge: str  # which pulse edge makes the output move: first or second
    pulse_start: float = 2.0


@dataclass(frozen=True)
class PulseBench:
    pin: str
    pulse: str  # high or low
    variants: tuple

    @property
    def key(self):
        return f"{self.pin}_{self.pulse}"


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str  # ff or latch
    pins: tuple
    group: str  # Liberty ff or latch group, as text
    mpw: tuple = field(default_factory=tuple)

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise SlateError(f"{self.name} has no pin {name}")

    @property
    def inputs(self):
        return [pin.name for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin.name for pin in self.pins if pin.direction == "output"]


def _ff_clock_high(value):
    return Variant(
        name="rise" if value else "fall",
        start={"CLK": 0, "D": 1 - value, "RESET_B": 1},
        prepare=((0.1, "CLK", 1), (0.6, "CLK", 0), (1.0, "D", value)),
        judged="Q",
        before=1 - value,
        expect=value,
        active_edge="first",
    )


def _ff_clock_low(value):
    # the master is open during the low pulse and the slave takes it on the closing edge
    return Variant(
        name="rise" if value else "fall",
        start={"CLK": 0, "D": 1 - value, "RESET_B": 1},
        prepare=((0.1, "CLK", 1), (1.0, "D", value)),
        judged="Q",
        before=1 - value,
        expect=value,
        active_edge="second",
    )


# Reset is tried with CLK low (slave alone holds 1) and with CLK high (master
# holding 1 and driving the slave), because a pulse long enough for the slave
# can still be too short to flip the master.
_FF_RESET = (
    Variant(
        name="clk_low",
        start={"CLK": 0, "D": 1, "RESET_B": 1},
        prepare=((0.1, "CLK", 1), (0.6, "CLK", 0)),
        judged="Q",
        before=1,
        expect=0,
        active_edge="first",
    ),
    Variant(
        name="clk_high",
        start={"CLK": 0, "D": 1, "RESET_B": 1},
        prepare=((0.1, "CLK", 1),),
        judged="Q",
        before=1,
        expect=0,
        active_edge="first",
    ),
)


def _latch_gate_high(value):
    return Variant(
        name="rise" if value else "fall",
        start={"GATE": 0, "D": 1 - value},
        prepare=((0.1, "GATE", 1), (0.6, "GATE", 0), (1.0, "D", value)),
        judged="Q",
        before=1 - value,
        expect=value,
        active_edge="first",
    )


CELLS = {
    "sg13g2_dfrbp_1": Cell(
        name="sg13g2_dfrbp_1",
        kind="ff",
        pins=(
            Pin("CLK", "input", clock=True),
            Pin("D", "input"),
            Pin("RESET_B", "input"),
            Pin("Q", "output", function="IQ"),
            Pin("Q_N", "output", function="IQN"),
        ),
        group='ff (IQ,IQN) {\n  clocked_on : "CLK";\n  next_state : "D";\n  clear : "!RESET_B";\n}',
        mpw=(
            PulseBench("CLK", "high", (_ff_clock_high(1), _ff_clock_high(0))),
            PulseBench("CLK", "low", (_ff_clock_low(1), _ff_clock_low(0))),
            PulseBench("RESET_B", "low", _FF_RESET),
        ),
    ),
    "sg13g2_dlhq_1": Cell(
        name="sg13g2_dlhq_1",
        kind="latch",
        pins=(
            Pin("D", "input"),
            Pin("GATE", "input", clock=True),
            Pin("Q", "output", function="IQ"),
        ),
        group='latch (IQ,IQN) {\n  enable : "GATE";\n  data_in : "D";\n}',
        mpw=(PulseBench("GATE", "high", (_latch_gate_high(1), _latch_gate_high(0))),),
    ),
}

# cells of the specification that have no description here yet
PLANNED = ("sg13g2_dfrbp_2", "sg13g2_dllrq_1", "sg13g2_sdfbbp_1", "sg13g2_slgcp_1")


def get(name):
    if name not in CELLS:
        planned = " (planned, not built yet)" if name in PLANNED else ""
        raise SlateError(f"unknown cell {name}{planned}; known: {', '.join(CELLS)}")
    return CELLS[name]
