import stat
import threading

from slate import cells, kit
from slate.characterize import Tally, Worker
from slate.config import Config
from slate.session import Session, parse_lines

LATCH = "sg13g2_dlhq_1"
STEP = "slate step mpw GATE high rise slew=9.66E-11 width=1.61E-10 verdict=pass stage=1 tend=6E-09 tstop=6E-09"
RETRY = "slate retry con D_hold_rise d slew1=1E-10 tend=8.29E-09 tstop=8.295E-09"
POINT = "slate mpw GATE high rise slew=9.66E-11 width=1.61E-10"
CAP = "slate cap D side=0 rise=2.79E-15 fall=2.78E-15"


def fake_ngspice(tmp_path, lines):
    """An executable that prints a canned log in place of ngspice."""
    log = tmp_path / "canned.log"
    log.write_text("\n".join(lines) + "\n")
    script = tmp_path / "fake-ngspice"
    script.write_text(f"#!/bin/sh\ncat {log}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


# the session counts transients between point lines

def test_session_counts_steps_and_retries(tmp_path):
    session = Session(cells.get(LATCH), kit.CORNERS["tt"], tmp_path / "run", expected=3)
    session.blocks = ['echo "slate end"']
    session.prepare("* no netlist\n")
    calls = []
    ngspice = fake_ngspice(tmp_path, [STEP, STEP, POINT, RETRY, STEP, CAP, "Note: not a slate line", POINT, STEP, "slate end"])
    session.run(progress=lambda *args: calls.append(args), ngspice=ngspice)
    assert [(done, total, transients) for done, total, _, transients in calls] == [(1, 3, 2), (2, 3, 4), (3, 3, 4)]
    assert calls[1][2] == CAP


# the run's totals over sessions

def test_tally_sums_sessions_in_either_order():
    for order in ((3, 5), (5, 3)):
        tally = Tally()
        tally.plan(10)
        tally.add(order[0], 7)
        assert tally.add(order[1], 2) == "run 8/10 points, 9 transients"


def test_tally_from_threads():
    tally = Tally()
    tally.plan(8000)

    def work():
        for _ in range(1000):
            tally.add(1, 3)

    threads = [threading.Thread(target=work) for _ in range(8)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert (tally.done, tally.transients) == (8000, 24000)


def worker(tmp_path, name, tally):
    config = Config(name="case", corners=["tt"], cells=[LATCH], mpw_grid=[9.66e-11])
    return Worker(config, "tt", LATCH, folder=tmp_path / name, tally=tally)


def test_point_line_shows_session_and_run(tmp_path, capsys):
    tally = Tally()
    tally.plan(10)
    first, second = worker(tmp_path, "a", tally), worker(tmp_path, "b", tally)
    report_first, report_second = first.progress("grid"), second.progress("refine1")
    report_first(1, 4, POINT, 3)
    report_second(1, 6, CAP, 5)
    report_first(2, 4, POINT, 4)
    lines = capsys.readouterr().err.splitlines()
    assert lines == [
        f"{LATCH} tt grid: 1/4 | run 1/10 points, 3 transients | {POINT[6:]}",
        f"{LATCH} tt refine1: 1/6 | run 2/10 points, 8 transients | {CAP[6:]}",
        f"{LATCH} tt grid: 2/4 | run 3/10 points, 9 transients | {POINT[6:]}",
    ]


def test_point_line_without_a_run(tmp_path, capsys):
    config = Config(name="case", corners=["tt"], cells=[LATCH], mpw_grid=[9.66e-11])
    alone = Worker(config, "tt", LATCH, folder=tmp_path / "alone")
    alone.progress("grid")(1, 4, POINT, 3)
    assert capsys.readouterr().err.splitlines() == [f"{LATCH} tt grid: 1/4 | {POINT[6:]}"]


def test_grid_round_counted_once_and_refinement_joins(tmp_path, monkeypatch):
    # the run counted the grid round ahead; the round itself adds only what it
    # plans beyond that, and a refinement round adds all of its points
    tally = Tally()
    session_worker = worker(tmp_path, "a", tally)
    session_worker.grid_planned = session_worker.grid_points()
    tally.plan(session_worker.grid_planned)
    assert session_worker.grid_planned > 0
    planned = tally.planned

    def run(progress=None):
        progress(1, 1, POINT, 2)
        return "\n".join([STEP, STEP, POINT, STEP, "slate end"]) + "\n"

    monkeypatch.setattr(session_worker.session, "run", run)
    monkeypatch.setattr(session_worker.session, "check", parse_lines)
    monkeypatch.setattr("slate.measure.mpw.collect", lambda *args: [])
    monkeypatch.setattr("slate.measure.capacitance.collect", lambda *args: {})
    monkeypatch.setattr("slate.measure.constraint.collect", lambda *args: ([], None))
    session_worker.run_round("grid", [(cells.get(LATCH).mpw[0], 9.66e-11, None)], with_capacitance=True)
    assert tally.planned == planned
    session_worker.run_round("refine1", [(cells.get(LATCH).mpw[0], 9.66e-11, None)])
    assert tally.planned == planned + 2  # the latch's GATE high has two variants
    # a step after the last point line is counted when the round ends
    assert tally.done == 2 and tally.transients == 6
