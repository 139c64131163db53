import dataclasses

import pytest

from slate import cells
from slate.characterize import Worker
from slate.config import Config
from slate.errors import SessionError
from slate.measure import mpw

SLEW = 0.0966e-9


# A seeded search of this bench fails at both ends of its bracket, falls back to
# the wide search and then fails the same way.
@pytest.mark.parametrize("seed", [None, 120e-12], ids=["wide", "seeded"])
def test_upper_bracket_that_never_closes(tmp_path, seed):
    # a latch bench whose D never leaves the stored level, so no GATE pulse can move Q
    cell = cells.get("sg13g2_dlhq_1")
    bench = cell.mpw[0]
    stuck = dataclasses.replace(bench.variants[0], prepare=((0.1, "GATE", 1), (0.6, "GATE", 0)))
    bench = dataclasses.replace(bench, variants=(stuck,))

    folder = tmp_path / "run"
    config = Config(name="bracket", corners=["tt"], cells=[cell.name], mpw_grid=[SLEW])
    worker = Worker(config, "tt", cell.name, quiet=True, folder=folder)
    worker.session.prepare()
    with pytest.raises(SessionError) as error:
        worker.run_round("bracket", [(bench, SLEW, seed)])

    message = str(error.value)
    assert "upper_bracket_fails" in message
    assert "sg13g2_dlhq_1 at tt" in message and "GATE high rise" in message
    assert f"run folder {folder}" in message

    # only the relaxed upper brackets ran after any seeded ends: 0.5 ns above
    # T/0.6, doubled four times
    log = (folder / "bracket.log").read_text().splitlines()
    steps = [line for line in log if line.startswith("slate step")]
    widths = [float(line.split("width=")[1].split()[0]) for line in steps]
    stages = [line.split("stage=")[1].split()[0] for line in steps]
    ramp = SLEW / 0.6
    wide = [ramp + 0.5e-9 * 2**k for k in range(5)]
    fallbacks = [line for line in log if line.startswith("slate fallback ")]
    if seed is None:
        assert widths == pytest.approx(wide, rel=1e-5)
        assert stages == ["0"] * 5
        assert fallbacks == []
    else:
        assert widths == pytest.approx([*mpw.bracket(seed, SLEW), *wide], rel=1e-5)
        assert stages == ["10", "11"] + ["0"] * 5
        assert len(fallbacks) == 1 and fallbacks[0].endswith(" reason=wrong_seed")
    assert all(" verdict=fail " in line for line in steps)
    assert not any(line.startswith("slate mpw ") for line in log)
