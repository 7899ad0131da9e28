from pathlib import Path

import pytest

from measure import startup

CASES = Path(__file__).parent / "cases" / "startup"
BENCH = """    if $offset <> 0
      alter @m.xcore.xota.xmi1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $offset
      alter @m.xcore.xota.xmi2.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0
    end
"""


def test_schematic_pair_is_the_two_named_devices():
    devices = startup.pair_devices((CASES / "schematic.spice").read_text())
    assert devices == {"first": ["xota.xmi1"], "second": ["xota.xmi2"]}


def test_extracted_fingers_sorted_by_gate_net():
    devices = startup.pair_devices((CASES / "extracted.spice").read_text())
    assert devices == {"first": ["x63", "x76"], "second": ["x11", "x30"]}


def test_every_finger_gets_its_side_shift():
    devices = {"first": ["x63", "x76"], "second": ["x11", "x30"]}
    text = startup.with_pair(BENCH, devices)
    assert "@m.xcore.x63.msky130_fd_pr__pfet_01v8_lvt[delvto] = $offset" in text
    assert "@m.xcore.x76.msky130_fd_pr__pfet_01v8_lvt[delvto] = $offset" in text
    assert "@m.xcore.x11.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0" in text
    assert "@m.xcore.x30.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0" in text
    assert "xmi1" not in text and "xmi2" not in text
    assert text.count("alter") == 4


def test_uneven_pair_and_missing_core_fail():
    with pytest.raises(startup.MeasureError, match="pair not found"):
        startup.pair_devices((CASES / "lopsided.spice").read_text())
    with pytest.raises(startup.MeasureError, match="no subcircuit"):
        startup.pair_devices(".subckt other a b\n.ends\n")


def test_bench_without_pair_alters_fails():
    with pytest.raises(startup.MeasureError):
        startup.with_pair("tran 1n 1u\n", {"first": ["x1"], "second": ["x2"]})


def test_fingers_found_without_net_names():
    text = (CASES / "extracted.spice").read_text().replace(" vb ", " net_2 ").replace(" va ", " net_1 ")
    devices = startup.pair_devices(text)
    assert sorted(devices["first"] + devices["second"]) == ["x11", "x30", "x63", "x76"]
    assert sorted([devices["first"], devices["second"]]) == [["x11", "x30"], ["x63", "x76"]]
