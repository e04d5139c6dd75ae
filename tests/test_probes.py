import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import probes  # noqa: E402

CASES = Path(__file__).parent / "cases"


def rewritten():
    subcircuits = probes.read_subcircuits(CASES / "probes_cells")
    text, hbts, mosfets = probes.rewrite((CASES / "probes_deck.sp").read_text(), subcircuits)
    return text.splitlines(), hbts, mosfets


def test_devices_found_through_the_hierarchy():
    _, hbts, mosfets = rewritten()
    assert (hbts, mosfets) == (1, 1)


def test_collector_minus_emitter_with_hierarchical_names():
    lines, _, _ = rewritten()
    assert "let vce = mx(vce, abs(v(outp)-v(xdut.xi.tail)))" in lines
    assert "stale line" not in lines


def test_every_mos_pair_once_and_ground_pairs_kept():
    lines, _, _ = rewritten()
    mos = [line for line in lines if line.startswith("let vmos = mx")]
    # d=tail g=sig s=0 b=0: pairs d-g, d-s, g-s; s-b is one node and is dropped
    assert mos == [
        "let vmos = mx(vmos, abs(v(xdut.xi.tail)-v(sig)))",
        "let vmos = mx(vmos, abs(v(xdut.xi.tail)))",
        "let vmos = mx(vmos, abs(v(sig)))",
    ]


def test_port_count_mismatch_fails():
    subcircuits = probes.read_subcircuits(CASES / "probes_cells")
    deck = "t\nxdut vdd 0 sig broken\n"
    with pytest.raises(probes.NetlistError, match="3 nodes for 4 ports"):
        probes.devices(deck, subcircuits)


def test_unterminated_section_fails():
    subcircuits = probes.read_subcircuits(CASES / "probes_cells")
    deck = "t\nxdut vdd 0 sig outp outer\n* probes begin: hbt\n"
    with pytest.raises(probes.NetlistError, match="no end marker"):
        probes.rewrite(deck, subcircuits)


def test_missing_top_instance_fails():
    subcircuits = probes.read_subcircuits(CASES / "probes_cells")
    with pytest.raises(probes.NetlistError, match="exactly one xdut"):
        probes.rewrite("t\n* probes begin: hbt\n* probes end\n", subcircuits)


def test_nets_below_a_drawn_cell_take_extracted_names():
    subcircuits = probes.read_subcircuits(CASES / "probes_cells")
    drawn = probes.drawn_cells(CASES / "probes_drawn.toml")
    assert drawn == {"outer"}
    text, _, _ = probes.rewrite((CASES / "probes_deck.sp").read_text(), subcircuits, drawn)
    lines = text.splitlines()
    assert "let vce = mx(vce, abs(v(outp)-v(xdut.xi_tail)))" in lines
    assert not any("xdut.xi.tail" in line for line in lines)


def test_garbled_or_missing_configuration_fails():
    with pytest.raises(probes.NetlistError, match="probes_garbled.toml"):
        probes.drawn_cells(CASES / "probes_garbled.toml")
    with pytest.raises(probes.NetlistError, match="no such configuration"):
        probes.drawn_cells(CASES / "no_such.toml")
