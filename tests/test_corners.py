import csv
import json

import pytest

from slate import corners, kit, summary
from slate import config as configs
from slate.characterize import results_path
from slate.errors import SlateError
from slate.measure import mpw

LATCH, FLOP = "sg13g2_dlhq_1", "sg13g2_dfrbp_1"
NS, PS = 1e-9, 1e-12

# Tables by corner, index in ns and values in ps. At tt 0.005 ns falls in the
# first interval and 0.0186 ns in the last. At ss both slews lie off the grid,
# so the single interval is continued. At ff the widths sit on the grid.
GATE_HIGH = {
    "tt": ([0.001, 0.010, 0.020], [40.0, 58.0, 78.0]),
    "ss": ([0.008, 0.012], [90.0, 98.0]),
    "ff": ([0.005, 0.0186], [50.0, 70.0]),
}
GATE_LOW = {corner: ([0.005, 0.0186], [60.0, 80.0]) for corner in GATE_HIGH}


def table(pin, pulse, points):
    index, values = points
    return {"pin": pin, "pulse": pulse, "index": [x * NS for x in index], "values": [v * PS for v in values]}


def results(cell, corner, tables):
    return {"cell": cell, "corner": {"name": corner}, "run": f"run-{corner}", "mpw": tables}


def write(root, cell, corner, data):
    path = results_path("case", corner, cell, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def laid(root, corner_names=("tt", "ss", "ff"), cells=(LATCH,), **config):
    for corner in corner_names:
        tables = [table("GATE", "high", GATE_HIGH[corner]), table("GATE", "low", GATE_LOW[corner])]
        write(root, LATCH, corner, results(LATCH, corner, tables))
    return configs.Config(name="case", corners=list(corner_names), cells=list(cells), path=root / "case.toml", **config)


def by_key(found):
    return {(row["pin"], row["pulse"], row["slew_ns"], row["corner"]): row for row in found}


# widths and ratios by hand

def test_widths_and_ratios_by_hand(tmp_path):
    found = by_key(corners.rows(laid(tmp_path), tmp_path))
    assert len(found) == 2 * 2 * 3

    # tt interpolates in its first and last intervals, ss continues its one
    # interval below and above, ff is read on its points
    tt_first = 40 + (0.005 - 0.001) / (0.010 - 0.001) * (58 - 40)
    tt_second = 58 + (0.0186 - 0.010) / (0.020 - 0.010) * (78 - 58)
    ss_first = 90 + (0.005 - 0.008) / (0.012 - 0.008) * (98 - 90)
    ss_second = 90 + (0.0186 - 0.008) / (0.012 - 0.008) * (98 - 90)
    assert (tt_first, tt_second, ss_first, ss_second) == pytest.approx((48.0, 75.2, 84.0, 111.2))
    expected = {
        ("0.005", "tt"): (tt_first, 1.0),
        ("0.0186", "tt"): (tt_second, 1.0),
        ("0.005", "ss"): (ss_first, ss_first / tt_first),
        ("0.0186", "ss"): (ss_second, ss_second / tt_second),
        ("0.005", "ff"): (50.0, 50.0 / tt_first),
        ("0.0186", "ff"): (70.0, 70.0 / tt_second),
    }
    for (slew, corner), (width, ratio) in expected.items():
        row = found[("GATE", "high", slew, corner)]
        assert float(row["width_ps"]) == pytest.approx(width, abs=0.005)
        assert float(row["ratio_to_tt"]) == pytest.approx(ratio, abs=5e-5)
        assert row["cell"] == LATCH and row["run"] == f"run-{corner}"
    assert float(found[("GATE", "high", "0.005", "ff")]["ratio_to_tt"]) > 1
    assert float(found[("GATE", "high", "0.0186", "ff")]["ratio_to_tt"]) < 1
    assert float(found[("GATE", "low", "0.0186", "ss")]["ratio_to_tt"]) == 1


def test_reports_written(tmp_path):
    config = laid(tmp_path)
    assert corners.main(config, tmp_path) == 0
    lines = (tmp_path / "reports" / "corners.csv").read_text().splitlines()
    reader = csv.DictReader(lines)
    assert reader.fieldnames == ["cell", "pin", "pulse", "slew_ns", "corner", "width_ps", "ratio_to_tt", "run"]
    assert list(reader) == [{k: str(v) for k, v in row.items()} for row in corners.rows(config, tmp_path)]
    text = (tmp_path / "reports" / "corners.md").read_text()
    assert "| sg13g2_dlhq_1 | GATE high | 0.0186 | 75.2 | 111.2 (1.48) | 70.0 (0.93) |" in text


# refused inputs

def test_missing_results_file(tmp_path):
    config = laid(tmp_path)
    results_path("case", "ss", LATCH, tmp_path).unlink()
    with pytest.raises(SlateError, match="no results for sg13g2_dlhq_1 at ss"):
        corners.rows(config, tmp_path)


@pytest.mark.parametrize("text", ['{"cell": "sg13g2_dlhq_1", ', "[]", '{"cell": "sg13g2_dlhq_1"}'], ids=["cut short", "a list", "no corner"])
def test_garbled_results_file(tmp_path, text):
    config = laid(tmp_path)
    write(tmp_path, LATCH, "ff", text)
    with pytest.raises(SlateError, match="garbled results file"):
        corners.rows(config, tmp_path)


@pytest.mark.parametrize("cell, corner", [(FLOP, "ss"), (LATCH, "tt")], ids=["wrong cell", "wrong corner"])
def test_results_of_another_session(tmp_path, cell, corner):
    config = laid(tmp_path)
    write(tmp_path, LATCH, "ss", results(cell, corner, [table("GATE", "high", GATE_HIGH["ss"])]))
    with pytest.raises(SlateError, match=f"holds {cell} at {corner}, not sg13g2_dlhq_1 at ss"):
        corners.rows(config, tmp_path)


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_table_at_one_corner_only(tmp_path, corner):
    config = laid(tmp_path)
    others = [c for c in config.corners if c != corner]
    for other in others:
        write(tmp_path, LATCH, other, results(LATCH, other, [table("GATE", "high", GATE_HIGH[other])]))
    with pytest.raises(SlateError, match="has tables"):
        corners.rows(config, tmp_path)


def test_no_tt_among_corners(tmp_path):
    config = laid(tmp_path, corner_names=("ss", "ff"))
    with pytest.raises(SlateError, match="needs tt among the corners"):
        corners.rows(config, tmp_path)


def test_cell_left_out_at_a_corner(tmp_path):
    config = laid(tmp_path, cells=(LATCH, FLOP), cells_at={"ss": [FLOP]})
    with pytest.raises(SlateError, match="sg13g2_dlhq_1 is not run at ss"):
        corners.rows(config, tmp_path)


def test_zero_width_at_tt(tmp_path):
    config = laid(tmp_path)
    zero = table("GATE", "high", ([0.005, 0.0186], [0.0, 0.0]))
    write(tmp_path, LATCH, "tt", results(LATCH, "tt", [zero, table("GATE", "low", GATE_LOW["tt"])]))
    with pytest.raises(SlateError, match="sg13g2_dlhq_1 GATE high at tt: width 0.0 s at 5e-12 s"):
        corners.rows(config, tmp_path)


# delay guess by corner

def test_delay_guess_at_ss():
    assert kit.CORNERS["ss"].delay_scale == 1.5
    # (350 ps + 0.25 * 18.6 ps) * 1.5
    assert mpw.delay_guess(0.0186 * NS, kit.CORNERS["ss"].delay_scale) == pytest.approx(531.975 * PS, rel=1e-12)
    assert mpw.delay_guess(0.0186 * NS) == pytest.approx(354.65 * PS, rel=1e-12)


def test_delay_scale_by_corner():
    assert {name: corner.delay_scale for name, corner in kit.CORNERS.items()} == {"tt": 1.0, "ss": 1.5, "ff": 1.0, "sf": 1.25, "fs": 1.25}


@pytest.mark.parametrize("scale", [0, -1, True, "2", float("nan")])
def test_delay_scale_refused(scale):
    with pytest.raises(SlateError, match="is not a positive number"):
        mpw.delay_guess(0.0186 * NS, scale)


# relaxed delay over the guess; the guess is 351.25 ps at 0.005 ns and 354.65 ps at 0.0186 ns

def searched(delays, seeds=(None, None), fallbacks=(False, False), limited=(False, False)):
    return {
        "pin": "GATE",
        "pulse": "high",
        "index": [0.005 * NS, 0.0186 * NS],
        "delays": {name: [d * PS for d in values] for name, values in delays.items()},
        "seeds": list(seeds),
        "fallbacks": list(fallbacks),
        "edge_limited": list(limited),
    }


def test_relaxed_ratio_by_hand():
    # the seeded point fell back to a wide search, so it counts
    found = summary.relaxed_ratio(searched({"q": [175.625, 283.72]}, seeds=(None, 80 * PS), fallbacks=(False, True)), 1.0, "case.json")
    assert found == pytest.approx(0.8, rel=1e-12)


@pytest.mark.parametrize(
    "delays",
    [{"q": [281.0, 177.325]}, {"q": [175.625, 283.72]}, {"q": [175.625, 177.325], "qn": [281.0, 177.325]}, {"q": [281.0, 177.325], "qn": [175.625, 177.325]}],
    ids=["largest first", "largest last", "largest in last variant", "largest in first variant"],
)
def test_relaxed_ratio_takes_the_largest(delays):
    assert summary.relaxed_ratio(searched(delays), 1.0, "case.json") == pytest.approx(0.8, rel=1e-12)


def test_seeded_point_ignored():
    found = summary.relaxed_ratio(searched({"q": [175.625, 700.0]}, seeds=(None, 80 * PS)), 1.0, "case.json")
    assert found == pytest.approx(0.5, rel=1e-12)


def test_seeded_edge_limited_point_ignored():
    # a cell limit just under T/0.6 pushes the delay out at T/0.6
    found = summary.relaxed_ratio(searched({"q": [175.625, 700.0]}, seeds=(None, 80 * PS), limited=(False, True)), 1.0, "case.json")
    assert found == pytest.approx(0.5, rel=1e-12)


def test_scale_halves_the_ratio():
    assert summary.relaxed_ratio(searched({"q": [175.625, 283.72]}), 2.0, "case.json") == pytest.approx(0.4, rel=1e-12)


NO_DELAYS = {key: value for key, value in searched({"q": [175.625, 283.72]}).items() if key != "delays"}


@pytest.mark.parametrize(
    "broken, message",
    [
        (NO_DELAYS, "garbled results file"),
        (searched({"q": [175.625]}), "garbled results file"),
        (searched({"q": [175.625, 283.72]}, seeds=(None,)), "garbled results file"),
        (searched({"q": [175.625, 283.72]}, seeds=(80 * PS, 80 * PS)), "no point searched wide"),
        (searched({"q": [0.0, 283.72]}), "not positive"),
    ],
    ids=["no delays", "short delays", "short seeds", "no wide point", "zero delay"],
)
def test_relaxed_ratio_refused(broken, message):
    with pytest.raises(SlateError, match=message):
        summary.relaxed_ratio(broken, 1.0, "case.json")
