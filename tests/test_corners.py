import csv
import json
import re

import pytest

from slate import corners, kit, liberty, summary
from slate import config as configs
from slate.characterize import results_path
from slate.errors import SlateError
from slate.measure import mpw

import test_liberty

LATCH, FLOP = "sg13g2_dlhq_1", "sg13g2_dfrbp_1"
NS, PS = 1e-9, 1e-12

# Tables by corner, index in ns and values in ps. Each results file has its
# max_transition at the last index point. At tt 0.005 ns falls in the first
# interval and 0.0186 ns in the last. At ss both slews lie off the grid, so the
# single interval is continued, past max_transition at 0.0186 ns. At ff the
# widths sit on the grid.
GATE_HIGH = {
    "tt": ([0.001, 0.010, 0.020], [40.0, 58.0, 78.0]),
    "ss": ([0.008, 0.012], [90.0, 98.0]),
    "ff": ([0.005, 0.0186], [50.0, 70.0]),
}

# the same at every corner, so every ratio is 1
FLOP_TABLES = {
    ("CLK", "high"): ([0.005, 0.0186], [100.0, 110.0]),
    ("CLK", "low"): ([0.005, 0.0186], [120.0, 135.0]),
    ("RESET_B", "low"): ([0.005, 0.0186], [80.0, 86.0]),
}

WHOLE = {LATCH: test_liberty.latch, FLOP: test_liberty.flop}


def table(pin, pulse, points):
    index, values = points
    return {"pin": pin, "pulse": pulse, "index": [x * NS for x in index], "values": [v * PS for v in values]}


def results(cell, corner, tables):
    """A whole results file that the Liberty writer takes, with {(pin, pulse): (index, values)} as its tables."""
    data = WHOLE[cell](corner, kit.CORNERS[corner].vdd, kit.CORNERS[corner].temperature)
    mpw_tables = [table(pin, pulse, points) for (pin, pulse), points in tables.items()]
    data.update(config="case", run=f"run-{corner}", max_transition=mpw_tables[0]["index"][-1], mpw=mpw_tables)
    return data


def write(root, cell, corner, data):
    path = results_path("case", corner, cell, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def laid(root, corner_names=("tt", "ss", "ff"), cells=(LATCH, FLOP), **config):
    for corner in corner_names:
        if LATCH in cells:
            write(root, LATCH, corner, results(LATCH, corner, {("GATE", "high"): GATE_HIGH[corner]}))
        if FLOP in cells:
            write(root, FLOP, corner, results(FLOP, corner, FLOP_TABLES))
    return configs.Config(name="case", corners=list(corner_names), cells=list(cells), path=root / "case.toml", **config)


def by_key(found):
    return {(row["cell"], row["pin"], row["pulse"], row["slew_ns"], row["corner"]): row for row in found}


# widths and ratios by hand

def test_fixtures_are_whole_results_files(tmp_path):
    config = laid(tmp_path)
    for corner in config.corners:
        for cell in config.cells:
            result = liberty.read_result(results_path("case", corner, cell, tmp_path), "case", corner)
            assert result.cell.name == cell and result.run == f"run-{corner}"


def test_widths_and_ratios_by_hand(tmp_path):
    found = by_key(corners.rows(laid(tmp_path), tmp_path))
    assert len(found) == (1 + 3) * 2 * 3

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
        row = found[(LATCH, "GATE", "high", slew, corner)]
        assert float(row["width_ps"]) == pytest.approx(width, abs=0.005)
        assert float(row["ratio_to_tt"]) == pytest.approx(ratio, abs=5e-5)
        assert row["run"] == f"run-{corner}"
    assert float(found[(LATCH, "GATE", "high", "0.005", "ff")]["ratio_to_tt"]) > 1
    assert float(found[(LATCH, "GATE", "high", "0.0186", "ff")]["ratio_to_tt"]) < 1
    assert float(found[(FLOP, "CLK", "low", "0.0186", "ss")]["width_ps"]) == 135.0
    assert float(found[(FLOP, "CLK", "low", "0.0186", "ss")]["ratio_to_tt"]) == 1


def test_reports_written(tmp_path):
    config = laid(tmp_path)
    assert corners.main(config, tmp_path) == 0
    lines = (tmp_path / "reports" / "corners.csv").read_text().splitlines()
    reader = csv.DictReader(lines)
    assert reader.fieldnames == ["cell", "pin", "pulse", "slew_ns", "corner", "width_ps", "ratio_to_tt", "run"]
    assert list(reader) == [{k: str(v) for k, v in row.items()} for row in corners.rows(config, tmp_path)]
    text = (tmp_path / "reports" / "corners.md").read_text()
    assert "| sg13g2_dlhq_1 | GATE high | 0.0186 | 75.2 | 111.2 (1.48) | 70.0 (0.93) |" in text
    assert "| sg13g2_dfrbp_1 | RESET_B low | 0.005 | 80.0 | 80.0 (1.00) | 80.0 (1.00) |" in text


# refused inputs; a file the Liberty writer refuses is refused with its words

def test_missing_results_file(tmp_path):
    config = laid(tmp_path)
    path = results_path("case", "ss", LATCH, tmp_path)
    path.unlink()
    with pytest.raises(liberty.LibertyError, match=f"^{re.escape(str(path))}: results file missing$"):
        corners.rows(config, tmp_path)


@pytest.mark.parametrize(
    "text, message",
    [
        ('{"cell": "sg13g2_dlhq_1", ', "not a readable results file"),
        ("[]", r"not a results file \(top level is list\)"),
        ('{"cell": "sg13g2_dlhq_1"}', "key 'format': missing"),
    ],
    ids=["cut short", "a list", "no format"],
)
def test_garbled_results_file(tmp_path, text, message):
    config = laid(tmp_path)
    write(tmp_path, LATCH, "ff", text)
    with pytest.raises(liberty.LibertyError, match=message):
        corners.rows(config, tmp_path)


def dropped(key):
    return lambda data: data.pop(key)


BROKEN = {
    "no run": (dropped("run"), "key 'run': missing"),
    "no corner vdd": (lambda data: data["corner"].pop("vdd"), "key 'corner.vdd': missing"),
    "no area": (dropped("area_um2"), "key 'area_um2': missing"),
    "no max_transition": (dropped("max_transition"), "key 'max_transition': missing"),
    "no capacitance of D": (lambda data: data["capacitance"].pop("D"), "key 'capacitance.D': missing"),
    "no pulse-width tables": (dropped("mpw"), "key 'mpw': missing"),
    "index past max_transition": (lambda data: data.update(max_transition=0.012 * NS), r"key 'mpw\[0\].index': last point"),
    "zero width": (lambda data: data["mpw"][0]["values"].__setitem__(0, 0.0), r"key 'mpw\[0\].values\[0\]': 0.0 s is not a time"),
    "width in ps": (lambda data: data["mpw"][0]["values"].__setitem__(0, 50.0), r"key 'mpw\[0\].values\[0\]': 50.0 s is not a time"),
}


@pytest.mark.parametrize("change, message", BROKEN.values(), ids=BROKEN.keys())
def test_results_file_the_writer_refuses(tmp_path, change, message):
    config = laid(tmp_path)
    data = results(LATCH, "ff", {("GATE", "high"): GATE_HIGH["ff"]})
    change(data)
    write(tmp_path, LATCH, "ff", data)
    with pytest.raises(liberty.LibertyError, match=message):
        corners.rows(config, tmp_path)


@pytest.mark.parametrize(
    "cell, corner, config_name, message",
    [
        (FLOP, "ss", "case", "key 'cell': 'sg13g2_dfrbp_1' does not match the file name"),
        (LATCH, "tt", "case", r"key 'corner.name': 'tt' is not the corner written \(ss\)"),
        (LATCH, "ss", "other", r"key 'config': 'other' is not the configuration written \(case\)"),
    ],
    ids=["wrong cell", "wrong corner", "wrong configuration"],
)
def test_results_of_another_session(tmp_path, cell, corner, config_name, message):
    config = laid(tmp_path)
    data = results(cell, corner, FLOP_TABLES if cell == FLOP else {("GATE", "high"): GATE_HIGH[corner]})
    data["config"] = config_name
    write(tmp_path, LATCH, "ss", data)
    with pytest.raises(liberty.LibertyError, match=message):
        corners.rows(config, tmp_path)


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_table_missing_from_a_file(tmp_path, corner):
    config = laid(tmp_path)
    tables = {key: points for key, points in FLOP_TABLES.items() if key != ("CLK", "low")}
    write(tmp_path, FLOP, corner, results(FLOP, corner, tables))
    with pytest.raises(liberty.LibertyError, match="key 'mpw': no table for CLK low, which sg13g2_dfrbp_1 must have"):
        corners.rows(config, tmp_path)


def test_table_the_cell_does_not_describe(tmp_path):
    config = laid(tmp_path)
    tables = {("GATE", "high"): GATE_HIGH["ss"], ("GATE", "low"): GATE_HIGH["ss"]}
    write(tmp_path, LATCH, "ss", results(LATCH, "ss", tables))
    with pytest.raises(liberty.LibertyError, match="key 'mpw': table for GATE low, which sg13g2_dlhq_1 does not describe"):
        corners.rows(config, tmp_path)


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_table_at_one_corner_only(tmp_path, monkeypatch, corner):
    # The writer's reader asks for exactly the tables the cell describes, so
    # the table is dropped after reading to reach the corner table's own check.
    config = laid(tmp_path)
    read_result = liberty.read_result

    def thinned(path, config_name, corner_name):
        result = read_result(path, config_name, corner_name)
        if corner_name != corner and result.cell.name == FLOP:
            result.arcs = [arc for arc in result.arcs if (arc.pin, arc.pulse) != ("CLK", "low")]
        return result

    monkeypatch.setattr(liberty, "read_result", thinned)
    with pytest.raises(SlateError, match="sg13g2_dfrbp_1 at .* has tables"):
        corners.rows(config, tmp_path)


def test_no_tt_among_corners(tmp_path):
    config = laid(tmp_path, corner_names=("ss", "ff"))
    with pytest.raises(SlateError, match="needs tt among the corners"):
        corners.rows(config, tmp_path)


def test_cell_left_out_at_a_corner(tmp_path):
    config = laid(tmp_path, cells_at={"ss": [FLOP]})
    with pytest.raises(SlateError, match="sg13g2_dlhq_1 is not run at ss"):
        corners.rows(config, tmp_path)


# Every width in a results file is positive, so the width at tt can only fall
# to zero where the first interval's line is continued below the grid. The
# line through 10 ps at 0.010 ns and 29.8 or 30.2 ps at 0.020 ns gives
# 0.1 or -0.1 ps at 0.005 ns.

def test_small_width_at_tt_kept(tmp_path):
    config = laid(tmp_path)
    write(tmp_path, LATCH, "tt", results(LATCH, "tt", {("GATE", "high"): ([0.010, 0.020], [10.0, 29.8])}))
    found = by_key(corners.rows(config, tmp_path))
    assert found[(LATCH, "GATE", "high", "0.005", "tt")]["width_ps"] == "0.10"


def test_negative_width_at_tt(tmp_path):
    config = laid(tmp_path)
    write(tmp_path, LATCH, "tt", results(LATCH, "tt", {("GATE", "high"): ([0.010, 0.020], [10.0, 30.2])}))
    with pytest.raises(SlateError, match=r"sg13g2_dlhq_1 GATE high at tt: width -1\.0\d*e-13 s at 5e-12 s"):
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
