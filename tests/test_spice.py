import re

import pytest

from crisp_rail.catalog import CELLS
from crisp_rail.spice import Instance, Subckt


def test_no_multiplier_on_own_subcircuits():
    with pytest.raises(ValueError, match="repeat the instance"):
        Instance("P1", ("a", "b", "c", "d", "e", "f"), "hbt_pair_1x8", (("m", "2"),)).line()
    with pytest.raises(ValueError, match="repeat the instance"):
        Instance("P1", ("a",), "own_cell", (("M", "2"),)).line()


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_written_cells_carry_no_multiplier(cell):
    for line in cell.spice().splitlines():
        assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line


def test_kit_device_node_count():
    with pytest.raises(ValueError, match="expected 4"):
        Instance("Q1", ("c", "b", "e"), "npn13G2").line()
    Instance("P1", ("a", "b"), "own_cell", ports=2).line()
    with pytest.raises(ValueError, match="expected 2"):
        Instance("P2", ("a",), "own_cell", ports=2).line()


def test_subckt_text():
    text = Subckt("c", ("a", "b"), (Instance("Q1", ("a", "b", "0", "0"), "npn13G2", (("Nx", "1"),)),), title="t").text()
    assert text == "* t\n.subckt c a b\nXQ1 a b 0 0 npn13G2 Nx=1\n.ends c\n"


def test_subckt_repeats_fail():
    with pytest.raises(ValueError, match="repeats a port"):
        Subckt("c", ("a", "a"), ()).text()
    q = Instance("Q1", ("a", "b", "0", "0"), "npn13G2")
    with pytest.raises(ValueError, match="instance name"):
        Subckt("c", ("a", "b"), (q, q)).text()
