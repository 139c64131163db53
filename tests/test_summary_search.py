import pytest

from slate.errors import SlateError
from slate.summary import rule_of, seeded_transients

NS = 1e-9


def table(counts, index_1=(0.0186 * NS, 2.5074 * NS), index_2=(0.0186 * NS, 2.5074 * NS)):
    return {"key": "D_setup_rise", "index_1": list(index_1), "index_2": list(index_2), "point_transients": counts}


def test_seeded_searches_leave_out_the_wide_first_point():
    # 12 at the wide first point; the three seeded ones take 4, 5 and 6
    assert seeded_transients(table([[12, 4], [5, 6]]), "case") == (15, 3)


@pytest.mark.parametrize("first", [3, 30])
def test_first_point_never_counts(first):
    assert seeded_transients(table([[first, 4], [5, 6]]), "case") == (15, 3)


@pytest.mark.parametrize(
    "damage",
    [
        {"point_transients": [[12, 4]]},
        {"point_transients": [[12, 4], [5]]},
        {"point_transients": None},
        {"index_2": None},
    ],
    ids=["row missing", "short row", "no counts", "no index"],
)
def test_garbled_counts_refused(damage):
    with pytest.raises(SlateError, match="garbled results file"):
        seeded_transients({**table([[12, 4], [5, 6]]), **damage}, "case")


def test_single_point_has_no_seeded_search():
    with pytest.raises(SlateError, match="no seeded point"):
        seeded_transients(table([[12]], index_1=[0.0186 * NS], index_2=[0.0186 * NS]), "case")


@pytest.mark.parametrize(
    "cell, key, rule",
    [
        ("sg13g2_dfrbp_1", "D_setup_rise", "push-out"),
        ("sg13g2_dfrbp_1", "D_hold_fall", "push-out"),
        ("sg13g2_dlhq_1", "D_setup_fall", "push-out"),
        ("sg13g2_dlhq_1", "D_hold_fall", "band"),
    ],
)
def test_rule_by_bench(cell, key, rule):
    assert rule_of(cell, key, "case") == rule


def test_unknown_table_refused():
    with pytest.raises(SlateError, match="no setup or hold table SCD_setup_rise"):
        rule_of("sg13g2_dfrbp_1", "SCD_setup_rise", "case")
