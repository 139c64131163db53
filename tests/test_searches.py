from types import SimpleNamespace

import pytest

from slate import searches
from slate.measure.mpw import by_slew
from slate.measure.mpw import Search

PS = 1e-12


def entry(width, transients=14, searches_=2, edge=False, delay_ratio=0.5):
    return {"width": width, "edge_limited": edge, "transients": transients, "searches": searches_, "fallback": False, "delay_ratio": delay_ratio}


def point(slew, wide, committed, chain, edge=False, delay_ratio=0.5):
    return {
        "slew": slew,
        "wide": entry(wide, 28 if not edge else 4, edge=edge, delay_ratio=delay_ratio),
        "committed": entry(committed, 8 if not edge else 2, edge=edge),
        "chain": entry(chain, 12 if not edge else 2, edge=edge),
    }


def outcome(points):
    return [{"cell": "sg13g2_dlhq_1", "tables": [{"cell": "sg13g2_dlhq_1", "pin": "GATE", "pulse": "high", "points": points}], "rounds": []}]


def report(tmp_path, points):
    path = tmp_path / "search.md"
    missed = searches.report(SimpleNamespace(name="case"), "tt", outcome(points), path)
    return missed, path.read_text()


# the two widths must agree within the seeded resolution plus the wide one (0.38 ps)

@pytest.mark.parametrize("mode", ["committed", "chain"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_agreement_edge(tmp_path, mode, sign):
    wide = 100 * PS
    for gap, missed in ((0.999, False), (1.001, True)):
        widths = {"committed": wide, "chain": wide}
        widths[mode] = wide + sign * gap * searches.AGREEMENT
        found, _ = report(tmp_path, [point(1e-11, wide, widths["committed"], widths["chain"])])
        assert bool(found) is missed, (mode, sign, gap)


@pytest.mark.parametrize("order", [0, 1], ids=["large first", "large last"])
def test_worst_difference_in_both_orders(order):
    points = [point(1e-11, 100 * PS, 100.1 * PS, 100 * PS), point(2e-11, 101 * PS, 101.3 * PS, 101 * PS)]
    if order:
        points.reverse()
    assert searches.worst_difference(points, "committed") == pytest.approx(0.3 * PS)


# By hand: two cell-limited points of 28 wide and 8 seeded transients over two
# searches each give 14 and 4 per search; one edge-limited point gives 2 and 1.
def test_transients_per_search_by_hand():
    points = [point(1e-11, 100 * PS, 100 * PS, 100 * PS), point(2e-11, 101 * PS, 101 * PS, 101 * PS), point(1e-10, 167 * PS, 167 * PS, 167 * PS, edge=True)]
    assert searches.summarise(points, "wide") == (14, 2)
    assert searches.summarise(points, "committed") == (4, 1)
    assert searches.summarise(points[:2], "chain") == (6, None)


@pytest.mark.parametrize("ratio, missed", [(0.999, False), (1.001, True)])
def test_relaxed_delay_above_the_guess_is_a_miss(tmp_path, ratio, missed):
    found, text = report(tmp_path, [point(1e-11, 100 * PS, 100 * PS, 100 * PS, delay_ratio=ratio)])
    assert bool(found) is missed
    assert f"{ratio:.2f} of the guess" in text


def test_no_point_fails():
    with pytest.raises(ValueError):
        searches.worst_difference([], "committed")


# one table's searches grouped by slew as ngspice echoes it, other tables left out

def test_by_slew():
    def search(pin, variant, slew, width):
        return Search(pin, "high", variant, slew, width, False, 12, 14, 1e-10)

    found = by_slew(
        [search("GATE", "rise", 1.86e-11, 72 * PS), search("GATE", "fall", 1.86e-11 * (1 + 4e-6), 50 * PS), search("D", "rise", 1.86e-11, 1 * PS)],
        "GATE",
        "high",
    )
    assert list(found) == [1.86e-11]
    assert sorted(found[1.86e-11]) == ["fall", "rise"]
