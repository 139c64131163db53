from pathlib import Path

import pytest

from slate import cells
from slate.characterize import Worker
from slate.config import load
from slate.measure import constraint
from slate.measure.constraint import Seed
from slate.measure.constraint_tables import committed, new_search
from slate.session import number

ROOT = Path(__file__).resolve().parent.parent
SLEW = 0.0186e-9
VDD = 1.2

# a flip-flop setup (capture rule) and a latch hold (keep rule) at the first
# slews, and the flip-flop setup with the slowest D, whose ramp ends long after
# the crossings, so that its window ends one relaxed delay after the ramp
POINTS = {
    "flop setup": ("sg13g2_dfrbp_1", "D_setup_rise", 0),
    "latch hold": ("sg13g2_dlhq_1", "D_hold_fall", 0),
    "flop setup slow D": ("sg13g2_dfrbp_1", "D_setup_rise", -1),
}


def run(tmp_path, name, cell_name, key, row):
    """A point of the table's first column, seeded at its committed value; the round's lines and its search."""
    cell = cells.get(cell_name)
    bench = next(bench for bench in cell.constraints if bench.key == key)
    index_1, index_2, values = committed(ROOT / "lib" / "tt" / f"{cell_name}.lib", cell, [key])[key]
    assert (index_1[0], index_2[0]) == pytest.approx((SLEW, SLEW))
    worker = Worker(load(ROOT / "configs" / "lib.toml"), "tt", cell_name, quiet=True, folder=tmp_path / name)
    worker.session.prepare()
    worker.run_round(name, [], cpoints=[(bench, index_1[row], index_2[0], new_search(Seed(values[row][0]), bench), "c_point")])
    (found,) = worker.csearches
    return worker.lines, found


CELL_OF = {key: name for name, key, _ in POINTS.values()}


def bench_of(search):
    return next(bench for bench in cells.get(CELL_OF[search.key]).constraints if bench.key == search.key)


def steps(lines):
    return [line for line in lines if line.kind == "step" and line.words[:1] == ["con"]]


def relaxed_delay(lines):
    (line,) = [line for line in lines if line.kind == "relaxed"]
    return number(line, "delay")


def edges(bench, line):
    """The later 50% crossing and the later ramp end of a step line, placed from its offset as the script places them."""
    offset = number(line, "offset")
    ramp1, ramp2 = number(line, "slew1") / 0.6, number(line, "slew2") / 0.6
    sign = -1 if bench.kind == "setup" else 1
    related = constraint.ready(bench) + max(ramp2 / 2, ramp1 / 2 - sign * offset)
    constrained = related + sign * offset
    return max(constrained, related), max(constrained + ramp1 / 2, related + ramp2 / 2)


def stop(bench, line, window, delay):
    """Where a transient must stop: the window after the later crossing, but one delay past the later ramp end at least."""
    crossing, ramp_end = edges(bench, line)
    return max(crossing + window, ramp_end + delay)


@pytest.fixture(scope="module", params=POINTS, ids=POINTS)
def short(request, tmp_path_factory):
    return request.param, run(tmp_path_factory.mktemp("short"), "short", *POINTS[request.param])


# three relaxed delays under a push-out rule, five under a band rule
def own(search):
    return 3 if constraint.push_out(bench_of(search)) else 5


def test_short_window_is_three_or_five_relaxed_delays(short):
    name, (lines, found) = short
    assert constraint.settle(bench_of(found)) == own(found)
    delay = relaxed_delay(lines)
    floor = []
    for line in steps(lines):
        assert number(line, "tstop") == pytest.approx(stop(bench_of(found), line, own(found) * delay, delay), rel=1e-4)
        crossing, ramp_end = edges(bench_of(found), line)
        floor.append(ramp_end + delay > crossing + own(found) * delay)
    # the slow D's ramp sets every stop, the first slews' never
    assert all(floor) if name.endswith("slow D") else not any(floor)


# Second simulation of the short window: the same point under the window of
# 20 relaxed delays takes the same offsets, verdicts and margins, because the
# transient is the same up to the end of the shorter window.
def test_long_window_agrees(short, tmp_path, monkeypatch):
    name, (lines, found) = short
    monkeypatch.setattr(constraint, "SETTLE", 20)
    monkeypatch.setattr(constraint, "SETTLE_BAND", 20)
    monkeypatch.setattr(constraint, "LONG", 80)
    long_lines, long_found = run(tmp_path, "long", *POINTS[name])
    fields = ("offset", "verdict", "margin")
    assert [[line.fields[key] for key in fields] for line in steps(long_lines)] == [[line.fields[key] for key in fields] for line in steps(lines)]
    assert long_found.offset == found.offset
    delay = relaxed_delay(long_lines)
    for line in steps(long_lines):
        assert number(line, "tstop") == pytest.approx(stop(bench_of(found), line, 20 * delay, delay), rel=1e-4)


def test_every_pass_settles_early(short):
    _, (lines, _) = short
    passes = [number(line, "late") for line in steps(lines) if line.fields["verdict"] == "pass"]
    assert passes and max(passes) < 0.001 * VDD
    assert not [line for line in lines if line.kind == "retry"]


# The quiet level just under the largest late excursion of the passes sends
# that pass again under the long window (with any other pass whose excursion
# ties with it), and just over it none.
@pytest.mark.parametrize("factor, reruns", [(1.001, False), (0.999, True)], ids=["just over", "just under"])
def test_quiet_level_limit(short, tmp_path, monkeypatch, factor, reruns):
    name, (lines, found) = short
    lates = [number(line, "late") for line in steps(lines) if line.fields["verdict"] == "pass"]
    quiet = max(lates) * factor
    monkeypatch.setattr(constraint, "QUIET", quiet / VDD)
    again, found_again = run(tmp_path, "quiet", *POINTS[name])
    retried = [line for line in again if line.kind == "retry"]
    assert len(retried) == sum(1 for late in lates if late > quiet)
    assert bool(retried) == reruns
    assert all(line.fields["reason"] == "unsettled" and number(line, "late") > quiet for line in retried)
    assert found_again.offset == found.offset
    delay = relaxed_delay(again)
    stretched = [line for line in steps(again) if number(line, "tstop") > stop(bench_of(found), line, own(found) * delay, delay) * (1 + 1e-4)]
    assert len(stretched) == len(retried)
    for line, retry in zip(stretched, retried):
        # the rerun's window is the 20 relaxed delays of a pulse width's
        assert number(line, "tstop") == pytest.approx(stop(bench_of(found), line, 20 * delay, delay), rel=1e-4)
        # judged under the long window at the offset whose short run did not settle
        assert line.fields["offset"] == retry.fields["offset"]
        assert line.fields["verdict"] == "pass"


def test_unsettled_pass_counts_as_a_transient(short, tmp_path, monkeypatch):
    name, (lines, found) = short
    monkeypatch.setattr(constraint, "QUIET", 0.0)
    again, found_again = run(tmp_path, "every", *POINTS[name])
    retried = [line for line in again if line.kind == "retry"]
    passes = [line for line in steps(again) if line.fields["verdict"] == "pass"]
    assert len(retried) == len(passes) > 0
    assert found_again.offset == found.offset
    assert found_again.transients == found.transients


# A stretch just above 1 still reruns each unsettled pass once, because the
# script marks its first window by a stretch of exactly 1, and a retry is
# always followed by the judged step of the same offset.
def test_small_stretch_reruns_once(short, tmp_path, monkeypatch):
    name, (lines, found) = short
    monkeypatch.setattr(constraint, "QUIET", 0.0)
    monkeypatch.setattr(constraint, "LONG", 1.2 * constraint.settle(bench_of(found)))
    assert constraint.stretch(bench_of(found)) == pytest.approx(1.2)
    again, _ = run(tmp_path, "small", *POINTS[name])
    retried = [line for line in again if line.kind == "retry"]
    passes = [line for line in steps(again) if line.fields["verdict"] == "pass"]
    assert len(retried) == len(passes) > 0
    for before, line in zip(again, again[1:]):
        if before.kind == "retry":
            assert line.kind == "step" and line.fields["offset"] == before.fields["offset"]
