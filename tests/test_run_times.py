from pathlib import Path

import pytest

from measure import run_times

CASES = Path(__file__).parent / "cases"


def test_sums_each_log_and_keeps_runs_apart():
    times = run_times.collect(CASES / "run_times")
    assert times == {
        "spec/macro/tt": pytest.approx(95.25),
        "spec/dac/ss_cold": pytest.approx(4.0),
        "spec/startup/ff_hot": None,
        "faults/planted/run/spec/comparator/tt": pytest.approx(2.0),
        "spec/flow/tt": pytest.approx(80.0),
    }
    assert run_times.collect(CASES / "run_times", ("tool",))["spec/flow/tt"] == pytest.approx(80.0)
    assert run_times.collect(CASES / "run_times", ("tool",))["spec/macro/tt"] == 0


def test_longest_run_first_and_unfinished_listed(capsys):
    assert run_times.main([str(CASES / "run_times")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].endswith("spec/macro/tt")
    assert lines[1].endswith("spec/flow/tt")
    assert lines[2].endswith("spec/dac/ss_cold")
    assert lines[3].endswith("faults/planted/run/spec/comparator/tt")
    assert "unfinished  spec/startup/ff_hot" in lines[4]
    assert "unfinished = 1" in lines
    assert "runs = 5" in lines
    assert "total_s = 181.2" in lines
    assert "tool_s = 80.0" in lines
    assert lines[-1].startswith("longest_s = 95.2")


def test_garbled_time_fails(capsys):
    assert run_times.main([str(CASES / "run_times_garbled")]) == 1
    assert "unreadable line" in capsys.readouterr().err


def test_ended_run_without_time_fails(capsys):
    assert run_times.main([str(CASES / "run_times_no_time")]) == 1
    assert "no 'Total analysis time' line" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path):
    with pytest.raises(run_times.MissingTime):
        run_times.collect(tmp_path / "absent")
    with pytest.raises(run_times.MissingTime):
        run_times.collect(tmp_path)
