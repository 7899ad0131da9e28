import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "doc"))
import figures_table  # noqa: E402

CASES = Path(__file__).parent / "cases" / "figures_table"
ROOT = Path(__file__).parent.parent


def lines(schematic=CASES / "schematic", extracted=CASES / "extracted"):
    limits = figures_table.read_limits(ROOT)
    text = figures_table.table(limits, figures_table.read_values(schematic / "values.csv"),
                               figures_table.read_values(extracted / "values.csv"),
                               figures_table.read_model(extracted / "model"))
    return {tuple(cell.strip() for cell in line.split("|")[1:4]): line for line in text.splitlines()[2:]}


def cells(line):
    return [cell.strip() for cell in line.split("|")[1:-1]]


def test_known_table():
    table = lines()
    assert cells(table[("function_typical", "-1.5 to 1.5 %", "tt")])[3:] == ["-0.046", "-0.1", "-0.05"]
    assert cells(table[("trim_step", "1 or less %", "tt")])[3:] == ["0.881", "0.8 to 0.9", "0.75 to 0.85"]
    assert ("trim_step", "1 or less %", "ss_cold") not in table
    assert cells(table[("itest_pair_offset", "-0.4 to 0.4 %", "tt")])[3:] == ["", "", "-0.26 to 0.21"]
    assert not any(key[2] == "ff_hot" for key in table)


def test_summary_spans_the_corners():
    limits = figures_table.read_limits(ROOT)
    text = figures_table.summary(limits, figures_table.read_values(CASES / "schematic" / "values.csv"),
                                 figures_table.read_values(CASES / "extracted" / "values.csv"),
                                 figures_table.read_model(CASES / "extracted" / "model"))
    rows = {cells(line)[0]: cells(line) for line in text.splitlines()[2:]}
    assert rows["trim_step"][2:] == ["0.881", "0.8 to 0.9", "0.75 to 0.85"]
    assert rows["function_typical"][2:] == ["-0.046", "-0.1", "-0.05"]


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(figures_table.TableError, match="no spec table"):
        figures_table.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value\nfunction_typical,tt,abc\n")
    with pytest.raises(figures_table.TableError, match="value"):
        figures_table.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value\nfunction_typical,fast_hot,1\n")
    with pytest.raises(figures_table.TableError, match="unknown corner"):
        figures_table.read_values(tmp_path / "values.csv")
    shutil.copytree(CASES / "extracted" / "model", tmp_path / "model")
    log = tmp_path / "model" / "ff_hot" / "command.log"
    log.write_text(log.read_text().replace("model_range_high", "range_high"))
    with pytest.raises(figures_table.TableError, match="model_range_high"):
        figures_table.read_model(tmp_path / "model")
    (tmp_path / "values.csv").write_text("row,where,value\nno_such_row,tt,1\n")
    with pytest.raises(figures_table.TableError, match="no configuration"):
        figures_table.table(figures_table.read_limits(ROOT), {}, figures_table.read_values(tmp_path / "values.csv"),
                            figures_table.read_model(CASES / "extracted" / "model"))


def test_no_schematic_run_drops_its_column():
    limits = figures_table.read_limits(ROOT)
    text = figures_table.table(limits, {}, figures_table.read_values(CASES / "extracted" / "values.csv"),
                               figures_table.read_model(CASES / "extracted" / "model"))
    header, *rows = text.splitlines()
    assert cells(header) == ["Row", "Limit", "Corner", "Model", "Extracted"]
    typical = next(cells(line) for line in rows[1:] if cells(line)[:3] == ["function_typical", "-1.5 to 1.5 %", "tt"])
    assert typical[3:] == ["-0.046", "-0.05"]
