import dataclasses
import re
import shutil
import subprocess

import pytest

from slate import cells, kit
from slate.characterize import Worker
from slate.config import Config
from slate.errors import MeasureError, SlateError
from slate.measure import mpw
from slate.session import parse_lines

TT = kit.CORNERS["tt"]
VDD = TT.vdd
LATCH = cells.get("sg13g2_dlhq_1")
GATE = cells.get("sg13g2_slgcp_1")


def step(width, verdict, qstart=0.0, expect=1.2, variant="rise", stage=2):
    return (
        f"slate step mpw GATE high {variant} slew=9.66E-11 width={width} verdict={verdict} stage={stage} "
        f"tend=6E-09 tstop=6E-09 expect={expect} qstart={qstart} qend=1.2 exits=0"
    )


def result(width, variant="rise", edge_limited=0, steps=0, transients=1, below=0, seed=-1, fallback=0):
    return (
        f"slate mpw GATE high {variant} slew=9.66E-11 width={width} steps={steps} edge_limited={edge_limited} "
        f"below={below} transients={transients} delay=2.1E-10 seed={seed} fallback={fallback} "
        f"check=0 lower=1.6E-10 upper=1.63E-10"
    )


# a step of the clock gate's CLK high bench, judged as a whole GCLK pulse
def pulse_step(qstart, width="2E-10", verdict="pass"):
    return (
        f"slate step mpw CLK high enable slew=9.66E-11 width={width} verdict={verdict} stage=0 "
        f"tend=6E-09 tstop=6E-09 expect=0 qstart={qstart} qend=0.001 exits=1 peak=1.2 peak_level=1.08"
    )


def pulse_result(width="2E-10"):
    return (
        f"slate mpw CLK high enable slew=9.66E-11 width={width} steps=0 edge_limited=0 below=0 "
        "transients=1 delay=1.2E-10 seed=-1 fallback=0 check=0 lower=1.6E-10 upper=1.63E-10"
    )


def lines(*texts):
    return parse_lines("\n".join(texts) + "\n")


# monotonic verdicts

def test_monotonic_search_passes():
    mpw.check_search(lines(step(6e-10, "pass"), step(1e-10, "fail"), step(3e-10, "pass"), step(2e-10, "fail")), "case")


def test_pass_just_above_fail_passes():
    mpw.check_search(lines(step("1.0001E-10", "pass"), step("1E-10", "fail")), "case")


@pytest.mark.parametrize("order", ["pass first", "fail first"])
def test_pass_below_fail_refused(order):
    texts = [step("2E-10", "pass"), step("3E-10", "fail")]
    if order == "fail first":
        texts.reverse()
    with pytest.raises(MeasureError, match="not monotonic, pass at 2.0000e-10 s but fail at 3.0000e-10 s"):
        mpw.check_search(lines(*texts), "case")


def test_pass_and_fail_at_same_width_refused():
    with pytest.raises(MeasureError, match="not monotonic"):
        mpw.check_search(lines(step("2E-10", "fail"), step("2E-10", "pass")), "case")


# A seeded search that fell back runs its bracket ends and then the wide search,
# so its verdicts span both. They must still be monotonic as a whole.
def test_fallback_verdicts_checked_across_both_searches():
    seeded = [step("1.05E-10", "fail", stage=10), step("1.1E-10", "fail", stage=11)]
    wide = [step("6.61E-10", "pass", stage=0), step("1.61E-10", "fail", stage=1), step("1.2E-10", "pass", stage=2)]
    with pytest.raises(MeasureError, match="pass at 1.2000e-10 s but fail at 1.6100e-10 s"):
        mpw.check_search(lines(*seeded, *wide), "case")
    wide[-1] = step("1.3E-10", "fail", stage=2)
    mpw.check_search(lines(*seeded, *wide), "case")


@pytest.mark.parametrize("verdict", ["verdict=maybe", "verdict=", ""])
def test_undecided_verdict_refused(verdict):
    text = step("2E-10", "pass").replace("verdict=pass", verdict)
    with pytest.raises(MeasureError, match="undecided verdict on line 2"):
        mpw.check_search(lines(step("3E-10", "pass"), text), "case")


# collect

def test_collect_searches():
    found = mpw.collect(
        lines(
            step("6.61E-10", "pass", stage=0),
            step("1.61E-10", "pass", stage=1),
            result("1.61E-10", edge_limited=1, transients=2),
            step("5.5E-10", "pass", qstart=1.2, expect=0, variant="fall", stage=0),
            step("5E-11", "fail", qstart=1.2, expect=0, variant="fall", stage=1),
            step("7E-11", "pass", qstart=1.2, expect=0, variant="fall", stage=2),
            result("7E-11", variant="fall", steps=1, transients=3),
        ),
        VDD,
        "sg13g2_dlhq_1 tt",
    )
    assert [(s.variant, s.width, s.edge_limited, s.steps, s.transients) for s in found] == [
        ("rise", 1.61e-10, True, 0, 2),
        ("fall", 7e-11, False, 1, 3),
    ]
    assert found[0].slew == 9.66e-11 and found[0].delay == 2.1e-10
    assert [(s.below, s.seed, s.fallback) for s in found] == [(False, 0.0, False), (False, 0.0, False)]


def test_collect_seeded_fields():
    found = mpw.collect(
        lines(
            step("1.55E-10", "pass", stage=10),
            result("1.55E-10", below=1, seed="1.6E-10"),
            step("1.1E-10", "fail", qstart=1.2, expect=0, variant="fall", stage=10),
            step("1.2E-10", "fail", qstart=1.2, expect=0, variant="fall", stage=11),
            step("6.61E-10", "pass", qstart=1.2, expect=0, variant="fall", stage=0),
            step("1.61E-10", "pass", qstart=1.2, expect=0, variant="fall", stage=1),
            result("1.61E-10", variant="fall", edge_limited=1, transients=4, seed="1.15E-10", fallback=1),
        ),
        VDD,
        "sg13g2_dlhq_1 tt",
    )
    assert [(s.variant, s.below, s.seed, s.fallback, s.transients) for s in found] == [
        ("rise", True, 1.6e-10, False, 1),
        ("fall", False, 1.15e-10, True, 4),
    ]


def test_collect_checks_each_search():
    with pytest.raises(MeasureError, match="GATE high rise slew=9.66E-11: verdicts not monotonic"):
        mpw.collect(lines(step("2E-10", "pass"), step("3E-10", "fail"), result("2E-10", transients=2)), VDD, "sg13g2_dlhq_1 tt")


# The band is 10% of VDD (0.12 V at tt) around the expected level. A start level
# 0.119 V from it is refused and one 0.121 V from it is taken, on both sides of
# both levels.
@pytest.mark.parametrize(
    "expect, qstart, refused",
    [
        (1.2, 1.081, True),
        (1.2, 1.079, False),
        (1.2, 1.319, True),
        (1.2, 1.321, False),
        (0.0, 0.119, True),
        (0.0, 0.121, False),
        (0.0, -0.119, True),
        (0.0, -0.121, False),
    ],
)
def test_collect_band_edge(expect, qstart, refused):
    given = lines(step("2E-10", "pass", qstart=qstart, expect=expect), result("2E-10"))
    if refused:
        with pytest.raises(MeasureError, match="already sits at its expected level"):
            mpw.collect(given, VDD, "sg13g2_dlhq_1 tt")
    else:
        assert len(mpw.collect(given, VDD, "sg13g2_dlhq_1 tt")) == 1


# A pulse verdict is the other way round: the output must start inside the band
# of the level it returns to.
@pytest.mark.parametrize(
    "qstart, refused",
    [(0.119, False), (0.121, True), (-0.119, False), (-0.121, True), (1.2, True)],
)
def test_collect_pulse_start_band_edge(qstart, refused):
    given = lines(pulse_step(qstart), pulse_result())
    if refused:
        with pytest.raises(MeasureError, match="CLK high enable .*does not start at the level its pulse must return to"):
            mpw.collect(given, VDD, "sg13g2_slgcp_1 tt")
    else:
        assert [s.variant for s in mpw.collect(given, VDD, "sg13g2_slgcp_1 tt")] == ["enable"]


# The result line's count is checked against the step lines of its own state.
@pytest.mark.parametrize("counted", ["1", "3", "2.5"])
def test_collect_transient_count_must_match_steps(counted):
    given = lines(
        step("6.61E-10", "pass", stage=0),
        step("6.61E-10", "pass", qstart=1.2, expect=0, variant="fall", stage=0),
        step("1.61E-10", "pass", stage=1),
        result("1.61E-10", edge_limited=1, transients=counted),
    )
    with pytest.raises(MeasureError, match=f"counts {counted} transients, but 2 step lines came before it"):
        mpw.collect(given, VDD, "sg13g2_dlhq_1 tt")


# every field that the control script prints on a result line must be there
@pytest.mark.parametrize("field", ["slew", "width", "steps", "edge_limited", "below", "transients", "delay", "seed", "fallback"])
def test_collect_result_line_without_a_field(field):
    text = re.sub(rf" {field}=\S+", "", result("1.61E-10"))
    with pytest.raises(SlateError, match=f"no {field}"):
        mpw.collect(lines(step("1.61E-10", "pass"), text), VDD, "sg13g2_dlhq_1 tt")


def test_collect_result_line_without_variant():
    with pytest.raises(SlateError):
        mpw.collect(
            lines("slate mpw GATE high slew=9.66E-11 width=1.61E-10 steps=0 edge_limited=1 below=0 transients=2 delay=2E-10 seed=-1 fallback=0"),
            VDD,
            "case",
        )


def test_collect_result_line_without_steps_of_its_own():
    with pytest.raises(MeasureError, match="no transient of its own"):
        mpw.collect(lines(step("2E-10", "pass"), result("2E-10", variant="fall")), VDD, "case")


# The session checks name the run folder; the search checks of collect() must too.
NOT_MONOTONIC = [step("2E-10", "pass"), step("3E-10", "fail"), result("2E-10", transients=2)]
ALREADY_THERE = [step("2E-10", "pass", qstart=1.15), result("2E-10")]
FALL_DONE = [step("1.61E-10", "pass", qstart=1.2, expect=0, variant="fall"), result("1.61E-10", variant="fall", edge_limited=1)]


def canned_worker(tmp_path, monkeypatch, cell, texts):
    config = Config(name="case", corners=["tt"], cells=[cell.name], mpw_grid=[9.66e-11])
    worker = Worker(config, "tt", cell.name, quiet=True, folder=tmp_path / "run")
    canned = "\n".join([*texts, "slate end"]) + "\n"
    monkeypatch.setattr(worker.session, "run", lambda progress=None: canned)
    return worker


@pytest.mark.parametrize("rise", [NOT_MONOTONIC, ALREADY_THERE], ids=["not monotonic", "already at level"])
@pytest.mark.parametrize("seed", [None, 1.6e-10])
def test_search_fault_names_run_folder(tmp_path, monkeypatch, rise, seed):
    worker = canned_worker(tmp_path, monkeypatch, LATCH, [*rise, *FALL_DONE])
    with pytest.raises(SlateError) as error:
        worker.run_round("grid", [(LATCH.mpw[0], 9.66e-11, seed)])
    message = str(error.value)
    assert "sg13g2_dlhq_1" in message and "tt" in message and "GATE high rise" in message
    assert f"run folder {tmp_path / 'run'}" in message


def test_pulse_start_fault_names_run_folder(tmp_path, monkeypatch):
    worker = canned_worker(tmp_path, monkeypatch, GATE, [pulse_step(1.2), pulse_result()])
    with pytest.raises(SlateError) as error:
        worker.run_round("grid", [(GATE.mpw[0], 9.66e-11, None)])
    message = str(error.value)
    assert "sg13g2_slgcp_1" in message and "CLK high enable" in message and "does not start at the level" in message
    assert f"run folder {tmp_path / 'run'}" in message


# do-nothing refusal

def bench_with(bench, variant, position):
    others = [other for other in bench.variants if other.name != variant.name] or [bench.variants[0]]
    variants = [*others[:1], variant] if position == "last" else [variant, *others[:1]]
    return dataclasses.replace(bench, variants=tuple(variants))


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("position", ["first", "last"])
def test_refuse_do_nothing(level, position):
    bench = LATCH.mpw[0]
    variant = dataclasses.replace(bench.variants[0], name="stuck", before=level, expect=level)
    with pytest.raises(MeasureError, match=f"already equals its expected level {level}"):
        mpw.refuse_do_nothing(LATCH, bench, variant)
    with pytest.raises(MeasureError, match="GATE high stuck: .*any pulse would pass"):
        mpw.point_block(LATCH, TT, bench_with(bench, variant, position), 9.66e-11)


@pytest.mark.parametrize("before, expect", [(0, 1), (1, 0)])
@pytest.mark.parametrize("position", ["first", "last"])
def test_pulse_verdict_must_return_to_its_level(before, expect, position):
    bench = GATE.mpw[0]
    variant = dataclasses.replace(bench.variants[0], name="away", before=before, expect=expect)
    message = f"CLK high away: a pulse verdict must return to the level it started from, not go from {before} to {expect}"
    with pytest.raises(MeasureError, match=message):
        mpw.refuse_do_nothing(GATE, bench, variant)
    with pytest.raises(MeasureError, match=message):
        mpw.point_block(GATE, TT, bench_with(bench, variant, position), 9.66e-11)


@pytest.mark.parametrize("judge", ["edge", "Pulse", ""])
def test_unknown_verdict_kind_refused(judge):
    bench = LATCH.mpw[0]
    variant = dataclasses.replace(bench.variants[0], judge=judge)
    with pytest.raises(MeasureError, match=f"unknown verdict kind {judge!r}"):
        mpw.refuse_do_nothing(LATCH, bench, variant)


def test_shipped_variants_are_not_do_nothing():
    for cell in cells.CELLS.values():
        for bench in cell.mpw:
            for variant in bench.variants:
                mpw.refuse_do_nothing(cell, bench, variant)


# point blocks

SEEDS = {"wide": None, "seeded": 1.086e-10, "chain": "chain"}


@pytest.mark.parametrize("cell", list(cells.CELLS.values()), ids=lambda cell: cell.name)
@pytest.mark.parametrize("slew", [0.0186e-9, 2.5074e-9])
@pytest.mark.parametrize("search", list(SEEDS))
def test_point_block_renders(cell, slew, search):
    for bench in cell.mpw:
        block = mpw.point_block(cell, TT, bench, slew, SEEDS[search])
        assert "{{" not in block and "}}" not in block
        assert block.startswith(f"* point mpw {bench.pin} {bench.pulse} slew=")
        seed = {"wide": "-1", "seeded": "1.086000e-10", "chain": f"last_{bench.key}"}[search]
        assert f"let seed = {seed}\n" in block
        assert block.count(f"alter @v{bench.pin.lower()}[pwl]") == len(bench.variants)
        for index, variant in enumerate(bench.variants):
            tag = f"s{index + 1}"
            assert f"* state {variant.name}\n" in block
            assert f"let vq = v({variant.judged})" in block
            assert f"let count_{tag} = count_{tag} + 1" in block
            assert f'echo "slate mpw {bench.pin} {bench.pulse} {variant.name} slew=$&slew width=$&result_{tag} ' in block
            for pin in cell.inputs:
                if pin != bench.pin:
                    assert f"alter @v{pin.lower()}[pwl]" in block
        assert ("peak_level=" in block) == any(variant.judge == "pulse" for variant in bench.variants)


# Every scalar that a point script keeps per state or per table must be
# declared before the first transient.
@pytest.mark.parametrize("cell", list(cells.CELLS.values()), ids=lambda cell: cell.name)
def test_init_block_declares_every_kept_scalar(cell):
    init = mpw.init_block(cell, 100)
    assert "let cap = 100\n" in init
    declared = set(re.findall(r"^let (\w+) = ", init, re.MULTILINE))
    for bench in cell.mpw:
        block = mpw.point_block(cell, TT, bench, 9.66e-11, "chain")
        kept = set(re.findall(r"\b(\w+_s\d+|last_\w+)\b", block))
        assert f"last_{bench.key}" in kept and f"result_s{len(bench.variants)}" in kept
        assert kept <= declared, sorted(kept - declared)


@pytest.mark.parametrize("seed", [0, -1e-10, 1e-6, float("nan"), True, "wide"])
def test_seed_that_is_no_width_refused(seed):
    with pytest.raises(MeasureError, match="is not a width in seconds"):
        mpw.point_block(LATCH, TT, LATCH.mpw[0], 9.66e-11, seed)


def test_seed_just_under_a_microsecond_taken():
    assert "let seed = 9.990000e-07\n" in mpw.point_block(LATCH, TT, LATCH.mpw[0], 9.66e-11, 0.999e-6)


def test_prepare_edge_into_pulse_refused():
    bench = LATCH.mpw[0]
    variant = dataclasses.replace(bench.variants[0], pulse_start=0.5)
    with pytest.raises(MeasureError, match="runs into the pulse"):
        mpw.point_block(LATCH, TT, bench_with(bench, variant, "last"), 9.66e-11)


def test_pulsed_pin_not_at_idle_refused():
    bench = LATCH.mpw[0]
    variant = dataclasses.replace(bench.variants[0], prepare=((0.1, "GATE", 1),))
    with pytest.raises(MeasureError, match="pin idles at 1.2 V, not 0.0 V"):
        mpw.point_block(LATCH, TT, bench_with(bench, variant, "last"), 9.66e-11)


# band rule in ngspice

T0 = 2e-9
TSTOP = 6e-9
# the pulse ends at TC and its window runs to TSTOP, so the last half of the
# window, where the output must be quiet, starts at 4.1 ns
TC = 2.2e-9

# The judging lines are cut from a rendered state block, so this deck follows
# decks/mpw_state.ctl; the 'end' after them closes the block that a settled
# verdict runs in. The judged output is a PWL source here.
BAND_DECK = """* SLATE band rule of the pulse-width verdict
vjudged {judged} 0 pwl({judged_points})

.control
set noinit
let t0 = {t0}
let slew = 9.66e-11
let width = 1.61e-10
let cur = 2
let tc = {tc}
let window = {window}
let stretch = {stretch}
let count_s1 = 0
let count_s2 = 0
let tstop = {tstop}
tran 1e-11 {tstop} 0 1e-11
{judging}
end
echo "slate end"
quit
.endc
.end
"""


def judging_lines(cell, variant_name):
    bench = cell.mpw[0]
    index, variant = next((n, v) for n, v in enumerate(bench.variants) if v.name == variant_name)
    block = mpw.state_block(cell, TT, bench, variant, index, 9.66e-11).splitlines()
    first = next(n for n, line in enumerate(block) if line.strip().startswith("let vq = "))
    last = next(n for n, line in enumerate(block) if line.strip().startswith('echo "slate step mpw'))
    return "\n".join(line.strip() for line in block[first : last + 1]), variant.judged


def pwl_text(points):
    return " ".join(f"{t * 1e-9:.6e} {v:.6g}" for t, v in points)


def judged_lines(tmp_path, cell, variant_name, points, stretch=1):
    """The step and retry lines that the judging lines print for one output trace."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so this check cannot run")
    judging, judged = judging_lines(cell, variant_name)
    deck = BAND_DECK.format(
        judged=judged, judged_points=pwl_text(points), t0=T0, tc=TC, window=TSTOP - TC, stretch=stretch, tstop=TSTOP, judging=judging
    )
    (tmp_path / "band.cir").write_text(deck)
    done = subprocess.run([ngspice, "-n", "-b", "band.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"error|warning", log, re.IGNORECASE), log
    return [line for line in parse_lines(log) if line.kind in ("step", "retry")], log


def band_step(tmp_path, cell, variant_name, points):
    found, log = judged_lines(tmp_path, cell, variant_name, points)
    assert [line.kind for line in found] == ["step"], log
    return found[0]


RISE_STAYS = [(0, 0), (2.2, 0), (2.3, 1.2), (6, 1.2)]


def rise_with_dip(level):
    return [(0, 0), (2.2, 0), (2.3, 1.2), (3.0, 1.2), (3.05, level), (3.1, 1.2), (6, 1.2)]


@pytest.mark.parametrize(
    "variant, points, verdict, exits",
    [
        ("rise", RISE_STAYS, "pass", 0),
        ("rise", rise_with_dip(0.6), "fail", 1),
        ("rise", rise_with_dip(1.07), "fail", 1),
        ("rise", rise_with_dip(1.09), "pass", 0),
        ("rise", [(0, 0), (6, 0)], "fail", 0),
        ("rise", [(0, 0), (2.2, 0), (2.3, 1.2), (4, 1.2), (4.1, 0), (6, 0)], "fail", 1),
        ("fall", [(0, 1.2), (2.2, 1.2), (2.3, 0), (6, 0)], "pass", 0),
        ("fall", [(0, 1.2), (2.2, 1.2), (2.3, 0), (3.0, 0), (3.05, 0.13), (3.1, 0), (6, 0)], "fail", 1),
        ("fall", [(0, 1.2), (2.2, 1.2), (2.3, 0), (3.0, 0), (3.05, 0.11), (3.1, 0), (6, 0)], "pass", 0),
    ],
    ids=[
        "enters and stays",
        "glitches out and recovers",
        "dips just past the band edge",
        "dips just within the band",
        "never enters",
        "leaves before the end",
        "fall stays",
        "fall glitch just past the band edge",
        "fall glitch just within the band",
    ],
)
def test_band_rule_in_ngspice(tmp_path, variant, points, verdict, exits):
    found = band_step(tmp_path, LATCH, variant, points)
    assert found.fields["verdict"] == verdict
    assert round(float(found.fields["exits"])) == exits


# The late rule: a pass whose output is more than 2% of VDD (24 mV at tt) off
# its expected level anywhere in the last half of the window is judged again
# under a window four times longer, and so is a fail with no band exit whose
# output moves by more than that there. An offset before that half, a fail
# that left the band, or a run already stretched is judged as it stands.
def rise_settling(level, at=4.5):
    return [(0, 0), (2.2, 0), (2.3, 1.2), (at - 0.05, 1.2), (at, level), (at + 0.05, 1.2), (6, 1.2)]


@pytest.mark.parametrize(
    "variant, points, stretch, kinds",
    [
        ("rise", rise_settling(1.2 - 0.0245), 1, ["retry"]),
        ("rise", rise_settling(1.2 - 0.0235), 1, ["step"]),
        ("rise", rise_settling(1.2 - 0.05, at=3.5), 1, ["step"]),
        ("rise", rise_settling(1.2 - 0.05), 4, ["step"]),
        ("rise", [(0, 0), (2.2, 0), (2.3, 1.2), (4.4, 1.2), (4.5, 0), (6, 0)], 1, ["step"]),
        ("rise", [(0, 0), (5.0, 0), (6, 0.0245)], 1, ["retry"]),
        ("rise", [(0, 0), (5.0, 0), (6, 0.0235)], 1, ["step"]),
        ("rise", [(0, 0), (5.0, 0), (6, 0.6)], 4, ["step"]),
        ("rise", [(0, 0), (6, 0)], 1, ["step"]),
        ("fall", [(0, 1.2), (2.2, 1.2), (2.3, 0), (4.45, 0), (4.5, 0.0245), (4.55, 0), (6, 0)], 1, ["retry"]),
        ("fall", [(0, 1.2), (2.2, 1.2), (2.3, 0), (4.45, 0), (4.5, 0.0235), (4.55, 0), (6, 0)], 1, ["step"]),
    ],
    ids=[
        "late just past 2%",
        "late just within 2%",
        "off before the last half",
        "already stretched",
        "a fail decided by a band exit",
        "fail moving just past 2%",
        "fail moving just within 2%",
        "fail moving, already stretched",
        "fail at its old level",
        "fall late just past 2%",
        "fall late just within 2%",
    ],
)
def test_late_rule_in_ngspice(tmp_path, variant, points, stretch, kinds):
    found, log = judged_lines(tmp_path, LATCH, variant, points, stretch=stretch)
    assert [line.kind for line in found] == kinds, log
    (line,) = found
    if line.kind == "retry":
        assert line.fields["reason"] == "unsettled"
        field = "late" if float(line.fields["late"]) < 1 else "moving"
        assert float(line.fields[field]) == pytest.approx(0.0245, abs=2e-4)
    else:
        assert "late" in line.fields and "moving" in line.fields


# A GCLK pulse that is still falling at the end has left the band once, which
# the pulse verdict needs, so it is undecided; a second exit decides it.
@pytest.mark.parametrize(
    "points, kinds",
    [
        ([(0, 0), (2.2, 0), (2.3, 1.2), (5.0, 1.2), (6, 0.6)], ["retry"]),
        ([(0, 0), (2.2, 0), (2.3, 1.2), (2.5, 1.2), (2.6, 0), (3.5, 0), (3.55, 0.3), (3.6, 0), (5.0, 0), (6, 0.6)], ["step"]),
    ],
    ids=["one exit, still falling", "two exits, moving"],
)
def test_pulse_late_rule_in_ngspice(tmp_path, points, kinds):
    found, log = judged_lines(tmp_path, GATE, "enable", points)
    assert [line.kind for line in found] == kinds, log


# GCLK of the clock gate must make one whole pulse: out of the band around 0,
# through 90% of VDD (1.08 V at tt), and back under 0.12 V for good.
def gclk_pulse(peak, after=()):
    return [(0, 0), (2.2, 0), (2.3, peak), (2.5, peak), (2.6, 0), *after, (6, 0)]


@pytest.mark.parametrize(
    "points, verdict, exits",
    [
        (gclk_pulse(1.08), "pass", 1),
        (gclk_pulse(1.07), "fail", 1),
        (gclk_pulse(1.2, after=[(3.5, 0), (3.55, 0.13), (3.6, 0)]), "fail", 2),
        ([(0, 0), (2.2, 0), (2.3, 1.2), (6, 1.2)], "fail", 1),
        (gclk_pulse(1.2, after=[(3.5, 0), (3.55, 0.11), (3.6, 0)]), "pass", 1),
        ([(0, 0), (6, 0)], "fail", 0),
    ],
    ids=[
        "whole pulse to 1.08 V",
        "peaks at 1.07 V",
        "second excursion past the band",
        "stays high",
        "glitch within the band after the pulse",
        "no pulse",
    ],
)
def test_pulse_band_rule_in_ngspice(tmp_path, points, verdict, exits):
    found = band_step(tmp_path, GATE, "enable", points)
    assert found.fields["verdict"] == verdict
    assert round(float(found.fields["exits"])) == exits


# A pulse verdict whose level is 1 must not pass an output that dips only to
# half of VDD: the bench is refused, or the dip fails.
def test_pulse_verdict_at_level_one_needs_the_far_rail(tmp_path):
    bench = GATE.mpw[0]
    variant = dataclasses.replace(bench.variants[0], before=1, expect=1)
    cell = dataclasses.replace(GATE, mpw=(dataclasses.replace(bench, variants=(variant,)),))
    try:
        mpw.point_block(cell, TT, cell.mpw[0], 9.66e-11)
    except MeasureError:
        return
    found = band_step(tmp_path, cell, "enable", [(0, 1.2), (2.2, 1.2), (2.3, 0.6), (2.5, 0.6), (2.6, 1.2), (6, 1.2)])
    assert found.fields["verdict"] == "fail"


# A stretch of 1 would rerun an unsettled verdict under the same window until the cap
@pytest.mark.parametrize(
    "name, value, message",
    [
        ("STRETCH", 1, "must be above 1"),
        ("STRETCH", 1.0001, None),
        ("SETTLE", 0, "not a positive"),
        ("QUIET", 0.0, None),
        ("QUIET", -1e-6, "not a non-negative"),
        ("QUIET", "0.02", "not a number"),
    ],
    ids=["stretch 1", "stretch just above 1", "settle 0", "quiet 0", "quiet just under 0", "quiet garbled"],
)
def test_window_settings_refused(monkeypatch, name, value, message):
    from slate.measure import constraint

    monkeypatch.setattr(mpw, name, value)
    # a setup or hold sets its window by its rule, and its stretch by the long window over it
    if name == "STRETCH":
        monkeypatch.setattr(constraint, "LONG", value * constraint.SETTLE_BAND)
    elif name == "SETTLE":
        monkeypatch.setattr(constraint, "SETTLE", value)
        monkeypatch.setattr(constraint, "SETTLE_BAND", value)
    else:
        monkeypatch.setattr(constraint, name, value)
    bench = LATCH.mpw[0]
    cbench = next(bench for bench in cells.latch_benches(LATCH.name, 0.0) if bench.key == "D_hold_rise")
    renders = [
        lambda: mpw.state_block(LATCH, TT, bench, bench.variants[0], 0, 9.66e-11),
        lambda: constraint.state_block(LATCH, TT, cbench, cbench.states[0], 0),
    ]
    for render in renders:
        if message is None:
            render()
        else:
            with pytest.raises(MeasureError, match=message):
                render()
