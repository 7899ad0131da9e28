from pathlib import Path

import numpy as np
import pytest

from measure import dac_linearity

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def equal_units(value=1.0):
    return [[value] * 2 ** bit for bit in range(6)]


def with_unit(bit, index, value):
    units = equal_units()
    units[bit][index] = value
    return units


def test_equal_units_are_linear():
    dnl, inl = dac_linearity.linearity(equal_units(1e-7))
    assert np.max(np.abs(dnl)) < 1e-12
    assert np.max(np.abs(inl)) < 1e-12


def test_bits_are_weighted_in_order():
    units = [[bit + 1.0] * 2 ** bit for bit in range(6)]
    current = dac_linearity.transfer(units)
    assert current[0] == 0
    assert current[1] == 1
    assert current[5] == 1 * 1 + 4 * 3
    assert current[32] == 32 * 6
    assert current[63] == sum(2 ** bit * (bit + 1) for bit in range(6))


def test_low_msb_unit_gives_negative_step_at_32():
    dnl, inl = dac_linearity.linearity(with_unit(5, 7, 0.9))
    lsb = 62.9 / 63
    assert dnl[31] == pytest.approx(0.9 / lsb - 1, abs=1e-9)
    assert dnl[31] == pytest.approx(-0.0985691574, abs=1e-9)
    assert dnl[0] == pytest.approx(1 / lsb - 1, abs=1e-9)
    assert dac_linearity.worst(dnl) == pytest.approx(-0.0985691574, abs=1e-9)
    assert inl[31] == pytest.approx(31 / lsb - 31, abs=1e-9)
    assert inl[63] == pytest.approx(0, abs=1e-12)


def test_high_msb_unit_gives_positive_step_at_32():
    dnl, _ = dac_linearity.linearity(with_unit(5, 0, 1.1))
    assert dac_linearity.worst(dnl) == pytest.approx(1.1 * 63 / 63.1 - 1, abs=1e-9)
    assert dac_linearity.worst(dnl) > 0


@pytest.mark.parametrize("order", [("cc", "ota", "fb"), ("fb", "cc", "ota"), ("ota", "fb", "cc")])
def test_each_dac_keeps_its_own_figure(order):
    bad, fair, good = order
    units = {bad: with_unit(5, 3, 0.8), fair: with_unit(4, 0, 0.95), good: equal_units()}
    values = dac_linearity.figures(units)
    assert values[f"dnl_{bad}_lsb"] == pytest.approx(1 - 0.8 * 63 / 62.8, abs=1e-9)
    # a low bit 4 makes the 31 to 32 step wider than the 15 to 16 step is narrow
    assert values[f"dnl_{fair}_lsb"] == pytest.approx(1.05 * 63 / 62.95 - 1, abs=1e-9)
    assert values[f"dnl_{good}_lsb"] < 1e-12
    assert values[f"dnl_{bad}_lsb"] > values[f"dnl_{fair}_lsb"] > values[f"dnl_{good}_lsb"]


def test_recorded_sample_parses_to_its_figures():
    units = dac_linearity.parse_units((CASES / "dac_units_tt_sample10.log").read_text())
    assert all(len(units[dac][bit]) == 2 ** bit for dac in dac_linearity.DACS for bit in range(6))
    assert units["cc"][0][0] == pytest.approx(9.9536166292e-08, rel=1e-12)
    values = dac_linearity.figures(units)
    assert values["dnl_cc_lsb"] == pytest.approx(0.177922, abs=2e-6)
    assert values["dnl_ota_lsb"] == pytest.approx(0.294824, abs=2e-6)
    assert values["dnl_fb_lsb"] == pytest.approx(0.160359, abs=2e-6)


@pytest.mark.parametrize("case", ["dac_units_missing.log", "dac_units_garbled.log"])
def test_bad_output_fails(case):
    with pytest.raises(dac_linearity.MeasureError):
        dac_linearity.parse_units((CASES / case).read_text())


def test_empty_output_fails():
    with pytest.raises(dac_linearity.MeasureError):
        dac_linearity.parse_units("")


def test_wrong_unit_count_fails():
    units = equal_units()
    units[3].pop()
    with pytest.raises(dac_linearity.MeasureError):
        dac_linearity.transfer(units)


def test_dead_dac_fails():
    with pytest.raises(dac_linearity.MeasureError):
        dac_linearity.linearity(equal_units(0.0))


def test_failed_simulation_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent_cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.chdir(ROOT)
    assert dac_linearity.main() != 0
    assert "dnl_" not in capsys.readouterr().out


def test_missing_environment_exits_nonzero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dac_linearity.main() != 0
    assert "dnl_" not in capsys.readouterr().out
