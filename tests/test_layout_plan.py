import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))
import bgr_core  # noqa: E402
import draw  # noqa: E402

SCHEMATIC = [str(Path(__file__).parent.parent / "spice" / name) for name in ("bgr_core.spice", "ota.spice", "startup.spice")]


def test_take_pops_a_device_of_the_schematic():
    devices = {"XMA1": {"w": 20.0}, "XMB1": {"w": 20.0}}
    assert draw.take(devices, "XMA1") == {"w": 20.0}
    assert list(devices) == ["XMB1"]


def test_take_stops_on_a_name_the_schematic_does_not_hold():
    with pytest.raises(SystemExit, match="XMA9"):
        draw.take({"XMA1": {}}, "XMA9")


def test_bgr_core_plan_names_only_schematic_devices():
    devices = draw.flatten(draw.read_subckts(SCHEMATIC), "bgr_core")
    rows = bgr_core.mos_rows(dict(devices))
    assert sum(len(row) for _, row in rows) > 0


def test_misspelt_plan_name_stops_the_script(monkeypatch):
    devices = draw.flatten(draw.read_subckts(SCHEMATIC), "bgr_core")
    plan = [(group, list(row)) for group, row in bgr_core.MOS_ROWS]
    plan[-1][1][-1] = "xstart.XMK55"
    monkeypatch.setattr(bgr_core, "MOS_ROWS", plan)
    with pytest.raises(SystemExit, match="xstart.XMK55"):
        bgr_core.mos_rows(dict(devices))
