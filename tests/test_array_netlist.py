"""Row wires of the typed-out array: one segment a cell, the far cell at column 15."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "spice"))
import make_netlists  # noqa: E402


@pytest.fixture(scope="module")
def text():
    return make_netlists.array()


def chain(text, line, row):
    """Resistors of one row wire from its port, in order, and the capacitance at each tap."""
    resistors = dict((near, (far, float(ohms))) for near, far, ohms in
                     re.findall(rf"^RW{line}{row}_\d+ (\S+) (\S+) (\S+)$", text, re.M))
    node, path = f"{line}{row}", []
    while node in resistors:
        far, ohms = resistors.pop(node)
        path.append((far, ohms))
        node = far
    assert not resistors, f"{line}{row} has segments off its chain"
    return path


@pytest.mark.parametrize("line", ["WWL", "RWL", "VGND"])
def test_each_row_wire_is_sixteen_segments(text, line):
    for row in (0, 7, 15):
        path = chain(text, line, row)
        assert [node for node, _ in path] == [f"{line}{row}_{column}" for column in range(16)]
        assert all(ohms == make_netlists.ROW_WIRE_OHMS[line] for _, ohms in path)
        caps = re.findall(rf"^CW{line}{row}_\d+ {line}{row}_\d+ VSS (\S+)f$", text, re.M)
        assert len(caps) == 16
        assert sum(float(cap) for cap in caps) == pytest.approx(make_netlists.WIRE_FF[line])


def test_cells_tap_their_own_column(text):
    for row, column in ((0, 0), (3, 9), (15, 15)):
        cell = re.search(rf"^XC{row}_{column} (.*) sram_bitcell$", text, re.M).group(1).split()
        assert cell[0] == f"WWL{row}_{column}" and cell[1] == f"RWL{row}_{column}"
        assert cell[5] == f"VGND{row}_{column}"
        assert cell[2:5] == [f"BL{column}", f"BLB{column}", f"RBL{column}"]


def test_far_cell_sees_the_whole_strap(text):
    path = chain(text, "VGND", 15)
    assert path[-1][0] == "VGND15_15"
    assert sum(ohms for _, ohms in path) == pytest.approx(16 * make_netlists.ROW_WIRE_OHMS["VGND"])


def test_ports_are_unchanged(text):
    header = re.search(r"^\.subckt sram_array (.*)$", text, re.M).group(1).split()
    assert header[:16] == [f"WWL{row}" for row in range(15, -1, -1)]
    assert header[-2:] == ["VDD", "VSS"]
    assert len(header) == 6 * 16 + 2


def test_committed_netlist_is_current():
    assert (ROOT / "spice" / "sram_array.spice").read_text() == make_netlists.array()
