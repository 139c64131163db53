from pathlib import Path

import pytest

from slate import cells
from slate.characterize import Worker
from slate.config import load
from slate.measure import mpw
from slate.session import number

ROOT = Path(__file__).resolve().parent.parent
SLEW = 0.0186e-9
VDD = 1.2

# a level verdict of a flip-flop and the pulse verdict of the clock gate
POINTS = {"flop clk high": ("sg13g2_dfrbp_1", "CLK_high"), "gate clk high": ("sg13g2_slgcp_1", "CLK_high")}


def run(tmp_path, name, cell_name, key):
    """One pulse-width point at 0.0186 ns, seeded at its committed tt width; the round's lines and searches."""
    cell = cells.get(cell_name)
    bench = next(bench for bench in cell.mpw if bench.key == key)
    index, values = mpw.committed_tables(ROOT / "lib" / "tt" / f"{cell_name}.lib", cell)[key]
    assert index[1] == pytest.approx(SLEW)
    worker = Worker(load(ROOT / "configs" / "lib.toml"), "tt", cell_name, quiet=True, folder=tmp_path / name)
    worker.session.prepare()
    searches, _, _, _ = worker.run_round(name, [(bench, SLEW, values[1])])
    return worker.lines, {search.variant: search for search in searches}, bench


def steps(lines):
    return [line for line in lines if line.kind == "step" and line.words[:1] == ["mpw"]]


def stretched(lines):
    """Step lines judged under the long window: each one follows a retry of its own state."""
    found = []
    for before, line in zip(lines, lines[1:]):
        if before.kind == "retry" and line.kind == "step":
            assert before.words[:4] == line.words[:4] and before.fields["width"] == line.fields["width"]
            found.append(line)
    return found


def window(bench, line):
    """tstop less the end of the pulse's second ramp, as the script places it."""
    t0 = bench.variants[0].pulse_start * 1e-9
    return number(line, "tstop") - (t0 + number(line, "width") + SLEW / 0.6)


@pytest.fixture(scope="module", params=POINTS, ids=POINTS)
def short(request, tmp_path_factory):
    return request.param, run(tmp_path_factory.mktemp("short"), "short", *POINTS[request.param])


# The first transient of a state runs under five guessed delays; once a pass
# has measured the relaxed delay, every later one runs under five of those,
# and a pass judged again runs under four times that. At the committed width
# of the flip-flop's rise, Q still crosses in the last half of the short
# window (0.645 V off its level), so that point is judged under the long one.
def test_short_window_is_five_delays(short):
    _, (lines, found, bench) = short
    long = stretched(lines)
    for variant in bench.variants:
        own = [line for line in steps(lines) if line.words[3] == variant.name]
        assert own
        assert window(bench, own[0]) == pytest.approx(5 * mpw.delay_guess(SLEW), rel=1e-4)
        measured = next(n for n, line in enumerate(own) if line.fields["verdict"] == "pass")
        for line in own[measured + 1 :]:
            factor = 20 if line in long else 5
            assert window(bench, line) == pytest.approx(factor * found[variant.name].delay, rel=1e-4)


# Second simulation of the short window: the same point under 20 delays takes
# the same widths, verdicts and written width, with windows four times longer
# except where the short run was itself judged under 20.
def test_long_window_agrees(short, tmp_path, monkeypatch):
    name, (lines, found, bench) = short
    monkeypatch.setattr(mpw, "SETTLE", 20)
    long_lines, long_found, _ = run(tmp_path, "long", *POINTS[name])
    fields = ("width", "verdict")
    assert [[line.fields[key] for key in fields] for line in steps(long_lines)] == [[line.fields[key] for key in fields] for line in steps(lines)]
    assert not [line for line in long_lines if line.kind == "retry"]
    for variant in bench.variants:
        assert long_found[variant.name].width == found[variant.name].width
        assert long_found[variant.name].delay == pytest.approx(found[variant.name].delay, rel=1e-3)
    long = stretched(lines)
    for short_line, long_line in zip(steps(lines), steps(long_lines)):
        factor = 1 if short_line in long else 4
        assert window(bench, long_line) == pytest.approx(factor * window(bench, short_line), rel=1e-3)


def unsettled(bench, line, quiet):
    """Whether a step judged under the short window would run again at this quiet level (V)."""
    if line.fields["verdict"] == "pass":
        return number(line, "late") > quiet
    judge = next(variant.judge for variant in bench.variants if variant.name == line.words[3])
    undecided = number(line, "exits") < (1.5 if judge == "pulse" else 0.5)
    return undecided and number(line, "moving") > quiet


def test_every_judged_verdict_is_settled(short):
    _, (lines, _, bench) = short
    long = stretched(lines)
    judged = [line for line in steps(lines) if line not in long]
    assert judged and not any(unsettled(bench, line, mpw.QUIET * VDD) for line in judged)
    retried = [line for line in lines if line.kind == "retry"]
    assert all(number(line, "late") > mpw.QUIET * VDD or number(line, "moving") > mpw.QUIET * VDD for line in retried)
    assert len(retried) == len(long)


# The quiet level just under the largest late excursion of the passes judged
# under the short window sends that pass again under the long one, and just
# over it does not. Every other verdict runs again exactly where its own late
# excursion or movement is over the level.
@pytest.mark.parametrize("factor, more", [(1.001, 0), (0.999, 1)], ids=["just over", "just under"])
def test_quiet_level_limit(short, tmp_path, monkeypatch, factor, more):
    name, (lines, found, bench) = short
    long = stretched(lines)
    judged = [line for line in steps(lines) if line not in long]
    late, width = max((number(line, "late"), line.fields["width"]) for line in judged if line.fields["verdict"] == "pass")
    quiet = late * factor
    monkeypatch.setattr(mpw, "QUIET", quiet / VDD)
    again, found_again, _ = run(tmp_path, "quiet", *POINTS[name])
    expected = [line.fields["width"] for line in lines if line.kind == "retry"]
    expected += [line.fields["width"] for line in judged if unsettled(bench, line, quiet)]
    retried = [line for line in again if line.kind == "retry"]
    assert sorted(line.fields["width"] for line in retried) == sorted(expected)
    assert (width in expected) == bool(more)
    assert all(line.fields["reason"] == "unsettled" for line in retried)
    assert {key: search.width for key, search in found_again.items()} == {key: search.width for key, search in found.items()}
    assert [[line.fields[key] for key in ("width", "verdict")] for line in steps(again)] == [[line.fields[key] for key in ("width", "verdict")] for line in steps(lines)]


# A rerun is a transient of the session but not a step of the search: the
# search's own count stays, and the round counts one more. With a quiet level
# of 0 every pass and every fail that no band exit decided runs again.
def test_unsettled_runs_count_in_the_round(short, tmp_path, monkeypatch):
    name, (lines, found, bench) = short
    monkeypatch.setattr(mpw, "QUIET", 0.0)
    cell = cells.get(POINTS[name][0])
    index, values = mpw.committed_tables(ROOT / "lib" / "tt" / f"{cell.name}.lib", cell)[bench.key]
    worker = Worker(load(ROOT / "configs" / "lib.toml"), "tt", cell.name, quiet=True, folder=tmp_path / "every")
    worker.session.prepare()
    searches, _, _, transients = worker.run_round("every", [(bench, SLEW, values[1])])
    retried = [line for line in worker.lines if line.kind == "retry"]
    passes = [line for line in steps(worker.lines) if line.fields["verdict"] == "pass"]
    assert passes and all(line in stretched(worker.lines) for line in passes)
    assert len(retried) == len(stretched(worker.lines))
    assert all(unsettled(bench, line, 0.0) for line in stretched(worker.lines))
    assert {search.variant: search.width for search in searches} == {key: search.width for key, search in found.items()}
    assert {search.variant: search.transients for search in searches} == {key: search.transients for key, search in found.items()}
    assert transients == sum(search.transients for search in searches) + len(retried)
    assert worker.rounds[-1]["unsettled"] == len(retried)


# A stretch just above 1 still judges every verdict after one rerun at most,
# because the script marks its first window by a stretch of exactly 1.
def test_small_stretch_reruns_once(short, tmp_path, monkeypatch):
    name, (lines, found, bench) = short
    monkeypatch.setattr(mpw, "QUIET", 0.0)
    monkeypatch.setattr(mpw, "STRETCH", 1.2)
    again, _, _ = run(tmp_path, "small", *POINTS[name])
    retried = [line for line in again if line.kind == "retry"]
    passes = [line for line in steps(again) if line.fields["verdict"] == "pass"]
    assert retried and all(line in stretched(again) for line in passes)
    assert len(retried) == len(stretched(again))
    for before, line in zip(again, again[1:]):
        if before.kind == "retry":
            assert line.kind == "step" and line.fields["width"] == before.fields["width"]
