import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import nodeset  # noqa: E402
import probes  # noqa: E402

CASES = Path(__file__).parent / "cases"


def names(drawn):
    subcircuits = probes.read_subcircuits(CASES / "probes_cells")
    top = {"vcc": "vdd", "gnd": "0", "a": "sig", "b": "outp"}
    return list(nodeset.nets(subcircuits, "outer", "xdut.", top, drawn))


def test_hbt_thermal_node_with_schematic_names():
    found = names(frozenset())
    assert "xdut.xi.xq.t" in found
    assert "xdut.xi.tail" in found
    assert not any(name.startswith("xdut.xi.xm") for name in found)


def test_hbt_thermal_node_below_a_drawn_cell():
    found = names(frozenset({"outer"}))
    assert "xdut.xi_xq.t" in found
    assert "xdut.xi.xq.t" not in found


def test_both_views_pair_up_in_order():
    assert len(names(frozenset())) == len(names(frozenset({"outer"})))


def test_last_row_read_and_checked():
    assert nodeset.read_last(CASES / "nodeset_good.txt", 2) == [1.2, 0.4]
    with pytest.raises(nodeset.NodesetError, match="not a number"):
        nodeset.read_last(CASES / "nodeset_garbled.txt", 2)
    with pytest.raises(nodeset.NodesetError, match="stopped"):
        nodeset.read_last(CASES / "nodeset_early.txt", 2)
    with pytest.raises(nodeset.NodesetError, match="columns"):
        nodeset.read_last(CASES / "nodeset_early.txt", 3)
    with pytest.raises(nodeset.NodesetError, match="no such file"):
        nodeset.read_last(CASES / "no_such.txt", 2)
