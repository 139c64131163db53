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

# a flip-flop setup (capture rule) and a latch hold (keep rule)
POINTS = {"flop setup": ("sg13g2_dfrbp_1", "D_setup_rise"), "latch hold": ("sg13g2_dlhq_1", "D_hold_fall")}


def run(tmp_path, name, cell_name, key):
    """The table's first point at the first slews, seeded at its committed value; the round's lines and its search."""
    cell = cells.get(cell_name)
    bench = next(bench for bench in cell.constraints if bench.key == key)
    index_1, index_2, values = committed(ROOT / "lib" / "tt" / f"{cell_name}.lib", cell, [key])[key]
    assert (index_1[0], index_2[0]) == pytest.approx((SLEW, SLEW))
    worker = Worker(load(ROOT / "configs" / "lib.toml"), "tt", cell_name, quiet=True, folder=tmp_path / name)
    worker.session.prepare()
    worker.run_round(name, [], cpoints=[(bench, SLEW, SLEW, new_search(Seed(values[0][0]), bench), "c_point")])
    (found,) = worker.csearches
    return worker.lines, found


CELL_OF = {key: name for name, key in POINTS.values()}


def bench_of(search):
    return next(bench for bench in cells.get(CELL_OF[search.key]).constraints if bench.key == search.key)


def steps(lines):
    return [line for line in lines if line.kind == "step" and line.words[:1] == ["con"]]


def relaxed_delay(lines):
    (line,) = [line for line in lines if line.kind == "relaxed"]
    return number(line, "delay")


def last_edge(bench, line):
    """The end of the later ramp of a step line, from its offset as the script places the edges."""
    offset = number(line, "offset")
    ramp1, ramp2 = SLEW / 0.6, SLEW / 0.6
    sign = -1 if bench.kind == "setup" else 1
    related = constraint.ready(bench) + max(ramp2 / 2, ramp1 / 2 - sign * offset)
    return max(related + sign * offset + ramp1 / 2, related + ramp2 / 2)


def window(bench, line):
    return number(line, "tstop") - last_edge(bench, line)


@pytest.fixture(scope="module", params=POINTS, ids=POINTS)
def short(request, tmp_path_factory):
    return request.param, run(tmp_path_factory.mktemp("short"), "short", *POINTS[request.param])


def test_short_window_is_five_relaxed_delays(short):
    _, (lines, found) = short
    delay = relaxed_delay(lines)
    for line in steps(lines):
        assert window(bench_of(found), line) == pytest.approx(5 * delay, rel=1e-4)


# Second simulation of the short window: the same point under the window of
# 20 relaxed delays takes the same offsets, verdicts and margins, because the
# transient is the same up to the end of the shorter window.
def test_long_window_agrees(short, tmp_path, monkeypatch):
    name, (lines, found) = short
    monkeypatch.setattr(constraint, "SETTLE", 20)
    long_lines, long_found = run(tmp_path, "long", *POINTS[name])
    fields = ("offset", "verdict", "margin")
    assert [[line.fields[key] for key in fields] for line in steps(long_lines)] == [[line.fields[key] for key in fields] for line in steps(lines)]
    assert long_found.offset == found.offset
    delay = relaxed_delay(long_lines)
    for short_line, long_line in zip(steps(lines), steps(long_lines)):
        assert number(long_line, "tstop") - number(short_line, "tstop") == pytest.approx(15 * delay, rel=1e-3)


def test_every_pass_settles_early(short):
    _, (lines, _) = short
    passes = [number(line, "late") for line in steps(lines) if line.fields["verdict"] == "pass"]
    assert passes and max(passes) < 0.001 * VDD
    assert not [line for line in lines if line.kind == "retry"]


# The quiet level just under the largest late excursion of the passes sends
# exactly that pass again under the long window, and just over it none.
@pytest.mark.parametrize("factor, reruns", [(1.001, 0), (0.999, 1)], ids=["just over", "just under"])
def test_quiet_level_limit(short, tmp_path, monkeypatch, factor, reruns):
    name, (lines, found) = short
    late = max(number(line, "late") for line in steps(lines) if line.fields["verdict"] == "pass")
    monkeypatch.setattr(constraint, "QUIET", late / VDD * factor)
    again, found_again = run(tmp_path, "quiet", *POINTS[name])
    retried = [line for line in again if line.kind == "retry"]
    assert len(retried) == reruns
    assert all(line.fields["reason"] == "unsettled" and number(line, "late") == pytest.approx(late, rel=1e-5) for line in retried)
    assert found_again.offset == found.offset
    delay = relaxed_delay(again)
    stretched = [line for line in steps(again) if window(bench_of(found), line) > 6 * delay]
    assert len(stretched) == reruns
    for line in stretched:
        # judged under the long window at the offset whose short run did not settle
        assert line.fields["offset"] == retried[0].fields["offset"]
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
