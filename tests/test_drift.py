from pathlib import Path

import pytest

from measure import drift

CASES = Path(__file__).parent / "cases" / "drift"
POINTS = [(t, v) for t in drift.TEMPERATURES for v in drift.SUPPLIES]


def held_text(values):
    return "\n".join(f"held {t:g} {v:.2f} {current}" for (t, v), current in values.items())


def flat(**changes):
    values = dict.fromkeys(POINTS, 1.0)
    for key, current in changes.items():
        temperature, supply = key.split("_")
        values[(float(temperature), float(supply) / 100)] = current
    return values


def test_known_log():
    held = drift.parse_held((CASES / "held_tt.log").read_text())
    result = drift.figures(held)
    assert result["drift_pct"] == pytest.approx(3.1)
    assert result["supply_share_pct"] == pytest.approx(1.6)
    assert result["temp_share_pct"] == pytest.approx(4.4)
    assert result["held_points"] == 9


@pytest.mark.parametrize("low, high, worst", [(0.95, 1.03, 5.0), (0.97, 1.04, 4.0)])
def test_worst_deviation_either_sign(low, high, worst):
    held = drift.parse_held(held_text(flat(**{"0_162": low, "70_198": high})))
    assert drift.figures(held)["drift_pct"] == pytest.approx(worst)


@pytest.mark.parametrize("first, second", [(1.02, 1.01), (1.01, 1.02)])
def test_shares_pick_the_largest_spread(first, second):
    held = drift.parse_held(held_text(flat(**{"0_198": first, "70_198": second})))
    result = drift.figures(held)
    assert result["supply_share_pct"] == pytest.approx(2.0)
    assert result["temp_share_pct"] == pytest.approx(2.0)


def test_missing_point_fails():
    values = flat()
    del values[(27.0, 1.8)]
    with pytest.raises(drift.MeasureError, match="no held current"):
        drift.parse_held(held_text(values))


def test_garbled_line_fails():
    with pytest.raises(drift.MeasureError, match="unreadable"):
        drift.parse_held(held_text(flat()) + "\nheld 27 1.80 nan")


def test_zero_state_fails():
    with pytest.raises(drift.MeasureError, match="below half"):
        drift.parse_held(held_text(flat(**{"27_180": 1e-3})))


def test_code_parsing():
    assert drift.parse_code("imaster_ua = 0.99\ncode = 2.7000000000e+01\n") == 27
    for text in ("", "code = 27\ncode = 28\n", "code = 27.5\n", "code = 64\n"):
        with pytest.raises(drift.MeasureError):
            drift.parse_code(text)


def test_expand_reads_includes_and_root(tmp_path):
    (tmp_path / "inner.spice").write_text("r1 a b 1k\n.include $ROOT/deep.inc\n")
    (tmp_path / "deep.inc").write_text("c1 a 0 1p\n")
    (tmp_path / "top.sp").write_text("title line\n.include inner.spice\nv1 a 0 1\n.end\n")
    text = drift.expand(tmp_path / "top.sp", tmp_path)
    assert [line for line in text.split("\n") if line] == ["r1 a b 1k", "c1 a 0 1p", "v1 a 0 1"]


def test_expand_fails_on_missing_or_looping_files(tmp_path):
    (tmp_path / "loop.inc").write_text(".include loop.inc\n")
    with pytest.raises(drift.MeasureError, match="includes itself"):
        drift.expand(tmp_path / "loop.inc", tmp_path)
    with pytest.raises(drift.MeasureError, match="no file"):
        drift.expand(tmp_path / "absent.sp", tmp_path)
