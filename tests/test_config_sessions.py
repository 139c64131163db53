import pytest

from slate import config as configs
from slate.errors import SlateError

from lib_setting import SETTING

FLOP, LATCH, RESET_LATCH = "sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1"

HEAD = f"""name = "corners"
corners = ["tt", "ss", "ff"]
cells = ["{FLOP}", "{LATCH}", "{RESET_LATCH}"]
grid = {{ mpw_ns = [0.0186, 2.5074] }}
"""


def load(tmp_path, cells_at=""):
    path = tmp_path / "corners.toml"
    path.write_text(HEAD + cells_at + SETTING)
    return configs.load(path)


# default: every cell at every corner

def test_every_cell_at_every_corner(tmp_path):
    config = load(tmp_path)
    assert config.cells_at == {}
    assert config.cells_of("ss") == [FLOP, LATCH, RESET_LATCH]
    assert config.sessions == [
        ("tt", FLOP), ("ss", FLOP), ("ff", FLOP),
        ("tt", LATCH), ("ss", LATCH), ("ff", LATCH),
        ("tt", RESET_LATCH), ("ss", RESET_LATCH), ("ff", RESET_LATCH),
    ]


# a cell's corners follow each other, cells in the order of cells

def test_sessions_with_fewer_cells_at_a_corner(tmp_path):
    config = load(tmp_path, f'\n[cells_at]\nss = ["{RESET_LATCH}", "{FLOP}"]\nff = ["{LATCH}"]\n')
    assert config.sessions == [
        ("tt", FLOP), ("ss", FLOP),
        ("tt", LATCH), ("ff", LATCH),
        ("tt", RESET_LATCH), ("ss", RESET_LATCH),
    ]
    assert config.cells_of("tt") == [FLOP, LATCH, RESET_LATCH]
    assert config.cells_of("ff") == [LATCH]


@pytest.mark.parametrize("chosen", [[RESET_LATCH, LATCH, FLOP], [LATCH, RESET_LATCH, FLOP], [FLOP, RESET_LATCH, LATCH]])
def test_cells_of_keeps_the_order_of_cells(tmp_path, chosen):
    listed = ", ".join(f'"{cell}"' for cell in chosen)
    config = load(tmp_path, f"\n[cells_at]\nss = [{listed}]\n")
    assert config.cells_of("ss") == [FLOP, LATCH, RESET_LATCH]


def test_cells_of_keeps_the_order_of_cells_when_built_directly():
    config = configs.Config(name="corners", corners=["tt", "ss"], cells=[FLOP, LATCH], cells_at={"ss": [LATCH, FLOP]})
    assert config.cells_of("ss") == [FLOP, LATCH]


# refused cells_at

@pytest.mark.parametrize(
    "text, message",
    [
        (f'cells_at = ["{FLOP}"]\n', "cells_at must be a table"),
        (f'\n[cells_at]\nsf = ["{FLOP}"]\n', "corner sf, which is not in corners"),
        ("\n[cells_at]\nss = []\n", "cells_at.ss must be a list of cell names"),
        (f'\n[cells_at]\nss = "{FLOP}"\n', "cells_at.ss must be a list of cell names"),
        (f'\n[cells_at]\nss = ["{FLOP}", 2]\n', "cells_at.ss must be a list of cell names"),
        ('\n[cells_at]\nss = ["sg13g2_dfrbp_2"]\n', "cells_at.ss names sg13g2_dfrbp_2, which is not in cells"),
        (f'\n[cells_at]\nss = ["{FLOP}", "{LATCH}", "{FLOP}"]\n', "cells_at.ss names a cell twice"),
    ],
    ids=["not a table", "corner not run", "empty", "not a list", "not strings", "cell not run", "cell twice"],
)
def test_cells_at_refused(tmp_path, text, message):
    with pytest.raises(SlateError, match=message):
        load(tmp_path, text)


# one pool over every session, outcomes grouped by corner

def test_by_corner_groups_in_session_order():
    from slate.characterize import by_corner

    sessions = [("tt", FLOP), ("ss", FLOP), ("tt", LATCH), ("ff", LATCH)]
    done = by_corner(sessions, lambda corner, cell: f"{cell}@{corner}", 2)
    assert list(done) == ["tt", "ss", "ff"]
    assert done == {"tt": [f"{FLOP}@tt", f"{LATCH}@tt"], "ss": [f"{FLOP}@ss"], "ff": [f"{LATCH}@ff"]}


def test_by_corner_passes_a_failure_on():
    from slate.characterize import by_corner

    def work(corner, cell):
        if corner == "ss":
            raise SlateError("session failed")
        return cell

    with pytest.raises(SlateError, match="session failed"):
        by_corner([("tt", FLOP), ("ss", FLOP)], work, 2)
