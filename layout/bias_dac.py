import os
import statistics
import sys

import klayout.db as db

from draw import (ROOT, TRACK_PITCH, Sheet, assign_tracks, draw_channel, flatten, mosfet, port_spines,
                  read_subckts, report, s, take, well_tap, write)

SCHEMATIC = ["spice/bias_dac.spice"]
OUT = os.path.join(ROOT, "build/gds/bias_dac.gds")
PORTS = ["VDD", "VSS", "vbn", "vcn", "d5", "d4", "d3", "d2", "d1", "d0", "iout"]

# unit grid, bottom row first: the bit of each unit, d a dummy; every row also ends in
# a dummy. The grid is point symmetric about its centre, bit 0 pairing with the dummy.
GRID = [
    "5 3 5 4 5 1 5 4 5 3 5 4 5 2 5 4",
    "4 5 2 5 4 5 3 5 4 5 0 5 4 5 3 5",
    "5 3 5 4 5 d 5 4 5 3 5 4 5 2 5 4",
    "4 5 2 5 4 5 3 5 4 5 1 5 4 5 3 5",
]
COLUMN_PITCH = 2.0
BIT_LINE_TOP = 16.2
BIT_LINE_PITCH = 0.8

# switch rows, bottom to top
SWITCH_ROWS = [
    [f"xs{b}.{n}" for b in (5, 4, 3) for n in ("xmin", "xmtn", "xmoff")],
    [f"xs{b}.{n}" for b in (2, 1, 0) for n in ("xmin", "xmtn", "xmoff")],
    [f"xs{b}.{n}" for b in (5, 4, 3, 2, 1, 0) for n in ("xmip", "xmtp")],
]
SPINE_PITCH = 1.2

# unit column: mirror diffusion over the tap row, cascode diffusion above it. The mirror
# keeps a diffusion of its own, because the reference units of dac_bias are drawn in the
# same column and their cascode is one wide device elsewhere.
END = 0.29  # diffusion past the gate, as the schematic's ad and as
TAP = 0.41
GAP = 0.3


def column_plan(w, mirror_l, cascode_l):
    mirror = (TAP + GAP, TAP + GAP + 2 * END + mirror_l)
    cascode = (mirror[1] + GAP, mirror[1] + GAP + 2 * END + cascode_l)
    return {"w": w, "mirror_l": mirror_l, "cascode_l": cascode_l, "mirror": mirror, "cascode": cascode,
            "source": mirror[0] + 0.145, "mirror_gate": mirror[0] + END + mirror_l / 2,
            "mirror_drain": mirror[1] - 0.145, "cascode_source": cascode[0] + 0.145,
            "cascode_gate": cascode[0] + END + cascode_l / 2, "cascode_drain": cascode[1] - 0.145,
            "gate_x": w + 0.33, "top": cascode[1] + 0.125}


def contact_row(sheet, x0, w, y):
    count = max(1, int((w - 0.29) / 0.36) + 1)
    first = x0 + w / 2 - (count - 1) * 0.18
    last = first + (count - 1) * 0.36
    for k in range(count):
        sheet.square("licon", first + k * 0.36, y, 0.085)
        sheet.square("mcon", first + k * 0.36, y, 0.085)
    sheet.box("li", first - 0.2, y - 0.085, last + 0.2, y + 0.085)
    sheet.box("met1", first - 0.145, y - 0.115, last + 0.145, y + 0.115)


def gate_contact(sheet, x, y):
    sheet.square("licon", x, y, 0.085)
    sheet.square("npc", x, y, 0.185)
    sheet.box("li", x - 0.2, y - 0.085, x + 0.2, y + 0.085)
    sheet.square("mcon", x, y, 0.085)
    sheet.box("met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)


def unit_column(sheet, x0, plan, link):
    w = plan["w"]
    for (y0, y1), l in ((plan["mirror"], plan["mirror_l"]), (plan["cascode"], plan["cascode_l"])):
        sheet.box("diff", x0, y0, x0 + w, y1)
        sheet.box("poly", x0 - 0.13, y0 + END, x0 + plan["gate_x"] + 0.165, y0 + END + l)
        gate_contact(sheet, x0 + plan["gate_x"], y0 + END + l / 2)
        contact_row(sheet, x0, w, y0 + 0.145)
        contact_row(sheet, x0, w, y1 - 0.145)
    if link:
        sheet.box("li", x0 + w / 2 - 0.38, plan["mirror_drain"] - 0.085,
                  x0 + w / 2 + 0.38, plan["cascode_source"] + 0.085)


def tie_off(sheet, x0, plan):
    xc, xg = x0 + plan["w"] / 2, x0 + plan["gate_x"]
    sheet.box("met1", xc - 0.115, 0.06, xc + 0.115, plan["cascode_drain"] + 0.115)
    sheet.box("met1", xg - 0.115, 0.06, xg + 0.115, plan["cascode_gate"] + 0.115)


def row_base(sheet, xs, plan):
    # tap row and VSS band under the sources, one lvtn strip over the cascodes
    x0, x1 = xs[0] - GAP, xs[-1] + plan["w"] + GAP
    split = (TAP + plan["mirror"][0]) / 2
    sheet.box("tap", x0, 0, x1, TAP)
    sheet.box("psdm", x0 - 0.125, -0.125, x1 + 0.125, split)
    sheet.box("nsdm", x0 - 0.125, split, x1 + 0.125, plan["top"])
    gate_y0 = plan["cascode"][0] + END
    sheet.box("lvtn", x0 - 0.125, gate_y0 - 0.18, x1 + 0.125, gate_y0 + plan["cascode_l"] + 0.18)
    for x in xs:
        for k in (-0.18, 0.18):
            sheet.square("licon", x + plan["w"] / 2 + k, TAP / 2, 0.085)
            sheet.square("mcon", x + plan["w"] / 2 + k, TAP / 2, 0.085)
    sheet.box("li", x0 + 0.1, TAP / 2 - 0.085, x1 - 0.1, TAP / 2 + 0.085)
    sheet.box("met1", x0, 0.06, x1, plan["source"] + 0.145)


def poly_head(sheet, x, y):
    # a gate shorter than the contact gets a poly pad around it
    sheet.square("poly", x, y, 0.165)


def via_stack(sheet, x, y, top):
    for kind in range(1, top + 1):
        sheet.via(kind, x, y)


def unit_plan(devices, name):
    for part in ("xmn", "xmc"):
        if f"{name}.{part}" not in devices:
            raise SystemExit(f"plan names {name}.{part}, which the schematic does not hold")
    mirror, cascode = devices[name + ".xmn"], devices[name + ".xmc"]
    return column_plan(mirror["w"], mirror["l"], cascode["l"])


def grid_rows(layout, devices, plan):
    rows, used, slots = [], {}, {}
    for r, line in enumerate(GRID):
        sheet = Sheet(layout, f"bias_dac_row{r}")
        sheet.lines, sheet.terms = {}, []
        columns = ["d"] + line.split() + ["d"]
        xs = [c * COLUMN_PITCH for c in range(len(columns))]
        row_base(sheet, xs, plan)
        for c, (slot, x0) in enumerate(zip(columns, xs)):
            if slot == "d":
                unit_column(sheet, x0, plan, True)
                tie_off(sheet, x0, plan)
                continue
            bit = int(slot)
            name = f"xu{bit}_{used.setdefault(bit, 0)}"
            used[bit] += 1
            slots.setdefault(bit, []).append((r, c))
            mirror, cascode = take(devices, name + ".xmn"), take(devices, name + ".xmc")
            for device, l in ((mirror, plan["mirror_l"]), (cascode, plan["cascode_l"])):
                assert (device["w"], device["l"]) == (plan["w"], l), f"{name} differs from the unit"
            drain, gate, source, body = mirror["nodes"]
            assert drain == cascode["nodes"][2] and source == body == cascode["nodes"][3] == "VSS", \
                f"{name} is not a cascoded unit on VSS"
            unit_column(sheet, x0, plan, True)
            xg, xc = x0 + plan["gate_x"], x0 + plan["w"] / 2
            bit_y = BIT_LINE_TOP - BIT_LINE_PITCH * (5 - bit)
            sheet.box("met1", xg - 0.115, bit_y, xg + 0.115, plan["cascode_gate"] + 0.115)
            sheet.via(1, xg, bit_y)
            sheet.via(1, xg, plan["mirror_gate"])
            sheet.via(1, xc, plan["cascode_drain"])
            for net, x, y in ((gate, xg, plan["mirror_gate"]), (cascode["nodes"][1], xg, bit_y),
                              (cascode["nodes"][0], xc, plan["cascode_drain"])):
                sheet.lines.setdefault(net, [y, []])[1].append(x)
        sheet.lines["VSS"] = [TAP / 2 + 0.32, [xs[0], xs[-1]]]
        sheet.terms = [(net, x, y, 0) for net, (y, found) in sheet.lines.items() for x in found]
        rows.append(sheet)

    # every bit but the lone LSB centred
    centre = ((len(GRID) - 1) / 2, (len(columns) - 1) / 2)
    for bit, found in slots.items():
        mean = tuple(statistics.mean(p[k] for p in found) for k in (0, 1))
        assert bit == 0 or max(abs(a - b) for a, b in zip(mean, centre)) < 1e-9, f"bit {bit} off centre"
    return rows


def switch_rows(layout, devices):
    rows = []
    for index, row in enumerate(SWITCH_ROWS):
        sheet = Sheet(layout, f"bias_dac_switch{index}")
        found = [(name, take(devices, name)) for name in row]
        height = max(device["w"] for _, device in found)
        terms, x = [], 0.0
        for name, device in found:
            more, x = mosfet(sheet, x, device, device["w"], height)
            if device["l"] < 0.33:
                poly_head(sheet, *more[1][1:3])
            terms += more
        wells = {device["nodes"][3] for _, device in found}
        kinds = {"pfet" in device["model"] for _, device in found}
        assert len(wells) == 1 and len(kinds) == 1, f"switch row {index} mixes wells"
        pmos, well = kinds.pop(), wells.pop()
        terms.append(well_tap(sheet, x, height, well, pmos))
        if pmos:
            sheet.box("nwell", -0.305, -0.18, x + 0.59, height + 0.18)
        sheet.terms = terms
        rows.append(sheet)
    return rows


def main():
    devices = flatten(read_subckts(SCHEMATIC), "bias_dac")
    layout = db.Layout()
    layout.dbu = 0.001
    top = Sheet(layout, "bias_dac")

    plan = unit_plan(devices, "xu5_0")
    grid = grid_rows(layout, devices, plan)
    switches = switch_rows(layout, devices)
    if devices:
        sys.exit("not placed: " + " ".join(sorted(devices)))

    # grid at the bottom, switch rows above it
    row_pitch = s(plan["top"] + 0.4)
    for r, sheet in enumerate(grid):
        sheet.y = r * row_pitch
    width = max(sheet.cell.dbbox().right for sheet in grid + switches)

    def placed(sheet):
        return [(n, x + sheet.x, y + sheet.y, d) for n, x, y, d in sheet.terms]

    # spines for nets that leave their row, and for ports
    seen = {}
    for index, sheet in enumerate(grid + switches):
        for net, x, _, _ in placed(sheet):
            seen.setdefault(net, {}).setdefault(index, []).append(x)
    slots = [s(1.0 + k * SPINE_PITCH) for k in range(int((width - 1.5) / SPINE_PITCH) + 1)]
    spines = {}
    for net in sorted((n for n in seen if len(seen[n]) > 1 or n in PORTS),
                      key=lambda n: -sum(len(v) for v in seen[n].values())):
        want = statistics.median(x for xs in seen[net].values() for x in xs)
        spines[net] = min(slots, key=lambda x: abs(x - want))
        slots.remove(spines[net])
    plans = [assign_tracks(placed(sheet), spines) for sheet in switches]

    y = len(grid) * row_pitch + 1.0
    for index, sheet in enumerate(switches):
        sheet.y = y - sheet.cell.dbbox().bottom
        y += sheet.cell.dbbox().height() + 1.2 + plans[index][1] * TRACK_PITCH + 1.5

    # grid lines on met2, each reaching its spine
    reach = {}
    for sheet in grid:
        for net, (line, found) in sheet.lines.items():
            xs = found + [spines[net]]
            if net == "VSS":
                via_stack(sheet, spines[net], line, 2)
            else:
                sheet.box("met2", min(xs) - 0.16, line - 0.16, max(xs) + 0.16, line + 0.16)
                sheet.via(2, spines[net], line)
            reach.setdefault(net, []).append(sheet.y + line)

    # switch channels
    for index, sheet in enumerate(switches):
        base = sheet.y + sheet.cell.dbbox().top
        draw_channel(top, placed(sheet), spines, plans[index][0], base, 1, reach)
    for sheet in grid + switches:
        top.cell.insert(db.DCellInstArray(sheet.cell.cell_index(), db.DTrans(sheet.x, sheet.y)))

    # spines, ports to the top edge
    port_spines(top, spines, reach, PORTS, y)
    report("bias_dac", top, spines)
    write(layout, OUT)


if __name__ == "__main__":
    main()
