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
FLOP = cells.get("sg13g2_dfrbp_1")


def step(width, verdict, qstart=0.0, expect=1.2, variant="rise"):
    return (
        f"slate step mpw GATE high {variant} slew=9.66E-11 width={width} verdict={verdict} "
        f"tend=6E-09 tstop=6E-09 expect={expect} qstart={qstart} qend=1.2 exits=0"
    )


def result(width, variant="rise", edge_limited=0, steps=12, transients=14):
    return (
        f"slate mpw GATE high {variant} slew=9.66E-11 width={width} steps={steps} "
        f"edge_limited={edge_limited} transients={transients} delay=2.1E-10"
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


@pytest.mark.parametrize("verdict", ["verdict=maybe", "verdict=", ""])
def test_undecided_verdict_refused(verdict):
    text = step("2E-10", "pass").replace("verdict=pass", verdict)
    with pytest.raises(MeasureError, match="undecided verdict on line 2"):
        mpw.check_search(lines(step("3E-10", "pass"), text), "case")


# collect

def test_collect_searches():
    found = mpw.collect(
        lines(
            step("6.61E-10", "pass"),
            step("1.61E-10", "pass"),
            result("1.61E-10", edge_limited=1, steps=0, transients=2),
            step("5.5E-10", "pass", qstart=1.2, expect=0, variant="fall"),
            step("5E-11", "fail", qstart=1.2, expect=0, variant="fall"),
            step("7E-11", "pass", qstart=1.2, expect=0, variant="fall"),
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


def test_collect_checks_each_search():
    with pytest.raises(MeasureError, match="GATE high rise slew=9.66E-11: verdicts not monotonic"):
        mpw.collect(lines(step("2E-10", "pass"), step("3E-10", "fail"), result("2E-10")), VDD, "sg13g2_dlhq_1 tt")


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


def test_collect_result_line_without_variant():
    with pytest.raises(SlateError):
        mpw.collect(lines("slate mpw GATE high slew=9.66E-11 width=1.61E-10 steps=0 edge_limited=1 transients=2 delay=2E-10"), VDD, "case")


# The session checks name the run folder; the search checks of collect() must too.
NOT_MONOTONIC = [step("2E-10", "pass"), step("3E-10", "fail"), result("2E-10")]
ALREADY_THERE = [step("2E-10", "pass", qstart=1.15), result("2E-10")]
FALL_DONE = [step("1.61E-10", "pass", qstart=1.2, expect=0, variant="fall"), result("1.61E-10", variant="fall", edge_limited=1)]


@pytest.mark.parametrize("rise", [NOT_MONOTONIC, ALREADY_THERE], ids=["not monotonic", "already at level"])
def test_search_fault_names_run_folder(tmp_path, monkeypatch, rise):
    config = Config(name="case", corners=["tt"], cells=["sg13g2_dlhq_1"], mpw_grid=[9.66e-11])
    folder = tmp_path / "run"
    worker = Worker(config, "tt", "sg13g2_dlhq_1", quiet=True, folder=folder)
    canned = "\n".join([*rise, *FALL_DONE, "slate end"]) + "\n"
    monkeypatch.setattr(worker.session, "run", lambda progress=None: canned)
    with pytest.raises(SlateError) as error:
        worker.run_round("grid", [(LATCH.mpw[0], 9.66e-11)])
    message = str(error.value)
    assert "sg13g2_dlhq_1" in message and "tt" in message and "GATE high rise" in message
    assert f"run folder {folder}" in message


def test_refuse_do_nothing():
    bench = LATCH.mpw[0]
    variant = dataclasses.replace(bench.variants[0], before=1, expect=1)
    with pytest.raises(MeasureError, match="already equals its expected level 1"):
        mpw.refuse_do_nothing(LATCH, bench, variant)
    with pytest.raises(MeasureError, match="any pulse would pass"):
        mpw.search_block(LATCH, TT, bench, variant, 9.66e-11, 1e-11, 1e-11)


def test_shipped_variants_are_not_do_nothing():
    for cell in (LATCH, FLOP):
        for bench in cell.mpw:
            for variant in bench.variants:
                mpw.refuse_do_nothing(cell, bench, variant)


# search blocks

@pytest.mark.parametrize("cell", [FLOP, LATCH], ids=lambda cell: cell.name)
@pytest.mark.parametrize("slew", [0.0186e-9, 2.5074e-9])
def test_search_block_renders(cell, slew):
    for bench in cell.mpw:
        for variant in bench.variants:
            block = mpw.search_block(cell, TT, bench, variant, slew, mpw.MAX_STEP, mpw.MAX_STEP)
            assert "{{" not in block and "}}" not in block
            assert f"* search mpw {bench.pin} {bench.pulse} {variant.name} slew=" in block
            assert f"let vq = v({variant.judged})" in block
            assert f"alter @v{bench.pin.lower()}[pwl]" in block
            for pin in cell.inputs:
                if pin != bench.pin:
                    assert f"alter @v{pin.lower()}[pwl]" in block


def test_prepare_edge_into_pulse_refused():
    bench = LATCH.mpw[0]
    variant = dataclasses.replace(bench.variants[0], pulse_start=0.5)
    with pytest.raises(MeasureError, match="runs into the pulse"):
        mpw.search_block(LATCH, TT, bench, variant, 9.66e-11, 1e-11, 1e-11)


def test_pulsed_pin_not_at_idle_refused():
    bench = LATCH.mpw[0]
    variant = dataclasses.replace(bench.variants[0], prepare=((0.1, "GATE", 1),))
    with pytest.raises(MeasureError, match="pin idles at 1.2 V, not 0.0 V"):
        mpw.search_block(LATCH, TT, bench, variant, 9.66e-11, 1e-11, 1e-11)


# band rule in ngspice

T0 = 2e-9
TSTOP = 6e-9

# The judging lines are cut from a rendered search block, so this deck follows
# decks/mpw_search.ctl. Q is a PWL source here, not a cell output.
BAND_DECK = """* SLATE band rule of the pulse-width verdict
vjudged Q 0 pwl({pwl})

.control
set noinit
let t0 = {t0}
let slew = 9.66e-11
let width = 1.61e-10
let tstop = {tstop}
tran 1e-11 {tstop} 0 1e-11
{judging}
echo "slate end"
quit
.endc
.end
"""


def judging_lines(variant_name):
    bench = LATCH.mpw[0]
    variant = next(v for v in bench.variants if v.name == variant_name)
    block = mpw.search_block(LATCH, TT, bench, variant, 9.66e-11, 1e-11, 1e-11).splitlines()
    first = next(n for n, line in enumerate(block) if line.strip().startswith("let vq = "))
    last = next(n for n, line in enumerate(block) if line.strip().startswith('echo "slate step mpw'))
    return "\n".join(line.strip() for line in block[first : last + 1])


def band_verdict(tmp_path, variant_name, points):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so this check cannot run")
    pwl = " ".join(f"{t * 1e-9:.6e} {v:.6g}" for t, v in points)
    deck = BAND_DECK.format(pwl=pwl, t0=T0, tstop=TSTOP, judging=judging_lines(variant_name))
    (tmp_path / "band.cir").write_text(deck)
    done = subprocess.run([ngspice, "-n", "-b", "band.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"error|warning", log, re.IGNORECASE), log
    found = [line for line in parse_lines(log) if line.kind == "step"]
    assert len(found) == 1, log
    return found[0].fields["verdict"], float(found[0].fields["exits"])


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
    found, counted = band_verdict(tmp_path, variant, points)
    assert found == verdict
    assert round(counted) == exits
