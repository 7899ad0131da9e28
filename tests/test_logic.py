from pathlib import Path

import pytest

from measure import logic

CASES = Path(__file__).parent / "cases" / "logic"


def case(name):
    return (CASES / name).read_text()


def test_known_bench_log():
    found, listed = logic.parse_bench(case("bench_pass.log"))
    assert found == {"failures": 0, "checks": 2263}
    assert listed == []


def test_failures_come_through():
    found, listed = logic.parse_bench(case("bench_failures.log"))
    assert found == {"failures": 9, "checks": 2263}
    assert listed[0] == "check failed: ITEST absent, ideal model: code 63, not 0"
    assert len(listed) == 9


def test_known_reset_logs():
    assert logic.parse_reset(case("reset_pass.log")) == ({"reset_unknowns": 0, "reset_checks": 60}, [])
    found, listed = logic.parse_reset(case("reset_unknowns.log"))
    assert found == {"reset_unknowns": 167, "reset_checks": 60}
    assert len(listed) == 17


@pytest.mark.parametrize("name, message", [
    ("bench_missing.log", "no summary line for failures"),
    ("bench_twice.log", "printed 2 times"),
    ("bench_garbled.log", "not a whole number"),
    ("bench_fatal.log", "Icarus reported"),
])
def test_bad_bench_logs_fail(name, message):
    with pytest.raises(logic.MeasureError, match=message):
        logic.parse_bench(case(name))


@pytest.mark.parametrize("text, message", [
    ("failures = 0\nchecks = 0\n", "no checks"),
    ("failures = x\nchecks = 12\n", "not a whole number"),
    ("failures = -1\nchecks = 12\n", "not a whole number"),
    ("failures =\nchecks = 12\n", "not a whole number"),
    ("failures = 2\nchecks = 12\n", "2 failures counted but 0"),
    ("check failed: TRIM 3: DONE high with SEARCH low\nfailures = 0\nchecks = 12\n", "0 failures counted but 1"),
    ("failures = 13\nchecks = 12\n", "of only 12"),
    ("bench.sv:4: error: Unable to bind wire\nfailures = 0\nchecks = 12\n", "Icarus reported"),
])
def test_inconsistent_bench_text_fails(text, message):
    with pytest.raises(logic.MeasureError, match=message):
        logic.parse_bench(text)


def test_bad_reset_logs_fail():
    with pytest.raises(logic.MeasureError, match="Icarus reported"):
        logic.parse_reset(case("reset_error.log"))
    with pytest.raises(logic.MeasureError, match="no summary line for reset_unknowns"):
        logic.parse_reset(case("bench_pass.log"))
    with pytest.raises(logic.MeasureError, match="another number"):
        logic.parse_reset(case("reset_unknowns.log").replace("reset_unknowns = 167", "reset_unknowns = 160"))
    with pytest.raises(logic.MeasureError, match="no checks"):
        logic.parse_reset("reset_unknowns = 0\nreset_checks = 0\n")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.MeasureError, match="iverilog is not on PATH"):
        logic.run(tmp_path, "probe", [])


def test_compile_failure_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken;\n    initial begin x = ; end\nendmodule\n")
    with pytest.raises(logic.MeasureError, match="iverilog failed"):
        logic.run(tmp_path, "broken", [source])


def test_run_error_and_fatal(tmp_path):
    source = tmp_path / "flagged.sv"
    source.write_text('module flagged;\n    initial begin\n        $error("flagged");\n'
                      '        $display("failures = 0");\n        $display("checks = 1");\n    end\nendmodule\n')
    text = logic.run(tmp_path, "flagged", [source])
    with pytest.raises(logic.MeasureError, match="Icarus reported"):
        logic.parse_bench(text)
    source.write_text('module flagged;\n    initial $fatal(1, "stopped");\nendmodule\n')
    with pytest.raises(logic.MeasureError, match="vvp failed.*stopped"):
        logic.run(tmp_path, "flagged", [source])


@pytest.mark.parametrize("value", [None, ""])
def test_run_folder_must_be_set(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", value)
    assert logic.main() == 2
