"""Cell descriptions: pins, Liberty function groups and pulse-width benches."""

from dataclasses import dataclass, field

from slate.errors import SlateError


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str  # input, output or internal
    clock: bool = False
    function: str = ""
    attributes: tuple = ()  # further Liberty lines of the pin, such as clock_gate_enable_pin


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
    judge: str = "level"  # level: reach expect and stay; pulse: swing to the other rail and back to expect


@dataclass(frozen=True)
class PulseBench:
    pin: str
    pulse: str  # high or low
    variants: tuple

    @property
    def key(self):
        return f"{self.pin}_{self.pulse}"


@dataclass(frozen=True)
class ConstraintState:
    """One prepared state of a setup or hold bench.

    Times are in ns, and prepare edges use the fast ramp of the session. The
    inputs must be settled by ready, where the first judged edge starts.
    """

    name: str
    start: dict  # input levels at t = 0 (0 or 1)
    prepare: tuple = ()  # (time_ns, pin, level) edges before the judged edges
    ready: float = 1.0


@dataclass(frozen=True)
class ConstraintBench:
    """Setup or hold of one edge of a pin to the capturing or closing edge of another.

    The offset is the time from the constrained pin's 50% crossing to the related
    pin's for setup, and from the related pin's to the constrained pin's for
    hold, so a larger offset is always the safer one.
    """

    pin: str
    related: str
    related_edge: str  # rise or fall
    kind: str  # setup or hold
    edge: str  # rise or fall of the constrained pin
    latch: bool  # relaxed delay: D to Q through the open latch, not related pin to Q
    states: tuple
    judged: str = "Q"

    @property
    def key(self):
        return f"{self.pin}_{self.kind}_{self.edge}"

    @property
    def timing_type(self):
        return f"{self.kind}_{'rising' if self.related_edge == 'rise' else 'falling'}"

    @property
    def old(self):
        return 0 if self.edge == "rise" else 1

    @property
    def new(self):
        return 1 - self.old

    @property
    def judge(self):
        """capture: Q must move to target in time; keep: Q must stay at target."""
        return "keep" if self.kind == "hold" and self.latch else "capture"

    @property
    def target(self):
        # a flip-flop hold captures the old value, from a Q prepared at the new one
        return self.old if self.kind == "hold" else self.new

    @property
    def before(self):
        return self.target if self.judge == "keep" else 1 - self.target


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str  # ff or latch
    pins: tuple
    group: str  # Liberty ff, latch or statetable group, as text
    mpw: tuple = field(default_factory=tuple)
    attributes: tuple = ()  # further cell-level Liberty lines
    both_low: tuple = ()  # clear and preset pins whose joint state is simulated for clear_preset_var1/2
    constraints: tuple = ()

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


def _ff_clock_high(value, quiet):
    return Variant(
        name="rise" if value else "fall",
        start={"CLK": 0, "D": 1 - value, **quiet(value)},
        prepare=((0.1, "CLK", 1), (0.6, "CLK", 0), (1.0, "D", value)),
        judged="Q",
        before=1 - value,
        expect=value,
        active_edge="first",
    )


def _ff_clock_low(value, quiet):
    # the master is open during the low pulse and the slave takes it on the closing edge
    return Variant(
        name="rise" if value else "fall",
        start={"CLK": 0, "D": 1 - value, **quiet(value)},
        prepare=((0.1, "CLK", 1), (1.0, "D", value)),
        judged="Q",
        before=1 - value,
        expect=value,
        active_edge="second",
    )


# An asynchronous pulse is tried with CLK low (slave alone holds the old value)
# and with CLK high (master holding the old value and driving the slave),
# because a pulse long enough for the slave can still be too short to flip the
# master. D stays at the old value, so the clock path cannot help.
def _ff_async(value, quiet):
    old = 1 - value
    start = {"CLK": 0, "D": old, **quiet(old)}
    return (
        Variant(
            name="clk_low",
            start=start,
            prepare=((0.1, "CLK", 1), (0.6, "CLK", 0)),
            judged="Q",
            before=old,
            expect=value,
            active_edge="first",
        ),
        Variant(
            name="clk_high",
            start=start,
            prepare=((0.1, "CLK", 1),),
            judged="Q",
            before=old,
            expect=value,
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


# GATE_N idles high (latch opaque); the low pulse opens it
def _latch_gate_n_low(value):
    return Variant(
        name="rise" if value else "fall",
        start={"GATE_N": 0, "D": 1 - value, "RESET_B": 1},
        prepare=((0.6, "GATE_N", 1), (1.0, "D", value)),
        judged="Q",
        before=1 - value,
        expect=value,
        active_edge="first",
    )


# the latch is held opaque during the reset pulse, so D cannot restore Q after release
_LATCH_RESET = Variant(
    name="opaque",
    start={"GATE_N": 0, "D": 1, "RESET_B": 1},
    prepare=((0.6, "GATE_N", 1),),
    judged="Q",
    before=1,
    expect=0,
    active_edge="first",
)


# The clock gate is judged on GCLK. A high pulse with the enable latched high
# must give one whole GCLK pulse, through 90% of VDD and back under 10%. GATE
# stays high, so the latch input never changes and this width is that of the
# NAND and output inverter.
_GATE_HIGH = Variant(
    name="enable",
    start={"CLK": 0, "GATE": 1, "SCE": 0},
    prepare=(),
    judged="GCLK",
    before=0,
    expect=0,
    active_edge="first",
    judge="pulse",
)


# A low pulse must let the latch take the enable that changed during the high
# phase before it. Enabling, GCLK rises with the closing edge and stays high;
# disabling, GCLK falls with the opening edge and must not come back.
_GATE_LOW = (
    Variant(
        name="enable",
        start={"CLK": 0, "GATE": 0, "SCE": 0},
        prepare=((0.1, "CLK", 1), (1.0, "GATE", 1)),
        judged="GCLK",
        before=0,
        expect=1,
        active_edge="second",
    ),
    Variant(
        name="disable",
        start={"CLK": 0, "GATE": 1, "SCE": 0},
        prepare=((0.1, "CLK", 1), (1.0, "GATE", 0)),
        judged="GCLK",
        before=1,
        expect=0,
        active_edge="first",
    ),
)


def _reset_only(value):
    return {"RESET_B": 1}


# SCE low lets D decide; SCD sits at the other value so that a scan path would show
def _scan_idle(value):
    return {"RESET_B": 1, "SET_B": 1, "SCE": 0, "SCD": 1 - value}


# Setup and hold of D. A first clock pulse loads a flip-flop's Q with the value
# that the judged edge must change: the old value for a setup, the new one for
# a hold, where D then returns to the old value before the edge.
def _data_benches(related, related_edge, latch, start):
    benches = []
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            old = 0 if edge == "rise" else 1
            levels, prepare, ready = start(old, kind)
            benches.append(
                ConstraintBench(
                    pin="D",
                    related=related,
                    related_edge=related_edge,
                    kind=kind,
                    edge=edge,
                    latch=latch,
                    states=(ConstraintState("d", levels, prepare, ready),),
                )
            )
    return tuple(benches)


# Flip-flop preparation (ns). The clock is low for 0.4 ns and a hold's D is
# back for 0.3 ns before the judged edges, as when they started at 1 ns. A
# floating node of the master keeps the level that the loading pulse left,
# so a setup still depends on the pulse's length (signoff/pending,
# method:state_age).
OPEN = 0.05
CLOSE = 0.35
DATA = 0.45
FLOP_READY = 0.75


def _flop_start(quiet):
    def start(old, kind):
        if kind == "hold":
            return {"CLK": 0, "D": 1 - old, **quiet(old)}, ((OPEN, "CLK", 1), (CLOSE, "CLK", 0), (DATA, "D", old)), FLOP_READY
        return {"CLK": 0, "D": old, **quiet(old)}, ((OPEN, "CLK", 1), (CLOSE, "CLK", 0)), FLOP_READY

    return start


# A latch's setup and hold benches start opaque with D at the old value, and
# open the latch LATCH_OPEN ns before its first judged edge, so Q takes D
# through the latch as in use. With open_ns 0 the latch starts transparent
# from the operating point instead, where a floating node between the
# feedback devices of sg13g2_dlhq_1 starts low; the convergence study runs the
# hold at (0.0966, 0.0186) ns both ways, 2.1 ps apart (reports/study.md).
LATCH_OPENS = 0.1
LATCH_OPEN = 3.0


def _latch_start(enable, opened, quiet, open_ns):
    def start(old, kind):
        if not open_ns:
            return {enable: opened, "D": old, **quiet}, (), 1.0
        return {enable: 1 - opened, "D": old, **quiet}, ((LATCH_OPENS, enable, opened),), LATCH_OPENS + open_ns

    return start


LATCH_ENABLES = {"sg13g2_dlhq_1": ("GATE", "fall", 1, {}), "sg13g2_dllrq_1": ("GATE_N", "rise", 0, {"RESET_B": 1})}


def latch_benches(name, open_ns=0.0):
    """Setup and hold benches of a latch's D, opened open_ns before the first judged edge (0: transparent from the operating point)."""
    enable, edge, opened, quiet = LATCH_ENABLES[name]
    return _data_benches(enable, edge, True, _latch_start(enable, opened, quiet, open_ns))


def _flop_benches(quiet):
    return (
        PulseBench("CLK", "high", (_ff_clock_high(1, quiet), _ff_clock_high(0, quiet))),
        PulseBench("CLK", "low", (_ff_clock_low(1, quiet), _ff_clock_low(0, quiet))),
    )


def _dfrbp(name):
    return Cell(
        name=name,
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
            *_flop_benches(_reset_only),
            PulseBench("RESET_B", "low", _ff_async(0, _reset_only)),
        ),
        constraints=_data_benches("CLK", "rise", False, _flop_start(_reset_only)),
    )


CELLS = {
    "sg13g2_dfrbp_1": _dfrbp("sg13g2_dfrbp_1"),
    "sg13g2_dfrbp_2": _dfrbp("sg13g2_dfrbp_2"),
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
        constraints=latch_benches("sg13g2_dlhq_1", LATCH_OPEN),
    ),
    "sg13g2_dllrq_1": Cell(
        name="sg13g2_dllrq_1",
        kind="latch",
        pins=(
            Pin("D", "input"),
            Pin("GATE_N", "input", clock=True),
            Pin("RESET_B", "input"),
            Pin("Q", "output", function="IQ"),
        ),
        group='latch (IQ,IQN) {\n  enable : "!GATE_N";\n  data_in : "D";\n  clear : "!RESET_B";\n}',
        mpw=(
            PulseBench("GATE_N", "low", (_latch_gate_n_low(1), _latch_gate_n_low(0))),
            PulseBench("RESET_B", "low", (_LATCH_RESET,)),
        ),
        constraints=latch_benches("sg13g2_dllrq_1", LATCH_OPEN),
    ),
    "sg13g2_sdfbbp_1": Cell(
        name="sg13g2_sdfbbp_1",
        kind="ff",
        pins=(
            Pin("CLK", "input", clock=True),
            Pin("D", "input", attributes=("nextstate_type : data;",)),
            Pin("RESET_B", "input"),
            Pin("SCD", "input", attributes=("nextstate_type : scan_in;",)),
            Pin("SCE", "input", attributes=("nextstate_type : scan_enable;",)),
            Pin("SET_B", "input"),
            Pin("Q", "output", function="IQ"),
            Pin("Q_N", "output", function="IQN"),
        ),
        # {var1} and {var2} come from a simulation with SET_B and RESET_B low together
        group=(
            'ff (IQ,IQN) {\n  clocked_on : "CLK";\n  next_state : "(SCE*SCD)+(!SCE*D)";\n'
            '  clear : "!RESET_B";\n  preset : "!SET_B";\n'
            "  clear_preset_var1 : {var1};\n  clear_preset_var2 : {var2};\n}"
        ),
        mpw=(
            *_flop_benches(_scan_idle),
            PulseBench("SET_B", "low", _ff_async(1, _scan_idle)),
            PulseBench("RESET_B", "low", _ff_async(0, _scan_idle)),
        ),
        both_low=("SET_B", "RESET_B"),
        # SCE low lets D decide; SCD sits at D's old value
        constraints=_data_benches("CLK", "rise", False, _flop_start(lambda old: {"RESET_B": 1, "SET_B": 1, "SCE": 0, "SCD": old})),
    ),
    "sg13g2_slgcp_1": Cell(
        name="sg13g2_slgcp_1",
        kind="clock_gate",
        pins=(
            Pin("CLK", "input", clock=True, attributes=("clock_gate_clock_pin : true;",)),
            Pin("GATE", "input", attributes=("clock_gate_enable_pin : true;",)),
            Pin("SCE", "input", attributes=("clock_gate_test_pin : true;",)),
            Pin("int_GATE", "internal", attributes=('internal_node : "int_GATE";',)),
            Pin("GCLK", "output", attributes=("clock_gate_out_pin : true;", 'state_function : "CLK * int_GATE";')),
        ),
        # the latch is open while CLK is low and takes GATE or SCE
        group=(
            'statetable ("CLK GATE SCE", "int_GATE") {\n'
            '  table : "L L L : - : L, \\\n'
            "           L L H : - : H, \\\n"
            "           L H - : - : H, \\\n"
            '           H - - : - : N";\n}'
        ),
        mpw=(
            PulseBench("CLK", "high", (_GATE_HIGH,)),
            PulseBench("CLK", "low", _GATE_LOW),
        ),
        attributes=('clock_gating_integrated_cell : "latch_posedge_precontrol";',),
    ),
}


def get(name):
    if name not in CELLS:
        raise SlateError(f"unknown cell {name}; known: {', '.join(CELLS)}")
    return CELLS[name]
