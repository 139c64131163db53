import shutil
import subprocess
from pathlib import Path

import pytest

from slate import cells, kit
from slate.errors import MeasureError, SessionError, SlateError
from slate.measure import capacitance, mpw
from slate.session import Session, parse_lines, render, scan_fatal

CASES = Path(__file__).resolve().parent / "cases"

STEP = (
    "slate step mpw GATE high rise slew=9.66E-11 width=1.61E-10 verdict=pass stage=1 "
    "tend={tend} tstop={tstop} expect=1.2 qstart=6.1E-08 qend=1.2 exits=0"
)
MPW = (
    "slate mpw GATE high rise slew=9.66E-11 width=1.61E-10 steps=0 edge_limited=1 below=0 "
    "transients=2 delay=2.1E-10 seed=-1 fallback=0"
)
FALLBACK = "slate fallback mpw GATE high slew={slew} seed=1.2E-10 lower=1.17E-10 upper=1.23E-10 reason={reason}"
CAPPED = "slate fail mpw GATE high rise slew=1.74E-10 reason=transient_cap total=40 cap=40"
STATE = "slate state SET_B Q=1.19999 Q_N=1.2E-05"
CAP = "slate cap D rise=2.79637E-15 fall=2.78093E-15"


def session(tmp_path, expected=0):
    return Session(cells.get("sg13g2_dlhq_1"), kit.CORNERS["tt"], tmp_path, expected=expected)


def log(*lines):
    return "\n".join(["Circuit: * SLATE testbench", "No. of Data Rows : 211", *lines]) + "\n"


def run_ngspice(deck, folder):
    """Run a deck of tests/cases without any .spiceinit; return the log."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so this check cannot run")
    shutil.copy(CASES / deck, folder / deck)
    done = subprocess.run(
        [ngspice, "-n", "-b", deck], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60
    )
    return done.stdout + done.stderr


# result lines

def test_parse_good_lines():
    text = log(STEP.format(tend="8.48121E-09", tstop="8.48121E-09"), "Note: not ours", MPW, CAP, "slate end")
    lines = parse_lines(text)
    assert [line.kind for line in lines] == ["step", "mpw", "cap", "end"]
    step, mpw, cap, end = lines
    assert step.words == ["mpw", "GATE", "high", "rise"]
    assert step.fields["verdict"] == "pass"
    assert step.fields["stage"] == "1"
    assert float(step.fields["tend"]) == 8.48121e-9
    assert mpw.words == ["GATE", "high", "rise"]
    assert float(mpw.fields["delay"]) == 2.1e-10
    assert (mpw.fields["below"], mpw.fields["seed"], mpw.fields["fallback"]) == ("0", "-1", "0")
    assert cap.words == ["D"]
    assert float(cap.fields["fall"]) == 2.78093e-15
    assert end.words == [] and end.fields == {}
    assert step.number == 3


@pytest.mark.parametrize(
    "line",
    [
        "slate cap D rise=abc fall=2.7E-15",
        "slate cap D rise=nan fall=2.7E-15",
        "slate cap D rise=1.2.3 fall=2.7E-15",
        "slate cap D rise= fall=2.7E-15",
        "slate ",
        "slate rise=2.7E-15",
    ],
    ids=["word", "nan", "two points", "empty", "no words", "fields only"],
)
def test_garbled_line(line):
    with pytest.raises(SessionError, match="garbled"):
        parse_lines(log(line, "slate end"))


def test_garbled_line_fails_session(tmp_path):
    with pytest.raises(SessionError, match="garbled value rise=abc"):
        session(tmp_path).check(log("slate cap D rise=abc fall=1E-15", "slate end"))


# fatal output

@pytest.mark.parametrize(
    "text, kind",
    [
        ('Error: RHS "v(qx)" invalid', "ngspice error"),
        ("doAnalyses: TRAN:  Timestep too small; time = 5e-13, timestep = 1.25e-24", "timestep too small"),
        ("tran simulation(s) aborted", "transient aborted"),
        ("Warning: singular matrix:  check node n", "singular matrix"),
    ],
)
def test_scan_fatal_kinds(text, kind):
    found = scan_fatal(log("slate end", text))
    assert found is not None and found.startswith(f"{kind} at log line 4")


def test_scan_fatal_clean_log():
    assert scan_fatal(log(STEP.format(tend="1E-09", tstop="1E-09"), "slate fail mpw reason=error", "slate end")) is None


def test_aborted_transient_log_fails_session(tmp_path):
    text = run_ngspice("timestep_too_small.cir", tmp_path)
    assert "Timestep too small" in text, text
    checked = session(tmp_path)
    with pytest.raises(SessionError) as error:
        checked.check(text)
    message = str(error.value)
    assert "timestep too small" in message
    assert "sg13g2_dlhq_1 at tt" in message
    assert f"run folder {tmp_path}" in message

    # with the ngspice messages gone, the short transient still fails on its step line
    quiet = "\n".join(line for line in text.splitlines() if line.startswith("slate "))
    with pytest.raises(SessionError, match="before its stop time"):
        checked.check(quiet)


# step lines

# A transient may end half its last step short of its stop time (mpw.short):
# 1.65 ps under the default 10 ps step, 0.165 ps under the study's 1 ps one.

@pytest.mark.parametrize("max_step", [None, 1e-12, 5e-12])
def test_step_just_short_of_tstop(tmp_path, max_step):
    tstop = 1e-8
    checked = session(tmp_path) if max_step is None else Session(cells.get("sg13g2_dlhq_1"), kit.CORNERS["tt"], tmp_path, short=mpw.short(max_step))
    short = mpw.short(max_step or mpw.MAX_STEP)
    with pytest.raises(SessionError, match="before its stop time") as error:
        checked.check(log(STEP.format(tend=f"{tstop - 1.01 * short:.10e}", tstop=tstop), "slate end"))
    assert "point step mpw GATE high rise" in str(error.value)


@pytest.mark.parametrize("max_step", [None, 1e-12, 5e-12])
def test_step_just_within_tstop(tmp_path, max_step):
    tstop = 1e-8
    checked = session(tmp_path) if max_step is None else Session(cells.get("sg13g2_dlhq_1"), kit.CORNERS["tt"], tmp_path, short=mpw.short(max_step))
    short = mpw.short(max_step or mpw.MAX_STEP)
    lines = checked.check(log(STEP.format(tend=f"{tstop - 0.99 * short:.10e}", tstop=tstop), "slate end"))
    assert [line.kind for line in lines] == ["step", "end"]


def test_abort_at_the_breakpoint_of_the_reference_step_fails_the_session(tmp_path):
    """Under a 1 ps step the breakpoint sits 0.33 ps before the stop; a transient that ends there was aborted."""
    tstop = 1e-8
    checked = Session(cells.get("sg13g2_dlhq_1"), kit.CORNERS["tt"], tmp_path, short=mpw.short(1e-12))
    with pytest.raises(SessionError, match="before its stop time"):
        checked.check(log(STEP.format(tend=f"{tstop - mpw.LAST_FRACTION * 1e-12:.10e}", tstop=tstop), "slate end"))


def test_step_without_tend(tmp_path):
    with pytest.raises(SessionError, match="has no tend"):
        session(tmp_path).check(log("slate step mpw GATE high rise tstop=1E-08", "slate end"))


# session as a whole

def test_fail_line_fails_session(tmp_path):
    fail = "slate fail mpw GATE high rise slew=9.66E-11 reason=upper_bracket_fails transients=5"
    with pytest.raises(SessionError, match="failed: upper_bracket_fails") as error:
        session(tmp_path).check(log(fail, "slate end"))
    assert "point fail mpw GATE high rise" in str(error.value)


# a session that reaches its cap quits without its end line
@pytest.mark.parametrize("end", [[], ["slate end"]], ids=["quit", "ended"])
def test_fail_line_without_end_line(tmp_path, end):
    fail = "slate fail mpw GATE high rise slew=9.66E-11 reason=upper_bracket_fails transients=5"
    with pytest.raises(SessionError, match="failed: upper_bracket_fails"):
        session(tmp_path).check(log(MPW, fail, *end))


def test_transient_cap_names_the_points_that_fell_back(tmp_path):
    fell = [FALLBACK.format(slew="9.66E-11", reason="wrong_seed"), FALLBACK.format(slew="1.74E-10", reason="seed_high")]
    with pytest.raises(SessionError) as error:
        session(tmp_path).check(log(fell[0], MPW, fell[1], CAPPED))
    message = str(error.value)
    assert "reached its cap of 40 transients; points that fell back to the wide search: " in message
    assert "; ".join(line[6:] for line in fell) in message
    assert "point fail mpw GATE high rise slew=1.74E-10 reason=transient_cap" in message
    assert f"run folder {tmp_path}" in message


def test_transient_cap_without_fallback(tmp_path):
    with pytest.raises(SessionError, match="reached its cap of 40 transients; points that fell back to the wide search: none"):
        session(tmp_path).check(log(MPW, CAPPED))


def test_fewer_point_lines(tmp_path):
    text = log(MPW, CAP, "slate end")
    assert len(session(tmp_path, expected=2).check(text)) == 3
    with pytest.raises(SessionError, match="2 point lines came back, 3 were asked for"):
        session(tmp_path, expected=3).check(text)


def test_state_lines_count_as_points(tmp_path):
    text = log(MPW, STATE, "slate end")
    assert [line.kind for line in session(tmp_path, expected=2).check(text)] == ["mpw", "state", "end"]
    with pytest.raises(SessionError, match="2 point lines came back, 3 were asked for"):
        session(tmp_path, expected=3).check(text)


def test_fallback_lines_are_no_points(tmp_path):
    text = log(MPW, FALLBACK.format(slew="9.66E-11", reason="wrong_seed"), "slate end")
    with pytest.raises(SessionError, match="1 point lines came back, 2 were asked for"):
        session(tmp_path, expected=2).check(text)


def test_no_end_line(tmp_path):
    with pytest.raises(SessionError, match="did not reach its end"):
        session(tmp_path, expected=1).check(log(MPW))


def test_missing_ngspice(tmp_path):
    checked = session(tmp_path)
    checked.blocks = ['echo "slate end"']
    with pytest.raises(SessionError, match="not found on PATH"):
        checked.run(ngspice=str(tmp_path / "no-ngspice"))


# templates

def test_render_fills_every_field():
    assert render("tran {{step}} {{stop}} * {{step}}", {"step": "1p", "stop": "2n"}) == "tran 1p 2n * 1p"


def test_render_field_left_unfilled():
    with pytest.raises(SessionError, match="not filled: stop"):
        render("tran {{step}} {{stop}}", {"step": "1p"})


# capacitance lines

def caps(*texts):
    return capacitance.collect(parse_lines(log(*texts)), "sg13g2_dlhq_1 tt")


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_capacitance_takes_largest_side_state(order):
    texts = ["slate cap D side=0 rise=2.5E-15 fall=2.9E-15", "slate cap D side=1 rise=2.8E-15 fall=2.6E-15"]
    if order == "larger last":
        texts.reverse()
    assert caps(*texts) == {"D": {"rise": 2.8e-15, "fall": 2.9e-15}}


@pytest.mark.parametrize(
    "value, refused",
    [("9.99E-13", False), ("1.001E-12", True), ("1E-21", False), ("0", True), ("-1E-16", True)],
)
def test_capacitance_limits(value, refused):
    text = f"slate cap GATE side=0 rise={value} fall=3.2E-15"
    if refused:
        with pytest.raises(MeasureError, match="GATE rise capacitance .* outside"):
            caps(text)
    else:
        assert caps(text)["GATE"]["rise"] == float(value)


def test_capacitance_line_without_fall():
    with pytest.raises(SessionError, match="has no fall"):
        caps("slate cap D side=0 rise=2.5E-15")


def test_capacitance_line_without_pin():
    with pytest.raises(SlateError):
        caps("slate cap side=0 rise=2.5E-15 fall=2.6E-15")


# A session's margin follows its setting's step, and never exceeds that of the
# capacitance and joint-state transients, whose breakpoint is that of 10 ps.
@pytest.mark.parametrize("max_step", [1e-12, 5e-12, 10e-12, 100e-12])
def test_worker_margin_follows_the_setting(tmp_path, max_step):
    from slate.characterize import Worker
    from slate.config import Config, Setting

    config = Config(name="case", corners=["tt"], cells=["sg13g2_dlhq_1"], setting=Setting("trap", 1e-3, 7.0, max_step), mpw_grid=[0.0186e-9, 2.5074e-9])
    worker = Worker(config, "tt", "sg13g2_dlhq_1", root=tmp_path, quiet=True, folder=tmp_path / "run")
    assert worker.session.short == pytest.approx(min(mpw.short(max_step), mpw.short(mpw.MAX_STEP)))
    assert worker.session.short < mpw.LAST_FRACTION * min(max_step, mpw.MAX_STEP)
