from pathlib import Path

import pytest

from measure import mismatch

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"


def test_known_spread():
    found = mismatch.samples(CASES / "known", "untrimmed_ua", ["tt"])
    assert found == {"tt": {70001: 1.1, 70002: 0.9, 70003: 1.0}}
    mean, sigma_pct, lowest, highest = mismatch.spread(found["tt"])
    assert mean == pytest.approx(1.0)
    assert sigma_pct == pytest.approx(10.0)
    assert lowest == (70002, 0.9)
    assert highest == (70001, 1.1)


def test_sigma_is_relative_to_the_mean():
    _, sigma_pct, _, _ = mismatch.spread({1: 2.2, 2: 1.8, 3: 2.0})
    assert sigma_pct == pytest.approx(10.0)


@pytest.mark.parametrize("values", [{1: 0.8, 2: 1.3, 3: 1.0}, {1: 1.3, 2: 0.8, 3: 1.0}])
def test_extremes_in_either_order(values):
    _, _, lowest, highest = mismatch.spread(values)
    assert lowest[1] == 0.8 and values[lowest[0]] == 0.8
    assert highest[1] == 1.3 and values[highest[0]] == 1.3


def test_outside_window_counts_both_sides():
    assert mismatch.outside({1: 0.79, 2: 1.0, 3: 1.21, 4: 1.20}) == 2


def test_report_rejects_a_short_run():
    found = mismatch.samples(CASES / "known", "untrimmed_ua", ["tt"])
    with pytest.raises(mismatch.MeasureError, match="3 samples, expected 30"):
        mismatch.report(found, 30)


def test_single_sample_fails():
    with pytest.raises(mismatch.MeasureError):
        mismatch.spread({1: 1.0})


def test_garbled_value_fails():
    with pytest.raises(mismatch.MeasureError, match="unreadable"):
        mismatch.samples(CASES / "garbled", "untrimmed_ua", ["tt"])
    assert mismatch.main([str(CASES / "garbled"), "--corners", "tt", "--samples", "2"]) == 1


def test_missing_figure_fails():
    with pytest.raises(mismatch.MeasureError, match="no untrimmed_ua"):
        mismatch.samples(CASES / "missing", "untrimmed_ua", ["tt"])
    assert mismatch.main([str(CASES / "missing"), "--corners", "tt", "--samples", "2"]) == 1


def test_missing_folder_fails():
    assert mismatch.main([str(CASES / "absent"), "--corners", "tt"]) == 1


def test_sensitivity_table():
    table = mismatch.sensitivities(CASES / "sensitivity", ["tt"])
    assert table == {"tt": {"pair_plus": 1.0625, "pair_minus": -1.0642, "mirror_b": -1.1877}}
    with pytest.raises(mismatch.MeasureError, match="missing"):
        mismatch.sensitivities(CASES / "sensitivity", ["tt", "ss_cold"])


def test_main_prints_each_corner(capsys):
    assert mismatch.main([str(CASES / "known"), "--corners", "tt", "--samples", "3",
                          "--sensitivity", str(CASES / "sensitivity")]) == 0
    out = capsys.readouterr().out
    assert "10.00" in out
    assert "0.9000 (70002)" in out and "1.1000 (70001)" in out
    assert "mirror_b" in out
