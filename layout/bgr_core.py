import os
import re
import statistics
import sys

import klayout.db as db

from draw import (PDK, ROOT, TRACK_PITCH, Sheet, assign_tracks, draw_channel, flatten, mim, mosfet,
                  port_spines, read_subckts, report, resistor, s, take, well_tap, write)

PNP_GDS = os.path.join(PDK, "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp",
                       "sky130_fd_pr__pnp_05v5_W3p40L3p40.gds")
SCHEMATIC = ["spice/bgr_core.spice", "spice/ota.spice", "spice/startup.spice"]
OUT = os.path.join(ROOT, "build/gds/bgr_core.gds")
PORTS = ["VDD", "VSS", "ota_out", "vgp", "icore", "ibias", "kick", "sense"]

# pnp array: 5 x 5 with the outer ring as dummies, Q1 in the centre
PNP_RING = True
PNP_PITCH = 7.1

# resistor array, left to right; "dummy" is a segment with both ends on VSS
R2_LEFT = [n for k in range(1, 16) for n in (f"XR2A{k}", f"XR2B{k}")]
R2_RIGHT = [n for k in range(16, 31) for n in (f"XR2B{k}", f"XR2A{k}")]
RES_COLUMNS = (["dummy"] + R2_LEFT + ["XR11", "XR12"] + R2_RIGHT + ["dummy", "dummy"]
               + [f"xota.XRS{k}" for k in range(1, 11)] + ["dummy"])
RES_PITCH = 1.0

# transistor rows by group, bottom to top; NAME/N draws N fingers of W/N; rows of
# the mirror and the pair are matched and kept whole, the others wrap at ROW_WIDTH
MATCHED = ("mirror", "pair")
MOS_ROWS = [
    ("mirror", ["XMA1", "XMB1", "XMC1", "XMD1", "XMC2", "XMB2", "XMA2"]),
    ("mirror", ["XMA3", "XMB3", "XMC3", "XMD2", "XMC4", "XMB4", "XMA4"]),
    ("pair", ["xota.XMI1/4", "xota.XMI2/4", "xota.XMI2/4", "xota.XMI1/4",
             "xota.XMI2/4", "xota.XMI1/4", "xota.XMI1/4", "xota.XMI2/4"]),
    ("ota", ["xota.XMT1/2", "xota.XMT2/2", "xota.XMT2/2", "xota.XMT1/2", "xota.XMG1", "xota.XMG5",
             "xota.XMP5", "xota.XMP6", "xota.XMP7", "xota.XMP8", "xota.XMG3"]),
    ("ota", ["xota.XMN1", "xota.XMN2", "xota.XMN3", "xota.XMN4", "xota.XMG2", "xota.XMG4"]),
    ("startup", ["xstart.XMW1", "xstart.XMU", "xstart.XMSA", "xstart.XMSB", "xstart.XP2A",
                 "xstart.XP2B", "xstart.XRP", "xstart.XNA", "xstart.XNB", "xstart.XBW1", "xstart.XBW3"]),
    ("startup", ["xstart.XMW2", "xstart.XMW3", "xstart.XMD1", "xstart.XMD2", "xstart.XMD3",
                 "xstart.XMK1", "xstart.XRN", "xstart.XNS", "xstart.XN2", "xstart.XMH2", "xstart.XNC",
                 "xstart.XND", "xstart.XBW2", "xstart.XBW4", "xstart.XMK2", "xstart.XMK3",
                 "xstart.XMK4", "xstart.XMK5"]),
]
ROW_WIDTH = 137.0

SPINE_PITCH = 1.2


def resistor_array(sheet, devices):
    terminals, x = [], 0.5
    order, total = {}, 0
    first = next(n for n in RES_COLUMNS if n != "dummy")
    unit = devices[first]["l"] if first in devices else take(devices, first)
    for name in RES_COLUMNS:
        if name == "dummy":
            top, bottom = "VSS", "VSS"
        else:
            device = take(devices, name)
            assert device["w"] == 0.35 and device["l"] == unit, f"{name} is not a 0.35 by {unit} um unit"
            group = re.sub(r"\d+$", "", name)
            index = order.setdefault(group, 0)
            order[group] += 1
            first, second = device["nodes"][:2]
            top, bottom = (first, second) if index % 2 == 0 else (second, first)
        found, total = resistor(sheet, x, unit, top, bottom)
        terminals += found
        x += RES_PITCH
    x0, x1 = 0.5, x - RES_PITCH
    sheet.box("rpm", x0 - 0.635, -0.2, x1 + 0.635, total + 0.2)
    sheet.box("psdm", x0 - 0.285, -0.11, x1 + 0.285, total + 0.11)
    sheet.box("npc", x0 - 0.27, -0.095, x1 + 0.27, total + 0.095)
    return terminals


def pnp_array(sheet, devices, pnp_cell):
    names = sorted(n for n in list(devices) if devices[n]["model"].startswith("sky130_fd_pr__pnp"))
    ring = 1 if PNP_RING else 0
    size = 3 + 2 * ring
    p = PNP_PITCH
    centre = ring + 1
    emitters = {}
    q2 = iter([n for n in names if n != "XQ1"])
    for i in range(size):
        for j in range(size):
            inner = ring <= i < ring + 3 and ring <= j < ring + 3
            name = "XQ1" if (i, j) == (centre, centre) else (next(q2) if inner else None)
            sheet.cell.insert(db.DCellInstArray(pnp_cell.cell_index(), db.DTrans(i * p, j * p)))
            cx, cy = i * p + 3.35, j * p + 3.35
            # base to collector, and the emitter too on a dummy
            sheet.box("li", i * p + 0.13, cy - 0.3, i * p + (1.305 if name else 1.7), cy + 0.3)
            if name:
                emitters[(i, j)] = take(devices, name)["nodes"][2]
    for k in range(size + 1):
        sheet.box("li", k * p - 1.0, -1.0, k * p + 0.6, size * p + 0.6)
        sheet.box("li", -1.0, k * p - 1.0, size * p + 0.6, k * p + 0.6)

    def centre_of(i, j):
        return i * p + 3.35, j * p + 3.35

    lo, hi = ring, ring + 2
    for (i, j), net in emitters.items():
        x, y = centre_of(i, j)
        sheet.via(1, x, y)
        if (i, j) != (centre, centre):
            for (a, b) in ((lo, j), (hi, j)) if j in (lo, hi) else ((i, lo), (i, hi)):
                ax, ay = centre_of(a, b)
                sheet.box("met2", min(x, ax) - 0.25, min(y, ay) - 0.25, max(x, ax) + 0.25, max(y, ay) + 0.25)
    top_y = size * p + 0.3
    ring_net = emitters[(lo, lo)]
    x, y = centre_of(lo, hi)
    sheet.box("met2", x - 0.25, y, x + 0.25, top_y)
    sheet.via(1, x, top_y)
    x1, y1 = centre_of(centre, centre)
    sheet.via(2, x1, y1)
    sheet.box("met3", x1 - 0.2, y1, x1 + 0.2, top_y)
    sheet.via(2, x1, top_y)
    sheet.via(1, x1, top_y)
    x2, _ = centre_of(hi, hi)
    sheet.square("mcon", x2, top_y, 0.085)
    sheet.square("met1", x2, top_y, 0.16)
    return [(ring_net, x, top_y, 1), (emitters[(centre, centre)], x1, top_y, 1), ("VSS", x2, top_y, 1)], \
        [(x1 - 0.2, x1 + 0.2)]


def mos_rows(devices):
    for group, row in MOS_ROWS:
        for entry in row:
            if entry.partition("/")[0] not in devices:
                raise SystemExit(f"plan names {entry}, which the schematic does not hold")
    table = MOS_ROWS
    rows = []
    for group, row in table:
        entries = []
        for entry in row:
            name, _, fingers = entry.partition("/")
            device = devices[name]
            assert device["w"] / int(fingers or 1) >= 0.42, f"{name}: fingers narrower than 0.42 um"
            entries.append((name, device, device["w"] / int(fingers or 1)))
        current, width = [], 0.0
        for entry in entries:
            step = entry[1]["l"] + 2 * max(0.2, 0.5 - entry[1]["l"] / 2) + 1.5
            if current and width + step > ROW_WIDTH and group not in MATCHED:
                rows.append((group, current))
                current, width = [], 0.0
            current.append(entry)
            width += step
        if current:
            rows.append((group, current))
    entries = [entry for _, row in table for entry in row]
    for entry in set(entries):
        name, _, fingers = entry.partition("/")
        assert entries.count(entry) == int(fingers or 1), f"{name}: {entries.count(entry)} fingers drawn"
        take(devices, name)
    return rows


def main():
    devices = flatten(read_subckts(SCHEMATIC), "bgr_core")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(PNP_GDS)
    pnp_cell = layout.cell("sky130_fd_pr__pnp_05v5_W3p40L3p40")
    # the kit cell's own pin labels would name every emitter alike
    for index in layout.layer_indexes():
        shapes = pnp_cell.shapes(index)
        for shape in [shape for shape in shapes.each() if shape.is_text()]:
            shapes.erase(shape)
    top = Sheet(layout, "bgr_core")

    # fixed blocks
    res = Sheet(layout, "bgr_core_resistors")
    res_terms = resistor_array(res, devices)
    pnp = Sheet(layout, "bgr_core_pnp")
    pnp_terms, pnp_metal3 = pnp_array(pnp, devices, pnp_cell)
    caps = Sheet(layout, "bgr_core_mim")
    cap_terms, x = [], 0.0
    for name in sorted(n for n in devices if "cap_mim" in devices[n]["model"]):
        found, x = mim(caps, x, take(devices, name))
        cap_terms += found

    # transistor rows
    rows = []
    for index, (group, row) in enumerate(mos_rows(devices)):
        sheet = Sheet(layout, f"bgr_core_row{index}")
        sheet.group = group
        terms, x = [], 0.0
        height = max(w for _, _, w in row)
        for name, device, w in row:
            found, x = mosfet(sheet, x, device, w, height)
            terms += found
        wells = {d["nodes"][3] for _, d, _ in row}
        kinds = {"pfet" in d["model"] for _, d, _ in row}
        assert len(wells) == 1 and len(kinds) == 1, f"row {index} mixes wells"
        pmos, well = kinds.pop(), wells.pop()
        terms.append(well_tap(sheet, x, height, well, pmos))
        if pmos:
            sheet.box("nwell", -0.305, -0.18, x + 0.59, height + 0.18)
        rows.append(sheet)
        sheet.terms = terms
    if devices:
        sys.exit("not placed: " + " ".join(sorted(devices)))

    # horizontal plan, resistors left, pnp and capacitors right, rows on shelves
    right_x = res.cell.dbbox().right + 4.0
    pnp.x, caps.x = right_x + 1.0, right_x + 0.5
    width = max([ROW_WIDTH, right_x + max(pnp.cell.dbbox().right, caps.cell.dbbox().right)]
                + [sheet.cell.dbbox().width() for sheet in rows])
    shelves, x = [[]], 0.0
    for sheet in rows:
        box = sheet.cell.dbbox()
        if shelves[-1] and x + box.width() > width:
            shelves.append([])
            x = 0.0
        shelves[-1].append(sheet)
        sheet.x = x - box.left
        x += box.width() + 3.0
    channels = [([(res, [t for t in res_terms if t[3] < 0])], -1), ([(res, [t for t in res_terms if t[3] > 0])], 1),
                ([(pnp, pnp_terms)], 1), ([(caps, cap_terms)], 1)]
    channels += [([(sheet, sheet.terms) for sheet in shelf], 1) for shelf in shelves]

    def placed(members):
        return [(n, x + sheet.x, y + sheet.y, d) for sheet, terms in members for n, x, y, d in terms]

    # spines for nets that leave their channel, and for ports
    seen = {}
    for index, (members, _) in enumerate(channels):
        for net, x, _, _ in placed(members):
            seen.setdefault(net, {}).setdefault(index, []).append(x)
    column = max(caps.cell.dbbox().right, pnp.cell.dbbox().right)
    keep_out = [(right_x - 1.5, right_x + column + 2.0)]
    keep_out += [(pnp.x + a - 1.0, pnp.x + b + 1.0) for a, b in pnp_metal3]
    slots = [s(1.0 + k * SPINE_PITCH) for k in range(400)]
    slots = [x for x in slots if not any(a <= x <= b for a, b in keep_out)]
    spines = {}
    for net in sorted((n for n in seen if len(seen[n]) > 1 or n in PORTS),
                      key=lambda n: -sum(len(v) for v in seen[n].values())):
        want = statistics.median(x for xs in seen[net].values() for x in xs)
        spines[net] = min(slots, key=lambda x: abs(x - want))
        slots.remove(spines[net])
    plans = [assign_tracks(placed(members), spines) for members, _ in channels]

    def depth(index):
        return 1.2 + plans[index][1] * TRACK_PITCH

    # vertical plan
    res.y = depth(0) - res.cell.dbbox().bottom
    pnp.y = res.y
    caps.y = pnp.y + pnp.cell.dbbox().top + depth(2) + 2.0
    y = max(res.y + res.cell.dbbox().top + depth(1), caps.y + caps.cell.dbbox().top + depth(3)) + 1.5
    areas = {"resistors": res.cell.dbbox().width() * (res.cell.dbbox().height() + depth(0) + depth(1)),
             "pnp": pnp.cell.dbbox().width() * (pnp.cell.dbbox().height() + depth(2)),
             "mim": caps.cell.dbbox().width() * (caps.cell.dbbox().height() + depth(3))}
    for index, shelf in enumerate(shelves):
        for sheet in shelf:
            sheet.y = y - sheet.cell.dbbox().bottom
        height = max(sheet.cell.dbbox().height() for sheet in shelf) + depth(4 + index)
        for sheet in shelf:
            areas[sheet.group] = areas.get(sheet.group, 0.0) + sheet.cell.dbbox().width() * height
        y += height + 1.5

    # blocks and channels
    reach = {}
    for sheet in [res, pnp, caps] + rows:
        top.cell.insert(db.DCellInstArray(sheet.cell.cell_index(), db.DTrans(sheet.x, sheet.y)))
    for index, (members, direction) in enumerate(channels):
        if direction > 0:
            base = max(sheet.y + sheet.cell.dbbox().top for sheet, _ in members)
        else:
            base = min(sheet.y + sheet.cell.dbbox().bottom for sheet, _ in members)
        draw_channel(top, placed(members), spines, plans[index][0], base, direction, reach)

    # spines, ports to the top edge
    port_spines(top, spines, reach, PORTS, y)
    report("bgr_core", top, spines, areas)
    write(layout, OUT)


if __name__ == "__main__":
    main()
