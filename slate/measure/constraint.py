"""Setup and hold by bisection on the offset between two edges, run inside the session's control script."""

import math
from dataclasses import dataclass

from slate import cells
from slate.errors import MeasureError
from slate.measure import mpw
from slate.session import FAST_RAMP, number, pwl, render, spice_number, template

BAND = mpw.BAND
BOUND = 5e-12  # the unseen-slew bound of setup and hold, absolute
RESOLUTION = 0.5e-12  # bracket at which a bisection stops (s)
STOP = RESOLUTION * (1 + 1e-6)
Q_LEAST = 0.25 * BOUND  # half-width of a seeded bracket around a value of the same point
PUSH_OUT = 1.1  # a setup passes while its delay is at most this times the relaxed one
MARGIN = 0.2e-9  # gap between the two edges where an offset is meant to be far from the answer
DOUBLINGS = 2
MAX_STEPS = 18  # a wide bracket of 2 x 4.4 ns reaches 0.5 ps in 15
GROWTHS = 4  # a seeded bracket that missed doubles this many times before the wide search
# An interpolated offset stays this far inside each end of the bracket, so
# that a good estimate closes the bracket with its next transient.
GUARD = 0.9 * RESOLUTION
# An aimed step lands this share of the resolution past the estimated zero of
# the margin, so that a pair of aimed steps around a good estimate closes the
# bracket.
AIM = 0.48
# A push-out margin within this share of VDD of zero is off the rails, where
# Q is still crossing at the time limit and the margin moves with the offset.
USABLE = 0.35

# The window after the later 50% crossing, in relaxed delays. A push-out
# verdict is taken PUSH_OUT delays after the related crossing, so three leave
# almost two more for Q to settle. A band verdict watches the whole
# excursion of Q, which at a latch hold near its answer was still more than
# QUIET of VDD off its level three delays after the crossing
# (tests/test_settle_window.py), so it keeps the five of a pulse width. A
# pass still more than QUIET of VDD off its level in the last half of its
# window runs again under LONG delays, as a pulse width does
# (slate/measure/mpw.py).
SETTLE = 3
SETTLE_BAND = mpw.SETTLE
LONG = mpw.SETTLE * mpw.STRETCH
QUIET = mpw.QUIET

# An aborted transient runs again this many times at most, its stop time
# moved by this much each time (tests/test_last_step.py).
RETRIES = 2
RETRY_SHIFT = 1.37e-12

# relaxed run, upper and lower end, doublings and the bisection
WIDE_TRANSIENTS = 1 + 1 + DOUBLINGS + MAX_STEPS

STATE_NAMES = (
    "slew1 slew2 ramp1 ramp2 tready far delay window tlimit phase seed span lower upper fell wrong inside tmid "
    "steps result kind doublings rdelay st lo hi cur offset lead back tr tc ca cb ra rb tedge tstop tlast "
    "pass tlim tref grown slow known xa ma xb mb reach interp width xs margin stretch decided late side rs aimed ks stride shortest bottom railed"
).split()


def bisection_steps(low, high):
    return max(0, math.ceil(math.log2((high - low) / STOP)))


def seeded_transients(q, states):
    """Transients of a seeded search that confirms its bracket of 2q, at worst; the script widens q to Q_LEAST."""
    q = max(q, Q_LEAST)
    return states * (2 + bisection_steps(-q, q))


def point_transients(seed, states, check=False, q=Q_LEAST):
    """The count that a point is priced at: a seeded search, a check, or the wide search."""
    if seed is None or isinstance(seed, str):
        return states * WIDE_TRANSIENTS
    if check:
        return 2 * states
    return seeded_transients(q, states)


def check_bracket(seed, bound=BOUND):
    """Ends between which a value within its bound of the seed lies: it fails at the lower end and passes at the upper."""
    return seed - bound, seed + bound


# A flip-flop's relaxed run changes D this fast, whatever the point's D slew,
# so that its delay does not depend on which point of a round asked for it.
RELAXED_D_SLEW = 18.6e-12


def relaxed_slew(bench, slew1, slew2):
    """The slew that the relaxed delay of a point depends on: D's through an open latch, else the related pin's."""
    return slew1 if bench.latch else slew2


def relaxed_key(bench, slew1, slew2):
    return (bench.pin, bench.related, bench.latch, bench.target, relaxed_slew(bench, slew1, slew2))


def relaxed_bench(cell, bench):
    """The setup bench whose relaxed run moves Q to the target of this one: D far ahead of the edge, or through the open latch.

    It is taken from the same preparation: a latch opened 3 ns ahead gets the
    relaxed delay of a latch opened 3 ns ahead, and one that starts
    transparent from the operating point that of one that starts so.
    """
    listed = tuple(cell.constraints)
    if cell.kind == "latch":
        listed += cells.latch_benches(cell.name, 0.0) + cells.latch_benches(cell.name, cells.LATCH_OPEN)
    for other in listed:
        if (other.pin, other.related, other.kind, other.new) == (bench.pin, bench.related, "setup", bench.target) and ready(other) == ready(bench):
            return other
    raise MeasureError(f"{cell.name} {bench.key}: no setup bench moves {bench.judged} to {bench.target} for the relaxed delay")


def ready(bench):
    """Where the first judged edge of a bench starts (s): its states have all settled by then."""
    return max(state.ready for state in bench.states) * 1e-9


def _tag(index):
    return f"s{index + 1}"


def _common(cell, corner, bench, state):
    """Fields that the state and relaxed scripts share: sources, step, retry and the constrained edge."""
    vdd = corner.vdd
    statics, prefixes, idle = _sources(cell, corner, bench, state)
    fields = {
        "statics": "\n".join(statics),
        "last_step": "step_last",
        "csource": f"v{bench.pin.lower()}",
        "cprefix": prefixes[bench.pin],
        "cold": spice_number(bench.old * vdd),
        "cnew": spice_number(bench.new * vdd),
        "rsource": f"v{bench.related.lower()}",
        "tstep": "$&step_max",
        "tmax": "$&step_max",
        "judged": bench.judged,
        "before_volts": spice_number(bench.before * vdd),
        "retries": RETRIES,
        "retry_shift": spice_number(RETRY_SHIFT),
    }
    return fields, prefixes[bench.related], idle


def _sources(cell, corner, bench, state):
    """Static lines of the other inputs, and the prefixes and levels of the constrained and related pins."""
    vdd = corner.vdd
    for pin in (bench.pin, bench.related):
        if pin not in state.start:
            raise MeasureError(f"{cell.name} {bench.key}: state {state.name} gives {pin} no start level")
    statics, prefixes, levels = [], {}, {}
    for pin in cell.inputs:
        if pin not in state.start:
            raise MeasureError(f"{cell.name} {bench.key}: state {state.name} gives input {pin} no start level")
        points, level = mpw._levels(state, pin, vdd, ready(bench))
        if pin in (bench.pin, bench.related):
            prefixes[pin], levels[pin] = pwl(points), level
        else:
            statics.append(f"alter @v{pin.lower()}[pwl] = [ {pwl(points + [(ready(bench), level)])} ]")
    if abs(levels[bench.pin] - bench.old * vdd) > 1e-9:
        raise MeasureError(f"{cell.name} {bench.key}: {bench.pin} idles at {levels[bench.pin]} V, not at its old level")
    idle = 1 if bench.related_edge == "fall" else 0
    if abs(levels[bench.related] - idle * vdd) > 1e-9:
        raise MeasureError(f"{cell.name} {bench.key}: {bench.related} idles at {levels[bench.related]} V before its {bench.related_edge} edge")
    return statics, prefixes, idle


def _judge(bench, vdd):
    half = spice_number(vdd / 2)
    if bench.judge == "keep":
        lines = [
            f"  let qworst = vecmax(abs(vq - {spice_number(bench.target * vdd)}) * after)",
            f"  let pass = qworst le {spice_number(BAND * vdd)}",
            f"  let margin = {spice_number(BAND * vdd)} - qworst",
        ]
        return "\n".join(lines), " qworst=$&qworst"
    if bench.judge != "capture":
        raise MeasureError(f"{bench.key}: unknown verdict kind {bench.judge!r}")
    compare = "gt" if bench.target else "lt"
    direction = "rise" if bench.target else "fall"
    reference = "tc" if bench.latch else "tr"
    lines = [
        f"  let inband = abs(vq - {spice_number(bench.target * vdd)}) le {spice_number(BAND * vdd)}",
        "  let exits = mean((inband[0,k] gt inband[1,k+1]) * after[0,k]) * (n - 1)",
        f"  let tref = {reference}",
        "  let tlim = tref + tlimit",
        f"  meas tran qlim find v({bench.judged}) at=$&tlim",
        f"  let pass = inband[n-1] * (exits lt 0.5) * (qlim {compare} {half})",
        f"  let margin = {'qlim - ' + half if bench.target else half + ' - qlim'}",
        "  if pass gt 0.5",
        f"    meas tran tq when v({bench.judged})={half} {direction}=1 from=$&tready",
        "    let rdelay = tq - tref",
        "  end",
    ]
    return "\n".join(lines), " qlim=$&qlim tlim=$&tlim"


def push_out(bench):
    """Whether the bench passes by a push-out rule, whose margin moves with the offset on both sides near the answer."""
    return bench.judge == "capture"


def rule(bench):
    return "push-out" if push_out(bench) else "band"


def settle(bench):
    """The bench's window after the later crossing, in relaxed delays."""
    return SETTLE if push_out(bench) else SETTLE_BAND


def stretch(bench):
    """How many times longer the window of a rerun is than the bench's own."""
    own = settle(bench)
    if isinstance(own, bool) or not isinstance(own, (int, float)) or not own > 0:
        raise MeasureError(f"window settle {own!r} is not a positive number")
    return LONG / own


def slope_name(stored, index):
    """Script scalar that keeps the margin slope of one state of the point whose value goes to stored."""
    return f"k_{stored}_{_tag(index)}"


def state_block(cell, corner, bench, state, index, bisect=True, resolution=RESOLUTION, interpolate=False, expand=False, stored="c_point", slope_from=None):
    """Control-script text of one stored state at one point.

    interpolate steps by the margins under a push-out rule (band rules always
    bisect); expand grows a seeded bracket that missed instead of ending there,
    and with both a seeded push-out search starts at its seed and aims at the
    answer when slope_from names a point measured before it in the same script
    whose margin slope is known.
    """
    if bench.kind not in ("setup", "hold"):
        raise MeasureError(f"{cell.name} {bench.key}: unknown constraint kind {bench.kind!r}")
    mpw.check_window(settle(bench), stretch(bench), QUIET)
    vdd = corner.vdd
    common, prefix, idle = _common(cell, corner, bench, state)
    judge, fields = _judge(bench, vdd)
    return render(
        template("con_state.ctl"),
        {
            **common,
            "state": state.name,
            "label": bench.key,
            "tag": _tag(index),
            "sign": "-1" if bench.kind == "setup" else "1",
            "rprefix": prefix,
            "ridle": spice_number(idle * vdd),
            "ractive": spice_number((1 - idle) * vdd),
            "judge": judge,
            "fields": fields,
            "doublings": DOUBLINGS,
            "steps": MAX_STEPS,
            "resolution": spice_number(resolution * (1 + 1e-6)),
            "bisect": 1 if bisect else 0,
            "interpolate": 1 if interpolate and push_out(bench) else 0,
            "expand": 1 if expand and bisect else 0,
            "aim": 1 if interpolate and expand and bisect and push_out(bench) else 0,
            "slope": slope_name(slope_from, index) if slope_from else "0",
            "slope_out": slope_name(stored, index),
            "aim_gap": spice_number(AIM * resolution),
            "guard": spice_number(GUARD),
            "usable": spice_number(USABLE * corner.vdd),
            "growths": GROWTHS,
            "target_volts": spice_number(bench.target * vdd),
            "quiet": spice_number(QUIET * vdd),
            "stretch": spice_number(stretch(bench)),
        },
    )


def relaxed_block(cell, corner, bench, slew1, slew2, tag):
    """One transient with D far from the related edge (flip-flop) or through the open latch; sets relaxed_TAG."""
    bench = relaxed_bench(cell, bench)
    vdd = corner.vdd
    common, prefix, idle = _common(cell, corner, bench, bench.states[0])
    if bench.latch:
        related = f"{prefix} $&tlast {spice_number(idle * vdd)}"
    else:
        related = f"{prefix} $&ra {spice_number(idle * vdd)} $&rb {spice_number((1 - idle) * vdd)} $&tlast {spice_number((1 - idle) * vdd)}"
    return render(
        template("con_relaxed.ctl"),
        {
            **common,
            "label": f"{bench.pin}_{bench.edge}_{'latch' if bench.latch else bench.related}",
            "tag": tag,
            "slew1": spice_number(slew1 if bench.latch else RELAXED_D_SLEW),
            "slew2": spice_number(slew2),
            "tready": spice_number(ready(bench)),
            "margin": spice_number(MARGIN),
            "last_edge": "cb" if bench.latch else "rb",
            "delay_guess": spice_number(mpw.delay_guess(relaxed_slew(bench, slew1, slew2), corner.delay_scale)),
            "settle": settle(bench),
            "rrelaxed": related,
            "new_volts": spice_number(bench.new * vdd),
            "band": spice_number(BAND * vdd),
            "half": spice_number(vdd / 2),
            "direction": "rise" if bench.new else "fall",
            "reference": "tc" if bench.latch else "tr",
        },
    )


@dataclass(frozen=True)
class Seed:
    """How a point's search starts.

    value and q are numbers in seconds, or control-script expressions over the
    values of points measured earlier in the same script. A point with no seed
    is searched wide. A check only brackets the value and does not bisect, and
    without fallback a check that misses reports where it lies and runs nothing more.

    The search of the architecture's constraint section sets interpolate (push-out
    rules step by their margins), expand (a seeded bracket that missed grows on the
    side where the value lies) and q_most (the largest half-width a script
    expression may give); without them a point is searched by plain bisection and
    a missed bracket falls back to the wide search, as before.
    """

    value: object = None
    q: object = Q_LEAST
    check: bool = False
    fallback: bool = True
    resolution: float = RESOLUTION  # bracket at which the bisection stops
    interpolate: bool = False
    expand: bool = False
    q_most: float = None
    slope_from: str = None  # the point before it on the same line, whose margin slope aims the search

    @property
    def wide(self):
        return self.value is None


def _expression(value, what, label):
    if isinstance(value, str):
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or abs(value) >= 1e-6:
        raise MeasureError(f"{label}: {what} {value!r} s is not a time in seconds")
    return spice_number(value)


def point_block(cell, corner, bench, slew1, slew2, seed, relaxed_tag, store):
    """Control-script text of one point of a table; the written value goes to the scalar named store."""
    label = f"{cell.name} {bench.key}"
    tags = [_tag(index) for index in range(len(bench.states))]
    if seed.wide:
        seed_lines = ""
        phase = 1
    else:
        value = _expression(seed.value, "seed", label)
        q = _expression(seed.q, "bracket half-width", label)
        seed_lines = f"let seed = {value}\nlet span = {q}\nif span lt {spice_number(Q_LEAST)}\n  let span = {spice_number(Q_LEAST)}\nend"
        if seed.q_most is not None:
            if not Q_LEAST <= seed.q_most < 1e-6:
                raise MeasureError(f"{label}: largest bracket half-width {seed.q_most!r} s is not a time of at least {Q_LEAST:.2e} s")
            seed_lines += f"\nif span gt {spice_number(seed.q_most)}\n  let span = {spice_number(seed.q_most)}\nend"
        phase = 0
    results = []
    for tag, state in zip(tags, bench.states):
        head = f"{bench.key} {state.name} slew1=$&slew1 slew2=$&slew2"
        results += [
            f"if kind_{tag} eq 5",
            f'  echo "slate fail con {head} reason=upper_bracket_fails transients=$&count_{tag}"',
            "end",
            f"if kind_{tag} eq 6",
            f'  echo "slate fail con {head} reason=lower_bracket_passes transients=$&count_{tag}"',
            "end",
            f"if kind_{tag} lt 4.5",
            f'  echo "slate con {head} offset=$&result_{tag} kind=$&kind_{tag} steps=$&steps_{tag} transients=$&count_{tag} '
            f'delay=$&delay_{tag} relaxed=$&delay seed=$&seed span=$&span fallback=$&fell check={1 if seed.check else 0} lower=$&lower upper=$&upper '
            f'grown=$&grown_{tag} interpolate={1 if seed.interpolate and push_out(bench) else 0}"',
            "end",
        ]
    results.append(f"let {store} = result_{tags[0]}")
    for tag in tags[1:]:
        results += [f"if result_{tag} gt {store}", f"  let {store} = result_{tag}", "end"]
    states = [
        state_block(
            cell, corner, bench, state, index, bisect=not seed.check, resolution=seed.resolution, interpolate=seed.interpolate,
            expand=seed.expand and not seed.wide, stored=store, slope_from=seed.slope_from,
        )
        for index, state in enumerate(bench.states)
    ]
    return render(
        template("con_point.ctl"),
        {
            "label": bench.key,
            "slew1": spice_number(slew1),
            "slew2": spice_number(slew2),
            "tready": spice_number(ready(bench)),
            "margin": spice_number(MARGIN),
            "relaxed": f"relaxed_{relaxed_tag}",
            "settle": settle(bench),
            "phase": phase,
            "seed": seed_lines,
            "counts": "\n".join(f"let count_{tag} = 0" for tag in tags),
            "states": "\n".join(states),
            "wrong": " + ".join(f"(kind_{tag} eq 3)" for tag in tags),
            "inside": " + ".join(f"(kind_{tag} eq 1)" for tag in tags),
            "fallback": 1 if seed.fallback else 0,
            "results": "\n".join(results),
        },
    )


def state_names(cell):
    names = list(STATE_NAMES)
    width = max((len(bench.states) for bench in cell.constraints), default=0)
    for index in range(width):
        tag = _tag(index)
        names += [f"{kind}_{tag}" for kind in ("count", "result", "kind", "steps", "delay", "grown")]
    return names


def slope_names(bench, stored):
    """The slope scalars of a point, to be declared with its stored value."""
    return [slope_name(stored, index) for index in range(len(bench.states))]


# reading the lines

@dataclass
class Search:
    key: str
    state: str
    slew1: float
    slew2: float
    offset: float
    kind: int  # 1 bisected in its seeded bracket, 2 below it, 3 above it, 4 searched wide
    steps: int
    transients: int
    delay: float  # judged delay at the written offset (setup only)
    relaxed: float
    seed: float = 0.0
    fallback: bool = False
    check: bool = False
    lower: float = 0.0
    upper: float = 0.0
    grown: int = 0  # times a seeded bracket that missed was doubled
    interpolate: bool = False  # stepped by the margins (push-out rule, new search)

    @property
    def inside(self):
        return self.kind in (1, 4)


def check_search(steps, label):
    """Verdicts of one search must be monotonic in offset."""
    for line in steps:
        if line.fields.get("verdict") not in ("pass", "fail"):
            raise MeasureError(f"{label}: undecided verdict on line {line.number}: {line.text}")
    passes = [number(line, "offset") for line in steps if line.fields["verdict"] == "pass"]
    fails = [number(line, "offset") for line in steps if line.fields["verdict"] == "fail"]
    if passes and fails and min(passes) <= max(fails):
        raise MeasureError(f"{label}: verdicts not monotonic, pass at {min(passes):.4e} s but fail at {max(fails):.4e} s")


def _check_start(line, vdd, label):
    """The judged output must sit at its prepared level when the judged edges begin."""
    if abs(number(line, "qstart") - number(line, "before")) > BAND * vdd:
        raise MeasureError(f"{label}: {line.text[6:]}: the output is not at its prepared level when the judged edges begin")


def _search_fields(line, label):
    """grown and interpolate of a result line; decks before the interpolating search printed neither."""
    given = [key for key in ("grown", "interpolate") if key in line.fields]
    if not given:
        return {}
    if len(given) == 1:
        raise MeasureError(f"{label}: result line {line.number} gives {given[0]} without the other search field: {line.text}")
    grown = number(line, "grown")
    if grown != int(grown) or grown < 0:
        raise MeasureError(f"{label}: result line {line.number} has grown={line.fields['grown']}, not a count: {line.text}")
    return {"grown": int(grown), "interpolate": number(line, "interpolate") > 0.5}


def collect(lines, vdd, label):
    """Searches and relaxed delays from a checked session's lines."""
    searches, relaxed, steps = [], [], {}
    for line in lines:
        if line.kind == "step" and line.words[:1] in (["con"], ["relaxed"]):
            need = 3 if line.words[0] == "con" else 2
            if len(line.words) < need:
                raise MeasureError(f"{label}: step line {line.number} lacks its table or state: {line.text}")
            _check_start(line, vdd, label)
            if line.words[0] == "con":
                steps.setdefault(tuple(line.words[1:3]), []).append(line)
        elif line.kind == "relaxed":
            if not line.words:
                raise MeasureError(f"{label}: relaxed line {line.number} names nothing: {line.text}")
            delay = number(line, "delay")
            if not 0 < delay < number(line, "window"):
                raise MeasureError(f"{label}: relaxed delay {delay:.4e} s out of its window on line {line.number}: {line.text}")
            relaxed.append((line.words[0], number(line, "slew1"), number(line, "slew2"), delay))
        elif line.kind == "con":
            if len(line.words) < 2:
                raise MeasureError(f"{label}: result line {line.number} lacks its table or state: {line.text}")
            key, state = line.words[:2]
            own = steps.pop((key, state), [])
            if not own:
                raise MeasureError(f"{label}: result line {line.number} has no transient of its own: {line.text}")
            check_search(own, f"{label} {key} {state} slew1={line.fields.get('slew1')} slew2={line.fields.get('slew2')}")
            if number(line, "transients") != len(own):
                raise MeasureError(
                    f"{label}: result line {line.number} counts {line.fields['transients']} transients, "
                    f"but {len(own)} step lines came before it: {line.text}"
                )
            kind = int(number(line, "kind"))
            if kind not in (1, 2, 3, 4):
                raise MeasureError(f"{label}: result line {line.number} has kind {kind}: {line.text}")
            if kind != 3:
                mpw.written_at(own, number(line, "offset"), "offset", f"{label}: result line {line.number}")
            searches.append(
                Search(
                    key=key,
                    state=state,
                    slew1=number(line, "slew1"),
                    slew2=number(line, "slew2"),
                    offset=number(line, "offset"),
                    kind=kind,
                    steps=int(number(line, "steps")),
                    transients=int(number(line, "transients")),
                    delay=number(line, "delay"),
                    relaxed=number(line, "relaxed"),
                    seed=number(line, "seed"),
                    fallback=number(line, "fallback") > 0.5,
                    check=number(line, "check") > 0.5,
                    lower=number(line, "lower"),
                    upper=number(line, "upper"),
                    **_search_fields(line, label),
                )
            )
    if steps:
        left = ", ".join(" ".join(key) for key in steps)
        raise MeasureError(f"{label}: transients with no result line: {left}")
    return searches, relaxed
