import os
import statistics
import sys

import klayout.db as db

from bias_dac import COLUMN_PITCH, SPINE_PITCH, TAP, column_plan, row_base, tie_off, unit_column, via_stack
from draw import (ROOT, TRACK_PITCH, Sheet, assign_tracks, draw_channel, flatten, mosfet, port_spines,
                  read_subckts, report, resistor, s, take, well_tap, write)

SCHEMATIC = ["spice/dac_bias.spice"]
DAC_SCHEMATIC = ["spice/bias_dac.spice"]
OUT = os.path.join(ROOT, "build/gds/dac_bias.gds")
PORTS = ["VDD", "VSS", "imaster", "ibias", "vbn", "vcn"]

# reference units in the DAC's own column, a dummy at each end; the cascode place of
# each column holds a dummy, so that a unit sees what a DAC unit sees
REFERENCE = ["dummy"] + [f"xr{k}" for k in range(10)] + ["dummy"]
BIAS_ROW = ["XMC", "xmb", "xmy"]
RESISTORS = ["xrn", "xrc"]
RES_PITCH = 1.0


def reference_row(layout, devices, plan):
    sheet = Sheet(layout, "dac_bias_reference")
    sheet.lines = {}
    xs = [c * COLUMN_PITCH for c in range(len(REFERENCE))]
    row_base(sheet, xs, plan)
    for name, x0 in zip(REFERENCE, xs):
        unit_column(sheet, x0, plan, name == "dummy")
        if name == "dummy":
            tie_off(sheet, x0, plan)
            continue
        device = take(devices, name)
        assert (device["w"], device["l"]) == (plan["w"], plan["mirror_l"]), f"{name} is not a DAC unit mirror"
        drain, gate, source, body = device["nodes"]
        assert source == body == "VSS", f"{name} is not on VSS"
        xg, xc = x0 + plan["gate_x"], x0 + plan["w"] / 2
        sheet.via(1, xg, plan["mirror_gate"])
        sheet.via(1, xc, plan["mirror_drain"])
        sheet.lines.setdefault(gate, [plan["mirror_gate"], []])[1].append(xg)
        sheet.lines.setdefault(drain, [plan["mirror_drain"], []])[1].append(xc)

    # dummy cascodes to the end columns' ties
    x0, x1 = xs[0] + plan["w"] / 2 - 0.115, xs[-1] + plan["gate_x"] + 0.115
    for y in (plan["cascode_source"], plan["cascode_gate"], plan["cascode_drain"]):
        sheet.box("met1", x0, y - 0.115, x1, y + 0.115)
    sheet.lines["VSS"] = [TAP / 2 + 0.32, [xs[0], xs[-1]]]
    sheet.terms = [(net, x, y, 0) for net, (y, found) in sheet.lines.items() for x in found]
    return sheet


def bias_row(layout, devices):
    sheet = Sheet(layout, "dac_bias_cascode")
    found = [take(devices, name) for name in BIAS_ROW]
    height = max(device["w"] for device in found)
    terms, x = [], 0.0
    for device in found:
        assert "pfet" not in device["model"] and device["nodes"][3] == "VSS", "bias row holds NMOS on VSS only"
        more, x = mosfet(sheet, x, device, device["w"], height)
        terms += more
    terms.append(well_tap(sheet, x, height, "VSS", False))
    sheet.terms = terms
    return sheet


def resistor_pair(layout, devices):
    sheet = Sheet(layout, "dac_bias_joins")
    terms, x, total = [], 0.5, 0.0
    for name in RESISTORS:
        device = take(devices, name)
        assert device["w"] == 0.35, f"{name} is not 0.35 um wide"
        found, total = resistor(sheet, x, device["l"], *device["nodes"][:2])
        terms += found
        x += RES_PITCH
    x0, x1 = 0.5, x - RES_PITCH
    sheet.box("rpm", x0 - 0.635, -0.2, x1 + 0.635, total + 0.2)
    sheet.box("psdm", x0 - 0.285, -0.11, x1 + 0.285, total + 0.11)
    sheet.box("npc", x0 - 0.27, -0.095, x1 + 0.27, total + 0.095)
    sheet.terms = terms
    return sheet


def main():
    devices = flatten(read_subckts(SCHEMATIC), "dac_bias")
    unit = flatten(read_subckts(DAC_SCHEMATIC), "bias_dac_unit")
    plan = column_plan(unit["xmn"]["w"], unit["xmn"]["l"], unit["xmc"]["l"])
    layout = db.Layout()
    layout.dbu = 0.001
    top = Sheet(layout, "dac_bias")

    reference = reference_row(layout, devices, plan)
    cascode = bias_row(layout, devices)
    joins = resistor_pair(layout, devices)
    if devices:
        sys.exit("not placed: " + " ".join(sorted(devices)))

    # channels: reference lines, cascode row up, resistors down and up
    joins.x = 3.0
    channels = [(reference, 0, reference.terms), (cascode, 1, cascode.terms),
                (joins, -1, [t for t in joins.terms if t[3] < 0]), (joins, 1, [t for t in joins.terms if t[3] > 0])]

    def placed(sheet, terms):
        return [(n, x + sheet.x, y + sheet.y, d) for n, x, y, d in terms]

    # spines for nets that leave their channel, and for ports
    width = max(sheet.cell.dbbox().right + sheet.x for sheet in (reference, cascode, joins))
    seen = {}
    for index, (sheet, _, terms) in enumerate(channels):
        for net, x, _, _ in placed(sheet, terms):
            seen.setdefault(net, {}).setdefault(index, []).append(x)
    slots = [s(1.0 + k * SPINE_PITCH) for k in range(int((width - 1.5) / SPINE_PITCH) + 1)]
    spines = {}
    for net in sorted((n for n in seen if len(seen[n]) > 1 or n in PORTS),
                      key=lambda n: -sum(len(v) for v in seen[n].values())):
        want = statistics.median(x for xs in seen[net].values() for x in xs)
        spines[net] = min(slots, key=lambda x: abs(x - want))
        slots.remove(spines[net])
    for net in PORTS:
        if net not in spines:
            spines[net] = slots.pop(0)
    plans = {index: assign_tracks(placed(sheet, terms), spines)
             for index, (sheet, direction, terms) in enumerate(channels) if direction}

    def depth(index):
        return 1.2 + plans[index][1] * TRACK_PITCH

    # vertical plan
    y = reference.cell.dbbox().top + 1.5
    cascode.y = y - cascode.cell.dbbox().bottom
    y = cascode.y + cascode.cell.dbbox().top + depth(1) + 1.5 + depth(2)
    joins.y = y - joins.cell.dbbox().bottom
    y = joins.y + joins.cell.dbbox().top + depth(3) + 1.5

    # reference lines on met2, then the channels
    reach = {}
    for net, (line, found) in reference.lines.items():
        xs = found + [spines[net]]
        if net == "VSS":
            via_stack(reference, spines[net], line, 2)
        else:
            reference.box("met2", min(xs) - 0.16, line - 0.16, max(xs) + 0.16, line + 0.16)
            reference.via(2, spines[net], line)
        reach.setdefault(net, []).append(reference.y + line)
    for index, (sheet, direction, terms) in enumerate(channels):
        if direction:
            box = sheet.cell.dbbox()
            base = sheet.y + (box.top if direction > 0 else box.bottom)
            draw_channel(top, placed(sheet, terms), spines, plans[index][0], base, direction, reach)
    for sheet in (reference, cascode, joins):
        top.cell.insert(db.DCellInstArray(sheet.cell.cell_index(), db.DTrans(sheet.x, sheet.y)))

    # spines, ports to the top edge; VDD has no device here and only its pin
    port_spines(top, spines, reach, PORTS, y)
    report("dac_bias", top, spines)
    write(layout, OUT)


if __name__ == "__main__":
    main()
