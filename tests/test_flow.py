import re
from pathlib import Path

import pytest

from measure import flow

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def with_slacks(setup, hold):
    text = re.sub(r"(?m)^worst slack max .*$", f"worst slack max {setup}", case("timing_fast.log"))
    return re.sub(r"(?m)^worst slack min .*$", f"worst slack min {hold}", text)


# routing violations

def test_clean_route():
    route_log = case("route_clean.log")
    assert flow.parse_drc(case("drc_clean.rpt"), route_log) == 0
    assert flow.parse_antennas(case("antennas_clean.log"), route_log) == 0


def test_route_with_violations():
    route_log = case("route_two.log")
    assert flow.parse_drc(case("drc_two.rpt"), route_log) == 2
    assert flow.parse_antennas(case("antennas_two.log"), route_log) == 2


def test_report_and_log_must_agree():
    with pytest.raises(flow.MeasureError, match="route log 0"):
        flow.parse_drc(case("drc_two.rpt"), case("route_clean.log"))
    with pytest.raises(flow.MeasureError, match="route log 2"):
        flow.parse_drc(case("drc_clean.rpt"), case("route_two.log"))
    with pytest.raises(flow.MeasureError, match="route log 0"):
        flow.parse_antennas(case("antennas_two.log"), case("route_clean.log"))


def test_unfinished_route_fails():
    unfinished = case("route_clean.log").replace("Complete detail routing", "")
    with pytest.raises(flow.MeasureError, match="did not complete"):
        flow.parse_drc(case("drc_clean.rpt"), unfinished)
    no_antenna_check = re.sub(r"(?m)^.*net violations.*$", "", case("route_clean.log"))
    with pytest.raises(flow.MeasureError, match="no antenna count"):
        flow.parse_antennas(case("antennas_clean.log"), no_antenna_check)


def test_garbled_reports_fail():
    with pytest.raises(flow.MeasureError, match="unreadable DRC"):
        flow.parse_drc(case("drc_two.rpt") + "Segmentation fault\n", case("route_two.log"))
    with pytest.raises(flow.MeasureError, match="unreadable DRC"):
        flow.parse_drc("\tsrcs: net:_031_\n", case("route_clean.log"))
    truncated = case("antennas_two.log").replace("Partial area ratio:    0.34", "Partial area ra", 1)
    with pytest.raises(flow.MeasureError, match="unreadable antenna"):
        flow.parse_antennas(truncated, case("route_two.log"))
    with pytest.raises(flow.MeasureError, match="outside a net"):
        flow.parse_antennas("  Pin:   _069_/B (sky130_fd_sc_hd__nand3_1)\n", case("route_clean.log"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.MeasureError, match="no report"):
        flow.read(tmp_path / "5_route_drc.rpt")


# timing

def test_known_timing_logs():
    slow = flow.parse_timing(case("timing_slow.log"))
    fast = flow.parse_timing(case("timing_fast.log"))
    assert slow == {"setup": pytest.approx(496.5865), "hold": pytest.approx(0.9127), "cells": 92, "registers": 10}
    assert fast["setup"] == pytest.approx(498.7611)
    assert fast["hold"] == pytest.approx(0.2227)
    assert flow.worst(slow) == pytest.approx(0.9127)
    assert flow.worst(fast) == pytest.approx(0.2227)


@pytest.mark.parametrize("setup, hold, worst", [(-0.3, 0.2, -0.3), (0.4, -0.15, -0.15), (1.5, 0.6, 0.6)])
def test_worst_of_setup_and_hold(setup, hold, worst):
    slacks = flow.parse_timing(with_slacks(setup, hold))
    assert slacks["setup"] == pytest.approx(setup)
    assert slacks["hold"] == pytest.approx(hold)
    assert flow.worst(slacks) == pytest.approx(worst)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("worst slack min 0.2227\n", ""), "hold slack"),
    (lambda text: text.replace("worst slack max 498.7611", "worst slack max INF"), "setup slack"),
    (lambda text: text + "worst slack max 1.0\n", "setup slack"),
    (lambda text: text.replace("_104_/SUM loads 0", "_104_/SUM loads 2"), "loaded net of _104_/SUM"),
    (lambda text: text.replace("unannotated _105_/SUM loads 0\n", ""), "3 unannotated drivers reported, 2"),
    (lambda text: text.replace("Found 0 partially", "Found 1 partially"), "partially annotated"),
    (lambda text: text.replace("== check_setup\n", "== check_setup\nWarning: There is 1 unclocked register.\n"), "check_setup"),
    (lambda text: text.replace("== end check_setup\n", ""), "no check_setup"),
    (lambda text: text + "[ERROR STA-0164] spef.spef line 12, syntax error.\n", "ERROR STA-0164"),
    (lambda text: text.replace("registers 10\n", ""), "registers"),
])
def test_garbled_timing_fails(change, message):
    with pytest.raises(flow.MeasureError, match=re.escape(message)):
        flow.parse_timing(change(case("timing_fast.log")))


def test_derate_as_read():
    flow.parse_derate(case("timing_slow.sdc"))
    for text in (case("timing_slow.sdc").replace("-late 1.0500", "-late 1.1000"),
                 re.sub(r"(?m)^set_timing_derate -early.*$", "", case("timing_slow.sdc")),
                 case("timing_slow.sdc") + "set_timing_derate -early -cell_delay 0.9000\n"):
        with pytest.raises(flow.MeasureError, match="early|late"):
            flow.parse_derate(text)
    with pytest.raises(flow.MeasureError, match="unreadable derate"):
        flow.parse_derate(case("timing_slow.sdc") + "set_timing_derate -late\n")


def test_corners_of_the_flow():
    libraries = flow.parse_liberty(case("report_head.log"))
    assert libraries["slow"].endswith("sky130_fd_sc_hd__ss_100C_1v60.lib")
    assert libraries["fast"].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")
    one_corner = re.sub(r"(?m)^read_liberty -corner fast .*$", "", case("report_head.log"))
    with pytest.raises(flow.MeasureError, match="corners"):
        flow.parse_liberty(one_corner)
    with pytest.raises(flow.MeasureError, match="more than one"):
        flow.parse_liberty(case("report_head.log") + "read_liberty -corner slow /opt/pdk/nokit.lib\n")
