import dataclasses

import pytest

from slate import cells
from slate.characterize import Worker
from slate.config import Config
from slate.errors import SessionError

SLEW = 0.0966e-9


def test_upper_bracket_that_never_closes(tmp_path):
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
        worker.run_round("bracket", [(bench, SLEW)])

    message = str(error.value)
    assert "upper_bracket_fails" in message
    assert "sg13g2_dlhq_1 at tt" in message and "GATE high rise" in message
    assert f"run folder {folder}" in message

    # only the upper brackets ran: 0.5 ns above the lower end, doubled four times
    log = (folder / "bracket.log").read_text()
    widths = [float(line.split("width=")[1].split()[0]) for line in log.splitlines() if line.startswith("slate step")]
    ramp = SLEW / 0.6
    assert widths == pytest.approx([ramp + 0.5e-9 * 2**k for k in range(5)], rel=1e-5)
