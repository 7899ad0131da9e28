from pathlib import Path

import pytest

from measure import area

CASES = Path(__file__).parent / "cases" / "area"


def cell(folder):
    return area.subcircuits(area.read_lines(CASES / folder / "cell.spice"))


def test_known_netlist_sums_children_and_kinds():
    total = area.area("cell", cell("good"))
    assert total["gate"] == pytest.approx(6 + 4 * 4)
    assert total["mim"] == pytest.approx(200)
    assert total["resistor"] == pytest.approx(35)
    assert total["pnp"] == 1
    assert total["devices"] == 8


def test_repeated_instance_counts_twice():
    cells = cell("good")
    once = area.area("pair", cells)["gate"]
    cells["cell"] = [line for line in cells["cell"] if not line.startswith("xu2")]
    assert area.area("cell", cells)["gate"] == pytest.approx(6 + once)


def test_garbled_width_fails():
    with pytest.raises(area.NetlistError, match="w="):
        area.area("cell", cell("garbled"))


def test_missing_file_and_subcircuit_fail(tmp_path):
    with pytest.raises(area.NetlistError):
        area.read_lines(tmp_path / "absent.spice")
    with pytest.raises(area.NetlistError, match="no subcircuit"):
        area.area("absent", cell("good"))


def test_multiplier_on_own_subcircuit_fails():
    cells = cell("good")
    cells["cell"].append("xu3 a b VSS pair m=2")
    with pytest.raises(area.NetlistError, match="m="):
        area.area("cell", cells)
