from pathlib import Path

import pytest

from measure import probed
from measure.probes import map_probes
from measure.spice_runs import MeasureError

CASES = Path(__file__).parent / "cases" / "probes"
BENCH = (CASES / "bench.sp").read_text()


def mapped(netlist="cells.spice"):
    return map_probes(BENCH, (CASES / netlist).read_text(), CASES).split("\n")


def test_split_device_sums_its_fingers():
    lines = mapped()
    both = next(line for line in lines if line.startswith("let both"))
    assert both == ("let both = (@m.xamp.x3.msky130_fd_pr__nfet_01v8[id] + @m.xamp.x7.msky130_fd_pr__nfet_01v8[id]) / 2")


def test_save_lists_every_finger_and_keeps_schematic_cells():
    save = next(line for line in mapped() if line.startswith("save"))
    assert save.split()[1:] == ["@m.xamp.x3.msky130_fd_pr__nfet_01v8[id]", "@m.xamp.x7.msky130_fd_pr__nfet_01v8[id]",
                                "@m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]"]


def test_alter_repeats_for_each_finger():
    alters = [line for line in mapped() if line.startswith("alter")]
    assert alters == ["alter @m.xamp.x3.msky130_fd_pr__nfet_01v8[delvto] = 1m",
                      "alter @m.xamp.x7.msky130_fd_pr__nfet_01v8[delvto] = 1m"]


def test_nested_device_found_by_its_inner_net():
    unit = next(line for line in mapped() if line.startswith("let unit"))
    assert unit == "let unit = @m.xamp.x6.msky130_fd_pr__nfet_01v8[id]"
    load = next(line for line in mapped() if line.startswith("let load"))
    assert load == "let load = @m.xamp.x0.msky130_fd_pr__pfet_01v8[gm]"


def test_lost_finger_fails():
    with pytest.raises(MeasureError, match="4.0 um wide"):
        mapped("cells_finger_lost.spice")


def test_garbled_size_fails():
    with pytest.raises(MeasureError, match="unreadable size"):
        mapped("cells_garbled.spice")


def test_missing_schematic_device_fails():
    body = BENCH.replace("xu1.xn", "xu1.xq")
    with pytest.raises(MeasureError, match="instances xq"):
        map_probes(body, (CASES / "cells.spice").read_text(), CASES)


def test_runner_needs_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert probed.main(["macro"]) == 2
    assert probed.main([]) == 2


def test_runner_fails_on_a_missing_bench(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert probed.main(["no_such_bench"]) == 1


def test_positional_inner_nets_give_each_probe_its_own_device():
    body = (CASES / "bench_positional.sp").read_text()
    lines = map_probes(body, (CASES / "cells_positional.spice").read_text(), CASES).split("\n")
    found = {line.split()[1]: line.split("=", 1)[1].strip() for line in lines if line.startswith("let")}
    assert found == {"a": "@m.xr1.x1.msky130_fd_pr__nfet_01v8[id]", "b": "@m.xr1.x3.msky130_fd_pr__nfet_01v8[id]",
                     "c": "@m.xr2.x1.msky130_fd_pr__nfet_01v8[id]", "d": "@m.xr1.x1.msky130_fd_pr__nfet_01v8[id]"}


def test_positional_devices_run_out():
    body = (CASES / "bench_positional.sp").read_text().replace("xr2.xu0", "xr1.xu1").replace(
        "let d = @m.xr1.xu0", "let d = @m.xr1.xu2")
    with pytest.raises(MeasureError):
        map_probes(body, (CASES / "cells_positional.spice").read_text(), CASES)
