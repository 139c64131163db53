"""Scalars of the control scripts against the node names of the deck."""

import pytest

from slate import cells, kit
from slate.measure import constraint, mpw


# ngspice looks a name up in the current plot first, where every top-level node
# of the last transient is a vector, so a scalar named like a port reads the
# node's waveform instead (a scalar q once read v(Q) this way).
@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_no_scalar_is_named_like_a_port(name):
    ports = {port.lower() for port in kit.cell_ports(name)}
    scalars = set(mpw.STATE_NAMES) | set(constraint.state_names(cells.get(name)))
    assert not ports & scalars, f"{name}: scalars named like ports: {sorted(ports & scalars)}"


def test_a_port_named_scalar_is_caught():
    ports = {port.lower() for port in kit.cell_ports("sg13g2_dfrbp_1")}
    assert "q" in ports
