import math
import shutil

import pytest

from slate import cells, characterize, kit
from slate.characterize import Worker, session_cap
from slate.config import Config
from slate.errors import MeasureError, SessionError
from slate.measure import mpw
from slate.session import Session, number, parse_lines

TT = kit.CORNERS["tt"]
LATCH = cells.get("sg13g2_dlhq_1")
GATE = LATCH.mpw[0]
RESET = cells.get("sg13g2_dllrq_1").mpw[1]
PS = 1e-12

CELL_SLEW = 0.0186e-9
EDGE_SLEW = 0.174e-9
NEIGHBOUR_SLEW = 0.0966e-9

# a seeded width may sit up to the seeded resolution from the wide one, which
# is itself within 0.5 ns / 2**12 of the true width
AGREE = mpw.RESOLUTION + 0.13 * PS


def lines(*texts):
    return parse_lines("\n".join(texts) + "\n")


# bracket

def test_bracket_cell_limited():
    lower, upper = mpw.bracket(108.6 * PS, CELL_SLEW)
    assert lower == pytest.approx(107.2425 * PS, abs=1e-6 * PS)
    assert upper == pytest.approx(109.9575 * PS, abs=1e-6 * PS)


# The 2 ps bound floor gives q = 0.25 * 2 ps, which is the 0.5 ps floor of q,
# so both floors start at a seed of 40 ps.
@pytest.mark.parametrize(
    "seed, q",
    [(30.0, 0.5), (39.9, 0.5), (40.1, 0.50125), (108.6, 1.3575)],
    ids=["floor", "just under 40 ps", "just over 40 ps", "cell-limited"],
)
def test_bracket_half_width(seed, q):
    lower, upper = mpw.bracket(seed * PS, 0.005e-9)
    assert lower == pytest.approx((seed - q) * PS, abs=1e-6 * PS)
    assert upper == pytest.approx((seed + q) * PS, abs=1e-6 * PS)


def test_bracket_seed_under_ramp():
    # an edge-limited neighbour seeds an edge-limited point: 161 ps at 0.174 ns
    ramp = EDGE_SLEW / 0.6
    lower, upper = mpw.bracket(NEIGHBOUR_SLEW / 0.6, EDGE_SLEW)
    assert lower == ramp
    assert upper - lower == pytest.approx(2.0125 * PS, abs=1e-6 * PS)
    assert ramp == pytest.approx(290 * PS, abs=1e-6 * PS)


# The full ramp at 0.0966 ns is 161 ps.
@pytest.mark.parametrize(
    "seed, lower, upper",
    [
        (163.0, 161.0, 165.0375),
        (163.1, 161.06125, 165.13875),
        (160.9, 161.0, 163.01125),
        (161.1, 161.0, 163.11375),
    ],
    ids=["lower end just clipped", "lower end just free", "seed just under ramp", "seed just over ramp"],
)
def test_bracket_at_ramp(seed, lower, upper):
    found = mpw.bracket(seed * PS, NEIGHBOUR_SLEW)
    assert found == pytest.approx((lower * PS, upper * PS), abs=1e-6 * PS)


def test_bracket_never_inverted():
    for slew_ns in (0.005, 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074):
        ramp = slew_ns * 1e-9 / 0.6
        for tenth in range(1, 50000, 7):
            seed = tenth * 0.1 * PS
            lower, upper = mpw.bracket(seed, slew_ns * 1e-9)
            q = max(0.25 * mpw.bound(seed), 0.5 * PS)
            assert ramp <= lower < upper, (seed, slew_ns)
            assert lower <= max(seed, ramp) < upper
            assert upper - lower <= 2 * q * (1 + 1e-9)


@pytest.mark.parametrize("seed", [0.0, -1 * PS, 1e-6, 108.6, math.nan], ids=["zero", "negative", "1 us", "ps as s", "nan"])
def test_point_block_refuses_seed(seed):
    with pytest.raises(MeasureError, match="is not a width in seconds"):
        mpw.point_block(LATCH, TT, GATE, CELL_SLEW, seed)


@pytest.mark.parametrize(
    "seed, text",
    [(None, "let seed = -1"), ("chain", "let seed = last_GATE_high"), (161 * PS, "let seed = 1.610000e-10"), (0.99e-6, "let seed = 9.900000e-07")],
    ids=["wide", "chain", "seeded", "just under 1 us"],
)
def test_point_block_seed(seed, text):
    block = mpw.point_block(LATCH, TT, GATE, CELL_SLEW, seed)
    assert text in block.splitlines()


# transient counts

def test_wide_count():
    assert mpw.WIDE_TRANSIENTS == 19
    assert mpw.point_transients(None, CELL_SLEW, 2) == 38
    assert mpw.point_transients("chain", CELL_SLEW, 2) == 38
    assert mpw.point_transients(None, CELL_SLEW, 1) == 19


# A seed at or under the full ramp is priced at one transient a state, a seed
# just over it at the whole seeded count.
@pytest.mark.parametrize(
    "seed, count",
    [(161 * PS, 2), (EDGE_SLEW / 0.6, 2), (EDGE_SLEW / 0.6 * (1 + 2e-5), 12)],
    ids=["neighbour seed", "at ramp", "just over ramp"],
)
def test_edge_limited_count(seed, count):
    assert mpw.point_transients(seed, EDGE_SLEW, 2) == count


def test_seeded_count_by_hand():
    # 108.6 ps at 0.0186 ns: a 2.715 ps bracket is 10.86 resolutions, so four
    # halvings, after the lower and the upper end, for each of two states
    assert mpw.seeded_transients(108.6 * PS, CELL_SLEW, 2) == 2 * (2 + 4)
    assert mpw.point_transients(108.6 * PS, CELL_SLEW, 2) == 12
    assert mpw.point_transients(108.6 * PS, CELL_SLEW, 1) == 6


@pytest.mark.parametrize(
    "seed, slew, steps",
    [
        (79.9, 0.005e-9, 3),
        (80.1, 0.005e-9, 4),
        (30.0, 0.005e-9, 2),
        (161.0, EDGE_SLEW, 4),
    ],
    ids=["7.99 resolutions", "8.01 resolutions", "floor", "seed under ramp"],
)
def test_seeded_count(seed, slew, steps):
    lower, upper = mpw.bracket(seed * PS, slew)
    states = len(GATE.variants)
    assert mpw.bisection_steps(lower, upper) == steps
    assert mpw.seeded_transients(seed * PS, slew, states) == states * (2 + steps)
    assert mpw.seeded_transients(seed * PS, slew, states) == states * (2 + math.ceil(math.log2((upper - lower) / (0.25 * PS))))


# session cap

SEEDED_CELL = (GATE, CELL_SLEW, 108.6 * PS)
SEEDED_EDGE = (GATE, EDGE_SLEW, 161 * PS)


# A point that falls back runs all its states wide again, so the share is a
# quarter of the points, at least one, each priced at the most states x 19.
@pytest.mark.parametrize(
    "points, cap",
    [
        ([SEEDED_CELL], 12 + 1 * 38),
        ([SEEDED_CELL, SEEDED_EDGE], 12 + 2 + 1 * 38),
        ([SEEDED_CELL, SEEDED_EDGE, (RESET, CELL_SLEW, None)], 12 + 2 + 19 + 1 * 38),
        ([SEEDED_CELL, SEEDED_EDGE, (RESET, CELL_SLEW, 108.6 * PS)], 12 + 2 + 6 + 1 * 38),
        ([(GATE, CELL_SLEW, None), (GATE, NEIGHBOUR_SLEW, "chain")], 38 + 38 + 1 * 38),
        ([SEEDED_CELL, SEEDED_EDGE, SEEDED_EDGE, SEEDED_EDGE, SEEDED_EDGE], 12 + 4 * 2 + 2 * 38),
        ([(RESET, CELL_SLEW, 108.6 * PS)], 6 + 1 * 19),
    ],
    ids=["one point", "two points", "three points", "three seeded", "wide and chain", "five points", "one state"],
)
def test_session_cap(points, cap):
    assert session_cap(points) == cap


# collect

SLEW_TEXT = "1.86E-11"


def step(variant, width_ps, verdict, stage):
    expect, qstart = (1.2, 0.0) if variant == "rise" else (0.0, 1.2)
    return (
        f"slate step mpw GATE high {variant} slew={SLEW_TEXT} width={width_ps:.6g}E-12 verdict={verdict} stage={stage} "
        f"tend=7.3E-09 tstop=7.3E-09 expect={expect} qstart={qstart} qend={expect} exits=0"
    )


def result(variant, width_ps, transients, steps=12, edge=0, below=0, seed_ps=0.0, fallback=0, slew=SLEW_TEXT):
    seed = f"{seed_ps:.6g}E-12" if seed_ps else "-1"
    return (
        f"slate mpw GATE high {variant} slew={slew} width={width_ps:.6g}E-12 steps={steps} edge_limited={edge} "
        f"below={below} transients={transients} delay=1.5E-10 seed={seed} fallback={fallback} "
        f"check=0 lower=7E-11 upper=7.2E-11"
    )


def fallback(seed_ps, lower_ps, upper_ps, reason, slew=SLEW_TEXT):
    return (
        f"slate fallback mpw GATE high slew={slew} seed={seed_ps:.6g}E-12 lower={lower_ps:.6g}E-12 "
        f"upper={upper_ps:.6g}E-12 reason={reason}"
    )


WIDE_RISE = [
    step("rise", 531, "pass", 0),
    step("rise", 31, "fail", 1),
    step("rise", 93.5, "pass", 2),
    step("rise", 62.25, "fail", 2),
    step("rise", 72.5039, "fail", 2),
    step("rise", 72.626, "pass", 2),
]
WIDE_FALL = [
    step("fall", 531, "pass", 0),
    step("fall", 31, "fail", 1),
    step("fall", 54.4375, "pass", 2),
    step("fall", 50.5312, "fail", 2),
    step("fall", 50.6533, "pass", 2),
]

# seeded 10 ps low: rise fails at both ends, fall passes at the lower end
SEED_LOW = [
    step("rise", 61.8432, "fail", 10),
    step("rise", 63.4088, "fail", 11),
    step("fall", 61.8432, "pass", 10),
    fallback(62.626, 61.8432, 63.4088, "wrong_seed"),
]


def test_collect_fallback():
    found = mpw.collect(
        lines(
            *SEED_LOW,
            *WIDE_RISE,
            result("rise", 72.626, 8, seed_ps=62.626, fallback=1),
            *WIDE_FALL,
            result("fall", 50.6533, 6, seed_ps=62.626, fallback=1),
        ),
        TT.vdd,
        "sg13g2_dlhq_1 tt",
    )
    assert [(s.variant, s.width, s.transients, s.fallback, s.below, s.seed) for s in found] == [
        ("rise", 72.626e-12, 8, True, False, 62.626e-12),
        ("fall", 50.6533e-12, 6, True, False, 62.626e-12),
    ]


@pytest.mark.parametrize(
    "seed_ps, seeded, wide, message",
    [
        (
            82.626,
            [step("rise", 81.5685, "pass", 10), fallback(82.626, 81.5685, 83.6585, "seed_high")],
            step("rise", 82.0, "fail", 2),
            "pass at 8.1568e-11 s but fail at 8.2000e-11 s",
        ),
        (
            62.626,
            [step("rise", 61.8432, "fail", 10), step("rise", 63.4088, "fail", 11), fallback(62.626, 61.8432, 63.4088, "wrong_seed")],
            step("rise", 62.25, "pass", 2),
            "pass at 6.2250e-11 s but fail at 6.3409e-11 s",
        ),
    ],
    ids=["seeded pass under wide fail", "wide pass under seeded fail"],
)
def test_collect_fallback_not_monotonic(tmp_path, monkeypatch, seed_ps, seeded, wide, message):
    texts = [*seeded, wide, result("rise", 72.626, len(seeded), seed_ps=seed_ps, fallback=1)]
    with pytest.raises(MeasureError, match=f"GATE high rise slew={SLEW_TEXT}: verdicts not monotonic, {message}"):
        mpw.collect(lines(*texts), TT.vdd, "sg13g2_dlhq_1 tt")

    # the same lines fail a whole session
    config = Config(name="seeded", corners=["tt"], cells=[LATCH.name], mpw_grid=[CELL_SLEW])
    folder = tmp_path / "run"
    worker = Worker(config, "tt", LATCH.name, quiet=True, folder=folder)
    fall = [*WIDE_FALL, result("fall", 50.6533, 5, seed_ps=seed_ps, fallback=1)]
    canned = "\n".join([*texts, *fall, "slate end"]) + "\n"
    monkeypatch.setattr(worker.session, "run", lambda progress=None: canned)
    with pytest.raises(SessionError) as error:
        worker.run_round("grid", [(GATE, CELL_SLEW, seed_ps * PS)])
    assert "verdicts not monotonic" in str(error.value)
    assert f"run folder {folder}" in str(error.value)


def test_collect_below():
    found = mpw.collect(
        lines(
            step("rise", 107.243, "pass", 10),
            result("rise", 107.243, 1, steps=0, below=1, seed_ps=108.6),
            step("fall", 290, "pass", 10),
            result("fall", 290, 1, steps=0, edge=1, below=1, seed_ps=161, slew="1.74E-10"),
        ),
        TT.vdd,
        "sg13g2_dlhq_1 tt",
    )
    assert [(s.width, s.below, s.edge_limited, s.steps, s.transients, s.fallback) for s in found] == [
        (107.243e-12, True, False, 0, 1, False),
        (290e-12, True, True, 0, 1, False),
    ]
    assert [s.seed for s in found] == [108.6e-12, 161e-12]


@pytest.mark.parametrize(
    "texts",
    [
        [result("rise", 72.626, 1)],
        [step("fall", 61.8432, "pass", 10), result("rise", 61.8432, 1, steps=0, below=1, seed_ps=62.626)],
        [
            step("rise", 61.8432, "pass", 10),
            result("rise", 61.8432, 1, steps=0, below=1, seed_ps=62.626),
            result("rise", 61.8432, 1, steps=0, below=1, seed_ps=62.626),
        ],
    ],
    ids=["no steps", "steps of the other state", "steps taken by the point before"],
)
def test_collect_result_without_steps(texts):
    with pytest.raises(MeasureError, match="has no transient of its own"):
        mpw.collect(lines(*texts), TT.vdd, "sg13g2_dlhq_1 tt")


# session check at the cap

def test_cap_names_fallbacks(tmp_path):
    folder = tmp_path / "run"
    session = Session(LATCH, TT, folder, expected=4)
    first = fallback(62.626, 61.8432, 63.4088, "wrong_seed")
    second = fallback(330, 325.875, 334.125, "seed_high", slew="1.74E-10")
    log = "\n".join(
        [
            "Circuit: * SLATE testbench",
            *SEED_LOW,
            *WIDE_RISE,
            result("rise", 72.626, 8, seed_ps=62.626, fallback=1),
            *WIDE_FALL,
            result("fall", 50.6533, 6, seed_ps=62.626, fallback=1),
            step("rise", 325.875, "pass", 10),
            second,
            "slate fail mpw GATE high rise slew=1.74E-10 reason=transient_cap total=31 cap=31",
        ]
    )
    with pytest.raises(SessionError) as error:
        session.check(log + "\n")
    message = str(error.value)
    assert "point fail mpw GATE high rise slew=1.74E-10 reason=transient_cap" in message
    assert "reached its cap of 31 transients" in message
    assert f"fell back to the wide search: {first[6:]}; {second[6:]}" in message
    assert f"run folder {folder}" in message


def test_cap_without_fallbacks(tmp_path):
    session = Session(LATCH, TT, tmp_path, expected=2)
    log = "slate fail mpw GATE high rise slew=1.74E-10 reason=transient_cap total=12 cap=12\n"
    with pytest.raises(SessionError, match="cap of 12 transients; points that fell back to the wide search: none"):
        session.check(log)


# ngspice runs on sg13g2_dlhq_1 GATE high at tt

@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so this check cannot run")
    folder = tmp_path_factory.mktemp("seeded") / "run"
    config = Config(name="seeded", corners=["tt"], cells=[LATCH.name], mpw_grid=[CELL_SLEW])
    worker = Worker(config, "tt", LATCH.name, quiet=True, folder=folder)
    worker.session.prepare()
    return worker


@pytest.fixture(scope="module")
def wide(latch):
    searches, _, _, transients = latch.run_round("wide", [(GATE, CELL_SLEW, None)])
    assert transients <= 2 * mpw.WIDE_TRANSIENTS
    return {search.variant: search for search in searches}


def log_lines(worker, round_name):
    return parse_lines((worker.session.folder / f"{round_name}.log").read_text())


def test_wide_search(wide):
    ramp = CELL_SLEW / 0.6
    assert sorted(wide) == ["fall", "rise"]
    for search in wide.values():
        assert not search.edge_limited and not search.below and not search.fallback
        assert search.width > ramp + 1 * PS
        assert search.steps == mpw.STEPS


@pytest.mark.parametrize("offset, reason", [(10, "seed_high"), (-10, "wrong_seed")], ids=["10 ps high", "10 ps low"])
def test_wrong_seed_falls_back(latch, wide, offset, reason):
    seed = max(search.width for search in wide.values()) + offset * PS
    round_name = f"seed{offset:+d}"
    searches, _, _, _ = latch.run_round(round_name, [(GATE, CELL_SLEW, seed)])

    fell = [line for line in log_lines(latch, round_name) if line.kind == "fallback"]
    assert len(fell) == 1
    assert fell[0].fields["reason"] == reason
    lower, upper = mpw.bracket(seed, CELL_SLEW)
    assert number(fell[0], "lower") == pytest.approx(lower, rel=1e-5)
    assert number(fell[0], "upper") == pytest.approx(upper, rel=1e-5)

    assert sorted(search.variant for search in searches) == ["fall", "rise"]
    for search in searches:
        assert search.fallback and not search.below
        assert search.seed == pytest.approx(seed, rel=1e-5)
        assert search.width == pytest.approx(wide[search.variant].width, abs=AGREE)


def test_seed_at_wide_width(latch, wide):
    seed = max(search.width for search in wide.values())
    searches, _, _, transients = latch.run_round("seed_same", [(GATE, CELL_SLEW, seed)])

    assert not [line for line in log_lines(latch, "seed_same") if line.kind == "fallback"]
    assert not any(search.fallback for search in searches)
    lower, upper = mpw.bracket(seed, CELL_SLEW)
    written = max(search.width for search in searches)
    assert lower <= written <= upper * (1 + 1e-5)
    assert written == pytest.approx(seed, abs=AGREE)
    for search in searches:
        if search.below:
            # a state that passes at the lower end writes that end, above its own width
            assert search.width == pytest.approx(lower, rel=1e-5)
            assert wide[search.variant].width <= lower + 0.13 * PS
        else:
            assert search.width == pytest.approx(wide[search.variant].width, abs=AGREE)
    assert transients <= mpw.seeded_transients(seed, CELL_SLEW, len(GATE.variants))


def test_edge_limited_neighbour_seed(latch):
    searches, _, _, transients = latch.run_round("seed_edge", [(GATE, EDGE_SLEW, NEIGHBOUR_SLEW / 0.6)])

    ramp = 290 * PS
    assert sorted(search.variant for search in searches) == ["fall", "rise"]
    for search in searches:
        assert search.width == pytest.approx(ramp, rel=1e-5)
        assert search.edge_limited and search.below and not search.fallback
        assert search.transients == 1
    assert transients == len(GATE.variants)

    found = log_lines(latch, "seed_edge")
    steps = [line for line in found if line.kind == "step"]
    assert [line.fields["stage"] for line in steps] == ["10", "10"]
    assert all(number(line, "width") == pytest.approx(ramp, rel=1e-5) for line in steps)
    assert not [line for line in found if line.kind == "fallback"]


# An edge-limited seeded point needs exactly one transient per stored state.
@pytest.mark.parametrize("short", [1, 0], ids=["one short", "exactly enough"])
def test_cap_edge(latch, monkeypatch, short):
    need = len(GATE.variants)
    monkeypatch.setattr(characterize, "session_cap", lambda points, check=False, share=None, cpoints=(), relaxed=0: need - short)
    round_name = f"cap_short{short}"
    point = (GATE, EDGE_SLEW, NEIGHBOUR_SLEW / 0.6)
    if short:
        with pytest.raises(SessionError) as error:
            latch.run_round(round_name, [point])
        message = str(error.value)
        assert f"reached its cap of {need - short} transients" in message
        assert "point fail mpw GATE high fall slew=1.74E-10 reason=transient_cap" in message
        assert "fell back to the wide search: none" in message
        assert f"run folder {latch.session.folder}" in message
    else:
        _, _, _, transients = latch.run_round(round_name, [point])
        assert transients == need
    deck = (latch.session.folder / f"{round_name}.cir").read_text()
    assert f"let cap = {need - short}" in deck.splitlines()
