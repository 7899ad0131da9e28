from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from doc import plots

CASES = Path(__file__).resolve().parent / "cases" / "plots"
BROKEN = CASES / "broken"
RUN = CASES / "run"


def every_folder(out):
    return ["--signoff", str(RUN), "--datasheet", str(CASES / "datasheet"), "--mismatch", str(CASES / "mismatch"),
            "--samples", "2", "--out", str(out)]


# trim sweep

def test_sweep_known_codes():
    run, label = plots.corner_run(RUN / "trim_sweep", "tt")
    assert run.name == "tt_sample_2" and label == "mismatch sample 2"
    master, copy = plots.sweep_lines((run / "run.log").read_text(), run)
    assert master.shape == copy.shape == (64,)
    assert master[25] == pytest.approx(1.0, rel=1e-5)
    assert master[0] == pytest.approx(115 / 140, rel=1e-5)
    assert master[63] == pytest.approx(178 / 140, rel=1e-5)
    assert copy[0] == pytest.approx(114.125 / 140, rel=1e-5)
    assert np.all(np.diff(master) > 0)


def test_nominal_run_comes_before_samples(tmp_path):
    for name in ("tt_sample_1", "tt"):
        (tmp_path / name).mkdir()
    assert plots.corner_run(tmp_path, "tt") == (tmp_path / "tt", "nominal")


def test_no_run_at_the_corner_fails():
    with pytest.raises(plots.PlotError, match="no run at ff_hot"):
        plots.corner_run(RUN / "trim_sweep", "ff_hot")


def test_sweep_missing_code_fails():
    with pytest.raises(plots.PlotError, match=r"codes \[40\] missing"):
        plots.sweep_lines((BROKEN / "sweep_missing_code.log").read_text(), "case")


def test_sweep_garbled_line_fails():
    with pytest.raises(plots.PlotError, match="garbled line 'sweep 12"):
        plots.sweep_lines((BROKEN / "sweep_garbled.log").read_text(), "case")


def test_sweep_without_lines_fails():
    with pytest.raises(plots.PlotError, match="no 'sweep' lines"):
        plots.sweep_lines("untrimmed_ua = 0.97\n", "case")


def test_code_printed_twice_fails():
    with pytest.raises(plots.PlotError, match="code 3 printed twice"):
        plots.by_code([(code, 1.0) for code in range(64)] + [(3, 2.0)], "case")


# dac

def test_dac_known_codes_and_dnl():
    text = (RUN / "dac" / "tt" / "run.log").read_text()
    current = plots.dac_lines(text, "cc", "case")
    assert current[10] == pytest.approx(1.0001)
    assert current[63] == pytest.approx(6.3501)
    assert plots.dac_lines(text, "ota", "case")[10] == pytest.approx(2.0001)
    steps = plots.dnl(current)
    assert steps.shape == (63,)
    lsb = 6.35 / 63
    assert steps[31] == pytest.approx(0.15 / lsb - 1, abs=1e-4)
    assert steps[0] == pytest.approx(0.1 / lsb - 1, abs=1e-4)


@pytest.mark.parametrize("offset", [+0.03, -0.03])
def test_dnl_sign_follows_the_step(offset):
    current = 0.1 * np.arange(64)
    current[20:] += offset
    steps = plots.dnl(current)
    assert np.sign(steps[19]) == np.sign(offset)
    assert abs(steps[19]) > 10 * abs(steps[18])


def test_dac_falling_ramp_fails():
    with pytest.raises(plots.PlotError, match="not positive"):
        plots.dnl(0.1 * np.arange(64)[::-1])


def test_dac_missing_code_fails():
    with pytest.raises(plots.PlotError, match=r"codes \[63\] missing"):
        plots.dac_lines((BROKEN / "dac_missing_code.log").read_text(), "cc", "case")


def test_dac_garbled_value_fails():
    with pytest.raises(plots.PlotError, match="unreadable value '6.2e-0x'"):
        plots.dac_lines((BROKEN / "dac_garbled.log").read_text(), "cc", "case")


# model bench

def test_model_known_points_in_either_order():
    for corner, code, error in (("tt", 28, 0.12), ("ff_hot", 12, 0.25)):
        found, error_pct, table = plots.model_lines((RUN / "model" / corner / "command.log").read_text(), "case")
        assert (found, error_pct) == (code, error)
        assert list(table[:, 0]) == list(range(0, 71, 10))
    assert table[0, 1] == pytest.approx(1.01 - 0.0027)
    assert table[-1, 2] == pytest.approx(1.01 + 0.00516)


@pytest.mark.parametrize("case, message", [("model_missing_point.log", "expected"),
                                           ("model_garbled.log", "unreadable value '\\*\\*\\*'"),
                                           ("model_no_code.log", "no code")])
def test_model_broken_fails(case, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.model_lines((BROKEN / case).read_text(), "case")


# mismatch samples

def test_untrimmed_known_samples():
    values = plots.untrimmed_samples(CASES / "mismatch" / "untrimmed", plots.CORNERS, 2)
    assert list(values["tt"]) == [0.98, 1.00]
    assert list(values["ff_hot"]) == [1.10, 1.12]


def test_untrimmed_short_run_fails():
    with pytest.raises(plots.PlotError, match="2 samples at tt, expected 30"):
        plots.untrimmed_samples(CASES / "mismatch" / "untrimmed", plots.CORNERS, 30)


def test_untrimmed_missing_figure_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_1" / "run.log").write_text("untrimmed = 0.98\n")
    with pytest.raises(plots.PlotError, match="no untrimmed_ua"):
        plots.untrimmed_samples(tmp_path, ["tt"], 1)


# netlists and wrdata files

def test_netlist_from_cells():
    assert plots.netlist(RUN / "dac" / "tt") == "schematic"
    assert plots.netlist(RUN / "trim_sweep" / "tt_sample_2") == "extracted bgr_core, other blocks schematic"


def test_netlist_without_cells_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="cells.spice: missing"):
        plots.netlist(tmp_path)


def test_wrdata_known_table():
    table = plots.wrdata(CASES / "datasheet" / "datasheet_loop" / "tt" / "loop.txt", ("frequency", "gain_db", "phase_deg"))
    assert len(table["frequency"]) == 81
    assert table["gain_db"][40] == pytest.approx(0.0, abs=1e-9)
    assert table["frequency"][40] == pytest.approx(1e4)


@pytest.mark.parametrize("case, message", [("startup_short_row.txt", "line 21 has 2 columns"),
                                           ("startup_columns.txt", "expected"),
                                           ("absent.txt", "missing")])
def test_wrdata_broken_fails(case, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.wrdata(BROKEN / case, ("time", "supply_v", "master_ua"))


# whole script

def test_main_writes_every_plot(tmp_path, capsys):
    assert plots.main(every_folder(tmp_path)) == 0
    for name in plots.PLOTS:
        path = tmp_path / f"datasheet_{name}.png"
        assert path.stat().st_size < plots.MAX_BYTES
        with Image.open(path) as image:
            assert image.size == (640, 400)
            assert image.text["Software"] == plots.SOFTWARE
            assert "schematic" in image.text["Description"]
    out = capsys.readouterr().out
    assert "mismatch sample 2" in out and "Lines: real-number model" in out


def test_main_missing_folder_writes_nothing(tmp_path, capsys):
    arguments = every_folder(tmp_path) + ["--model", str(CASES / "absent")]
    assert plots.main(arguments) == 1
    assert "absent: no such folder" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_main_incomplete_sweep_fails(tmp_path):
    bench = tmp_path / "trim_sweep" / "tt"
    bench.mkdir(parents=True)
    (bench / "run.log").write_text((BROKEN / "sweep_missing_code.log").read_text())
    (bench / "cells.spice").write_text((RUN / "trim_sweep" / "tt_sample_2" / "cells.spice").read_text())
    out = tmp_path / "out"
    out.mkdir()
    assert plots.main(every_folder(out) + ["--trim-sweep", str(tmp_path / "trim_sweep"), "--plots", "trim_transfer"]) == 1
    assert not list(out.iterdir())
