import os
import statistics
import sys

import klayout.db as db

from draw import (ROOT, TRACK_PITCH, Sheet, draw_channel, flatten, guarded_tracks, mim, mosfet, port_spines,
                  read_subckts, report, resistor, s, take, well_tap, write)

SCHEMATIC = ["spice/trim_mirror.spice"]
OUT = os.path.join(ROOT, "build/gds/trim_mirror.gds")
PORTS = ["VDD", "VSS", "icore", "vtrim", "vreg", "imaster", "icopy", "idle", "sense", "search",
         "c5", "c4", "c3", "c2", "c1", "c0"]

# unit array: four rows of 125 columns; rows 0 and 1 share drain channel A, rows 2 and 3
# channel B; rows 1 and 3 sit half a pitch right, so that facing drain stubs interleave
COLUMNS = 125
PITCH = 0.69
UNIT_W = 0.42
UNIT_L = 20.0
END = 0.29
GAP = 0.58
UNIT = 2 * END + 3 * UNIT_L + 2 * GAP
RAIL = 1.01
TRACK = 0.46

# each row in five segments, with a zone between them for the trim line's poly contacts and
# an n tap, since no unit may lie 15 um or more from a tap
SEGMENTS = 5
ZONE = 2.01

# every group is mirrored through the array centre, slot (r, c) with (3 - r, 124 - c);
# the four odd units take the centre slots
GROUPS = ["sd", "sm", "sc", "sm5", "sc5", "sm4", "sc4", "sm3", "sc3", "sm2", "sc2", "sm1", "sc1", "ss"]
CENTRE = {(1, 62): "sm0", (2, 62): "sc0", (1, 61): "se", (2, 63): "sm"}

# transistor rows by group, bottom to top, the steering last so that the code lines stay
# out of the regulator; NAME/N draws N fingers of W/N
TURN = ["xto1", "xti1", "xto2", "xto3", "xti2", "xto4", "xto5", "xti3", "xto6", "xto7", "xti4", "xto8",
        "xto9", "xti5", "xto10"]
STEER = ["xsm0", "xsm1", "xsm2", "xsm3", "xsm4", "xsm5", "xsc"]
STEER_COPY = ["xsc0", "xsc1", "xsc2", "xsc3", "xsc4", "xsc5"]
MOS_ROWS = [
    ("turnaround", [f"{u}.{d}" for u in TURN for d in ("xb1", "xb2", "xc")]),
    ("driver", ["xfol", "xtf1.xb", "xtf2.xb", "xtb.xb", "xpm", "xpd", "xpk", "xpre", "xhn", "xhb2", "xhb4",
                "xdump"]),
    ("bias", ["xbd", "xhp1", "xhp2", "xpe", "xhb1", "xhb3"]),
    ("cascodes", ["xkd/7", "xkm/7", "xkc/7"]),
    ("cascodes", ["xkm5/2", "xkc5/2", "xkm4", "xkc4", "xkm3", "xkc3", "xkm2", "xkc2", "xkm1", "xkc1",
                  "xkm0", "xkc0", "xks"]),
    ("cascodes", [f"xse{k}" for k in range(1, 9)]),
    ("steering", [f"{c}.xpi" for c in STEER] + [f"{c}.{d}" for c in STEER_COPY for d in ("xpa", "xpb", "xpi")]),
    ("steering", [f"{c}.{d}" for c in STEER for d in ("xni", "xnout", "xndump")]
     + [f"{c}.{d}" for c in STEER_COPY for d in ("xna", "xnb", "xni", "xnout", "xndump")]),
]
ROW_WIDTH = 116.0
RES_SEGMENTS = 10
SPINE_PITCH = 1.2

# the line regulator's high-impedance nodes and the outputs, whose settling a few fC from a
# code line would hold back, kept a track and two spines away from any other wire
QUIET = {"ref", "sd", "rz", "imaster", "icopy", "dc", "dump", "icore", "vcp"}
CODE_GAP = 6.0


def digital(net):
    return net in ("search", "c0", "c1", "c2", "c3", "c4", "c5") or \
        net.rsplit(".", 1)[-1] in ("enable", "enableb", "x")


# unit array

def unit_groups(devices):
    units = {}
    for name in sorted(devices):
        if name.endswith(".xs3"):
            unit = name[:-4]
            if all(f"{unit}.xs{k}" in devices for k in (1, 2)):
                units.setdefault(devices[name]["nodes"][0], []).append(unit)
    return units


def array_plan(units):
    planned = set(GROUPS) | set(CENTRE.values())
    for net in planned:
        if net not in units:
            raise SystemExit(f"plan names {net}, which the schematic does not hold")
    if set(units) - planned:
        sys.exit("units of no planned group: " + " ".join(sorted(set(units) - planned)))
    if sum(len(v) for v in units.values()) != 4 * COLUMNS:
        sys.exit(f"{sum(len(v) for v in units.values())} units for {4 * COLUMNS} slots")
    grid = dict(CENTRE)
    slots = [(r, c) for c in range(COLUMNS) for r in (0, 1) if (r, c) not in CENTRE]
    keys = []
    for index, net in enumerate(GROUPS):
        odd = sum(1 for v in CENTRE.values() if v == net)
        pairs, rest = divmod(len(units[net]) - odd, 2)
        assert not rest, f"{net}: odd count off the centre"
        keys += [((k + 0.5) / pairs, index, net) for k in range(pairs)]
    assert len(keys) == len(slots)
    for (r, c), (_, _, net) in zip(slots, sorted(keys)):
        grid[(r, c)] = grid[(3 - r, COLUMNS - 1 - c)] = net
    return grid


def gaps():
    return [END + UNIT_L + GAP / 2, END + 2 * UNIT_L + 1.5 * GAP]


def strips():
    return [(END + k * (UNIT_L + GAP), END + k * (UNIT_L + GAP) + UNIT_L) for k in range(3)]


def column_xs(left):
    # diffusion left edges; a tap zone after every segment but the last
    xs, x = [], left
    for segment in range(SEGMENTS):
        for k in range(COLUMNS // SEGMENTS):
            xs.append(x)
            x += PITCH
        x = xs[-1] + UNIT_W + ZONE
    return xs


def poly_contacts(sheet, x, along, tied):
    # licon column on the row's poly beyond the diffusion
    vs = [v for v0, v1 in strips() for v in frange(v0 + 0.5, v1 - 0.5, 1.0)]
    for v in vs:
        sheet.square("licon", x, along(v), 0.085)
        if not tied:
            sheet.square("mcon", x, along(v), 0.085)
    low = 0.15 if tied else vs[0]
    sheet.box("li", x - 0.085, along(low - 0.165), x + 0.085, along(vs[-1] + 0.165))
    sheet.box("npc", x - 0.185, along(END), x + 0.185, along(UNIT - END))
    if tied:
        sheet.square("mcon", x, along(0.15), 0.085)
    return vs


def frange(start, stop, step):
    values, v = [], start
    while v <= stop + 1e-6:
        values.append(v)
        v += step
    return values


def tap_column(sheet, x, along):
    # n tap beside the units, joined to the rail's strip; its nsdm reaches 0.125 um past both
    # ends (nsd.5a), since the rail's own nsdm stops short of a column beyond the rail's end
    sheet.box("tap", x - 0.205, along(-RAIL / 2), x + 0.205, along(UNIT))
    sheet.box("nsdm", x - 0.33, along(-RAIL / 2 - 0.125), x + 0.33, along(UNIT + 0.125))
    for v in frange(0.5, UNIT - 0.5, 2.0):
        sheet.square("licon", x, along(v), 0.085)
    sheet.box("li", x - 0.085, along(-0.015), x + 0.085, along(UNIT - 0.5 + 0.165))
    sheet.square("mcon", x, along(0.15), 0.085)


def dummy_column(sheet, x, along):
    # every terminal on VDD, so that LVS drops it
    sheet.box("diff", x, along(0), x + UNIT_W, along(UNIT))
    for v in [0.15] + gaps() + [UNIT - 0.15]:
        sheet.square("licon", x + 0.21, along(v), 0.085)
    sheet.box("li", x + 0.125, along(-0.015), x + 0.295, along(UNIT + 0.015))
    sheet.square("mcon", x + 0.21, along(0.15), 0.085)


def unit_row(sheet, y0, flip, left, drains):
    # drains: net of each column, or None for a row of dummies; gives the drain stubs, the
    # zone taps and the row's extent
    def along(v):
        return y0 + (UNIT - v if flip else v)

    xs = column_xs(left)
    size = COLUMNS // SEGMENTS
    segments = [xs[k * size:(k + 1) * size] for k in range(SEGMENTS)]
    tied = drains is None
    vias, taps = [], []
    first, last = xs[0], xs[-1] + UNIT_W
    for x0, x1 in [(s[0], s[-1] + UNIT_W) for s in segments]:
        for v0, v1 in strips():
            sheet.box("poly", x0 - 0.5, along(v0), x1 + 0.5, along(v1))
        # A dummy row keeps the units' poly strips over one diffusion a segment. The tap rail
        # screens the units from its diffusion pattern, and the row extracts as three devices
        # a segment in place of 75, which the macro benches would otherwise spend a fifth of
        # their time on.
        if tied:
            sheet.box("diff", x0, along(0), x1, along(UNIT))
        sheet.box("psdm", x0 - 0.125, along(-0.175), x1 + 0.125, along(UNIT + 0.125))
        vs = poly_contacts(sheet, x0 - 0.33, along, tied)
        poly_contacts(sheet, x1 + 0.33, along, tied)
        if x0 > first:
            taps.append(x0 - ZONE / 2)
            if not tied:
                sheet.box("met1", x0 - ZONE + 0.17, along(vs[0] - 0.16), x0 - 0.17, along(vs[-1] + 0.16))
                vias += [(x0 - ZONE / 2, along(v)) for v in vs]
    if not tied:
        for x in (first - 0.33, last + 0.33):
            sheet.box("met1", x - 0.16, along(vs[0] - 0.16), x + 0.16, along(vs[-1] + 0.16))
            vias += [(x, along(v)) for v in vs]

    # end dummies, with their own poly on VDD
    for x, outer in ((first - 0.84 - UNIT_W, -1), (last + 0.84, 1)):
        dummy_column(sheet, x, along)
        near, far = (x + UNIT_W, x) if outer < 0 else (x, x + UNIT_W)
        for v0, v1 in strips():
            sheet.box("poly", near - outer * 0.13, along(v0), far + outer * 0.5, along(v1))
        poly_contacts(sheet, far + outer * 0.33, along, True)
        sheet.box("psdm", x - 0.125, along(-0.175), x + UNIT_W + 0.125, along(UNIT + 0.125))
        taps.append(far + outer * 1.005)
    for x in taps:
        tap_column(sheet, x, along)
    for x, y in vias:
        sheet.via(1, x, y)

    stubs = []
    for x, net in zip(xs, drains or [None] * len(xs)):
        if tied:
            dummy_column(sheet, x, along)
            continue
        sheet.box("diff", x, along(0), x + UNIT_W, along(UNIT))
        sheet.square("licon", x + 0.21, along(0.15), 0.085)
        sheet.box("li", x + 0.125, along(-0.015), x + 0.295, along(0.315))
        sheet.square("mcon", x + 0.21, along(0.15), 0.085)
        sheet.square("licon", x + 0.21, along(UNIT - 0.15), 0.085)
        stubs.append((net, x + 0.21, along(UNIT - 0.315)))
    return stubs, taps, (first - 2.6, last + 2.6)


def unit_array(sheet, devices):
    units = unit_groups(devices)
    grid = array_plan(units)
    pending = {net: list(names) for net, names in units.items()}
    offsets = [0.0, PITCH / 2, 0.0, PITCH / 2]
    x0 = 3.5

    # vertical plan: dummy row, rail, rows 0 and 1 about channel A, rail, rows 2 and 3 about B, rail, dummy
    nets_a = {grid[(r, c)] for r in (0, 1) for c in range(COLUMNS)}
    nets_b = {grid[(r, c)] for r in (2, 3) for c in range(COLUMNS)}
    order = GROUPS + ["sm0", "sc0", "se"]
    channel_nets = [sorted(nets_a, key=order.index), sorted(nets_b, key=order.index)]
    for nets in channel_nets:
        nets[nets.index("sd"):nets.index("sd") + 1] = ["VDD", "sd", "VDD"]

    def channel_height(nets):
        return 1.2 + (len(nets) - 1) * TRACK

    y, rows_y, rails, dummies, channels = 0.0, [], [], [], []
    for item in ["dummy", "rail", 0, "A", 1, "rail", 2, "B", 3, "rail", "dummy"]:
        if item == "rail":
            rails.append(y)
            y += RAIL
        elif item in ("A", "B"):
            channels.append(y)
            y += channel_height(channel_nets[len(channels) - 1])
        else:
            (dummies if item == "dummy" else rows_y).append(y)
            y += UNIT
    bottom_dummy, top_dummy = dummies
    height = y

    # rows
    stubs = {0: [], 1: []}
    edges, trunks = [], {}
    for r in range(4):
        drains = []
        for c in range(COLUMNS):
            net = grid[(r, c)]
            unit = pending[net].pop(0)
            for k in (1, 2, 3):
                take(devices, f"{unit}.xs{k}")
            drains.append(net)
        found, taps, edge = unit_row(sheet, rows_y[r], r in (1, 3), x0 + offsets[r], drains)
        stubs[r // 2] += found
        edges.append(edge)
        # one trunk over each zone and row end, for both offsets
        xs = column_xs(x0 + offsets[r])
        for x in [xs[0] - 0.33, xs[-1] + UNIT_W + 0.33] + taps[:-2]:
            trunks.setdefault(round(x - offsets[r], 3), []).append(x)
    for y_row, flip, offset in ((bottom_dummy, True, 0.0), (top_dummy, False, PITCH / 2)):
        _, _, edge = unit_row(sheet, y_row, flip, x0 + offset, None)
        edges.append(edge)
    left_edge = min(e[0] for e in edges)
    right_edge = max(e[1] for e in edges)

    # rails: n tap between facing sources, met1 over both
    for yb in rails:
        yt = yb + RAIL
        sheet.box("tap", left_edge + 0.3, yb + 0.3, right_edge - 0.3, yb + 0.71)
        sheet.box("nsdm", left_edge + 0.175, yb + 0.175, right_edge - 0.175, yt - 0.175)
        for x in frange(x0 + 0.5, right_edge - 3.0, 1.38):
            sheet.square("licon", x, yb + 0.505, 0.085)
            sheet.box("li", x - 0.085, yb + 0.34, x + 0.085, yb + 0.67)
            sheet.square("mcon", x, yb + 0.505, 0.085)
        sheet.box("met1", left_edge, yb - 0.265, right_edge, yt + 0.265)
    sheet.box("nwell", left_edge - 0.2, -1.0, right_edge + 0.2, height + 1.0)

    # drain channels: li stubs to met1 tracks; neighbours of one net share one mcon
    tracks = []
    for index, base in enumerate(channels):
        nets = channel_nets[index]
        for k, net in enumerate(nets):
            yt = base + 0.6 + k * TRACK
            if net == "VDD":
                tracks.append((net, min(x for _, x, _ in stubs[index]) - 0.2, yt))
                continue
            xs = sorted(x for n, x, _ in stubs[index] if n == net)
            for n, x, y_end in stubs[index]:
                if n == net:
                    sheet.box("li", x - 0.085, min(y_end, yt - 0.085), x + 0.085, max(y_end, yt + 0.085))
            clusters = [[xs[0]]]
            for x in xs[1:]:
                if x - clusters[-1][-1] < 0.5:
                    clusters[-1].append(x)
                else:
                    clusters.append([x])
            for cluster in clusters:
                sheet.box("li", cluster[0] - 0.085, yt - 0.085, cluster[-1] + 0.085, yt + 0.085)
                sheet.square("mcon", cluster[0], yt, 0.085)
            tracks.append((net, xs[0] - 0.2, yt))

    # trim line: met2 grid, one trunk over each contact zone, rungs over the rails and dummy rows
    rungs = [bottom_dummy + UNIT / 2, top_dummy + UNIT / 2] + [yb + RAIL / 2 for yb in rails]
    spans = sorted((min(xs), max(xs)) for xs in trunks.values())
    for low, high in spans:
        sheet.box("met2", low - 0.2, rungs[0] - 0.2, high + 0.2, rungs[1] + 0.2)
    for y_rung in rungs:
        sheet.box("met2", spans[0][0], y_rung - 0.2, spans[-1][1], y_rung + 0.2)

    for net, names in pending.items():
        assert not names, f"{net}: {len(names)} units not placed"
    box = db.DBox(left_edge - 0.2, -1.0, right_edge + 0.2, height + 1.0)
    links = {"tracks": tracks, "rails": [yb + RAIL / 2 for yb in rails], "trim": (spans[-1][1], rungs[1]),
             "right": right_edge}
    return grid, links, box


def centroid(grid, nets):
    # in column pitches and rows from the array centre
    slots = [(c + 0.5 * (r % 2) - (COLUMNS - 0.5) / 2, r - 1.5) for (r, c), net in grid.items() if net in nets]
    return sum(x for x, _ in slots) / len(slots), sum(y for _, y in slots) / len(slots)


# other devices

def mos_rows(devices):
    for group, row in MOS_ROWS:
        for entry in row:
            if entry.partition("/")[0] not in devices:
                raise SystemExit(f"plan names {entry}, which the schematic does not hold")
    rows = []
    for group, row in MOS_ROWS:
        entries = []
        for entry in row:
            name, _, fingers = entry.partition("/")
            device = devices[name]
            width = s(device["w"] / int(fingers or 1))
            assert abs(width * int(fingers or 1) - device["w"]) < 1e-6, f"{name}: fingers off the grid"
            entries += [(name, device, width)] * int(fingers or 1)
        current, width = [], 0.0
        for entry in entries:
            l = entry[1]["l"]
            step = l + 2 * max(0.2, 0.5 - l / 2) + 1.5
            if current and width + step > ROW_WIDTH:
                rows.append((group, current))
                current, width = [], 0.0
            current.append(entry)
            width += step
        if current:
            rows.append((group, current))
    for group, row in MOS_ROWS:
        for entry in row:
            take(devices, entry.partition("/")[0])
    return rows


def damping_resistor(sheet, devices):
    device = take(devices, "xrz")
    top, bottom = device["nodes"][:2]
    length = s(device["l"] / RES_SEGMENTS)
    assert abs(length * RES_SEGMENTS - device["l"]) < 1e-6
    terminals, x = [], 0.5
    for k in range(RES_SEGMENTS):
        upper = top if k == 0 else f"xrz_{k - 1}" if k % 2 == 0 else f"xrz_{k}"
        lower = f"xrz_{k}" if k % 2 == 0 else f"xrz_{k - 1}"
        if k == RES_SEGMENTS - 1:
            upper, lower = (bottom, lower) if k % 2 else (upper, bottom)
        found, total = resistor(sheet, x, length, upper, lower)
        terminals += found
        x += 1.0
    x0, x1 = 0.5, x - 1.0
    sheet.box("rpm", x0 - 0.635, -0.2, x1 + 0.635, total + 0.2)
    sheet.box("psdm", x0 - 0.285, -0.11, x1 + 0.285, total + 0.11)
    sheet.box("npc", x0 - 0.27, -0.095, x1 + 0.27, total + 0.095)
    return terminals


def main():
    devices = flatten(read_subckts(SCHEMATIC), "trim_mirror")
    layout = db.Layout()
    layout.dbu = 0.001
    top = Sheet(layout, "trim_mirror")

    array = Sheet(layout, "trim_mirror_array")
    grid, links, array_box = unit_array(array, devices)

    res = Sheet(layout, "trim_mirror_damping")
    res_terms = damping_resistor(res, devices)
    caps = Sheet(layout, "trim_mirror_mim")
    cap_terms, x = [], 0.0
    for name in ["xcz", "xcb", "xhc"]:
        found, x = mim(caps, x, take(devices, name))
        cap_terms += found

    rows = []
    for index, (group, row) in enumerate(mos_rows(devices)):
        sheet = Sheet(layout, f"trim_mirror_row{index}")
        sheet.group = group
        terms, x = [], 0.0
        height = max(w for _, _, w in row)
        for name, device, w in row:
            found, x = mosfet(sheet, x, device, w, height)
            terms += found
            if device["l"] < 0.27:
                # the gate is narrower than its contact
                _, xg, yc, _ = found[1]
                sheet.box("poly", xg - 0.135, yc - 0.165, xg + 0.135, yc + 0.165)
        wells = {d["nodes"][3] for _, d, _ in row}
        kinds = {"pfet" in d["model"] for _, d, _ in row}
        assert len(wells) == 1 and len(kinds) == 1, f"row {index} mixes wells"
        pmos, well = kinds.pop(), wells.pop()
        terms.append(well_tap(sheet, x, height, well, pmos))
        if pmos:
            sheet.box("nwell", -0.305, -0.18, x + 0.59, max(height + 0.18, 0.66))
        rows.append(sheet)
        sheet.terms = terms
    if devices:
        sys.exit("not placed: " + " ".join(sorted(devices)))

    # the MIMs at the bottom, so that no spine above them runs over their met3
    channels = [([(caps, cap_terms)], 1), ([(res, [t for t in res_terms if t[3] < 0])], -1),
                ([(res, [t for t in res_terms if t[3] > 0])], 1)]
    shelves, x = [[]], 0.0
    for sheet in rows:
        box = sheet.cell.dbbox()
        apart = shelves[-1] and (shelves[-1][-1].group == "steering") != (sheet.group == "steering")
        if shelves[-1] and (x + box.width() > ROW_WIDTH + 4.0 or apart):
            shelves.append([])
            x = 0.0
        shelves[-1].append(sheet)
        sheet.x = x - box.left
        x += box.width() + 3.0
    channels += [([(sheet, sheet.terms) for sheet in shelf], 1) for shelf in shelves]

    # spines: the array's nets in a field right of the array, the others over the blocks
    # the regulator's ports join them, clear of the steering; None leaves a slot empty
    field_nets = sorted({net for net, _, _ in links["tracks"]} - {"VDD", "sd"})
    field_nets += ["VDD", None, "sd", None, "vtrim", "vreg", "sense", None, "icore", None]
    field = links["right"] + 1.5
    spines = {net: s(field + k * SPINE_PITCH) for k, net in enumerate(field_nets) if net}
    left = field + len(field_nets) * SPINE_PITCH + 1.0
    res.x = left - res.cell.dbbox().left
    caps.x = left - caps.cell.dbbox().left
    for sheet in rows:
        sheet.x += left

    def placed(members):
        return [(n, x + sheet.x, y + sheet.y, d) for sheet, terms in members for n, x, y, d in terms]

    seen = {}
    for index, (members, _) in enumerate(channels):
        for net, x, _, _ in placed(members):
            seen.setdefault(net, {}).setdefault(index, []).append(x)
    width = max(ROW_WIDTH, caps.cell.dbbox().width(), res.cell.dbbox().width())
    slots = [s(left + 1.0 + k * SPINE_PITCH) for k in range(int((width - 1.0) / SPINE_PITCH))]
    wanted = [n for n in seen if n not in spines and (len(seen[n]) > 1 or n in PORTS)]

    def median(net):
        return statistics.median(x for xs in seen[net].values() for x in xs)

    # code lines on the right, every other spine at least CODE_GAP to their left
    code = sorted((n for n in wanted if digital(n)), key=median)
    for net, x in zip(code, slots[len(slots) - len(code):]):
        spines[net] = x
    slots = [x for x in slots[:len(slots) - len(code)] if x < slots[len(slots) - len(code)] - CODE_GAP]
    for net in sorted((n for n in wanted if not digital(n)),
                      key=lambda n: (n not in QUIET, -sum(len(v) for v in seen[n].values()))):
        spines[net] = min(slots, key=lambda x: abs(x - median(net)))
        slots.remove(spines[net])
        if net in QUIET:
            slots = [x for x in slots if abs(x - spines[net]) > 2.5 * SPINE_PITCH]
    plans = [guarded_tracks(placed(members), spines, QUIET) for members, _ in channels]

    def depth(index):
        return 1.2 + plans[index][1] * TRACK_PITCH

    # vertical plan; channels keep clear of the array's own via stacks in the field
    pads = [y for _, _, y in links["tracks"]] + links["rails"] + [links["trim"][1]]

    def settle(y, regions):
        # regions: (start, height) of each channel, from y
        while any(low - 0.6 < pad < low + height + 0.6 for start, height in regions
                  for low in [y + start] for pad in pads):
            y += 0.5
        return y

    y = settle(0.0, [(caps.cell.dbbox().height(), depth(0))])
    caps.y = y - caps.cell.dbbox().bottom
    y = caps.y + caps.cell.dbbox().top + depth(0) + 1.5
    y = settle(y, [(0.0, depth(1)), (depth(1) + res.cell.dbbox().height(), depth(2))])
    res.y = y + depth(1) - res.cell.dbbox().bottom
    y = res.y + res.cell.dbbox().top + depth(2) + 1.5
    areas = {"array": array_box.width() * array_box.height(),
             "mim": caps.cell.dbbox().width() * (caps.cell.dbbox().height() + depth(0)),
             "damping": res.cell.dbbox().width() * (res.cell.dbbox().height() + depth(1) + depth(2))}
    for index, shelf in enumerate(shelves):
        body = max(sheet.cell.dbbox().height() for sheet in shelf)
        y = settle(y, [(body, depth(3 + index))])
        for sheet in shelf:
            sheet.y = y - sheet.cell.dbbox().bottom
        for sheet in shelf:
            areas[sheet.group] = areas.get(sheet.group, 0.0) + sheet.cell.dbbox().width() * (body + depth(3 + index))
        y += body + depth(3 + index) + 1.5

    # blocks and channels
    reach = {}
    top.cell.insert(db.DCellInstArray(array.cell.cell_index(), db.DTrans(0, 0)))
    for sheet in [res, caps] + rows:
        top.cell.insert(db.DCellInstArray(sheet.cell.cell_index(), db.DTrans(sheet.x, sheet.y)))
    for index, (members, direction) in enumerate(channels):
        if direction > 0:
            base = max(sheet.y + sheet.cell.dbbox().top for sheet, _ in members)
        else:
            base = min(sheet.y + sheet.cell.dbbox().bottom for sheet, _ in members)
        draw_channel(top, placed(members), spines, plans[index][0], base, direction, reach)

    # array to the field on met1
    runs = [(net, x, y_track) for net, x, y_track in links["tracks"]]
    runs += [("VDD", links["right"] - 1.0, y_rail) for y_rail in links["rails"]]
    for net, x, y_run in runs:
        top.box("met1", x, y_run - 0.13, spines[net] + 0.16, y_run + 0.13)
        top.via(1, spines[net], y_run)
        top.via(2, spines[net], y_run)
        reach.setdefault(net, []).append(y_run)
    x_trunk, y_trim = links["trim"]
    top.box("met2", x_trunk, y_trim - 0.2, spines["vtrim"] + 0.16, y_trim + 0.2)
    top.via(2, spines["vtrim"], y_trim)
    reach.setdefault("vtrim", []).append(y_trim)

    # spines, ports to the top edge
    top_y = max(y, array_box.top) + 1.0
    port_spines(top, spines, reach, PORTS, top_y)
    report("trim_mirror", top, spines, areas)
    for side in "mc":
        low, high = centroid(grid, [f"s{side}{k}" for k in range(5)]), centroid(grid, [f"s{side}5"])
        print(f"  s{side}0 to s{side}4 at ({low[0]:+.3f}, {low[1]:+.3f}), s{side}5 at ({high[0]:+.3f}, {high[1]:+.3f})"
              " in pitches and rows")
    print("  " + ", ".join(f"{net} ({x:+.3f}, {y:+.3f})" for net in ("sd", "sm", "sc")
                           for x, y in [centroid(grid, [net])]))
    write(layout, OUT)


if __name__ == "__main__":
    main()
