import os
import re
import statistics
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
PNP_GDS = os.path.join(PDK, "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp",
                       "sky130_fd_pr__pnp_05v5_W3p40L3p40.gds")
SCHEMATIC = ["spice/bgr_core.spice", "spice/ota.spice", "spice/startup.spice"]
OUT = os.path.join(ROOT, "build/gds/bgr_core.gds")
PORTS = ["VDD", "VSS", "ota_out", "vgp", "icore", "ibias", "kick", "sense"]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13), "met3_label": (70, 5),
}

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
                 "xstart.XMK4", "xstart.XMK5", "xstart.XMK6", "xstart.XMK7"]),
]
ROW_WIDTH = 137.0

TRACK_PITCH = 0.7
SPINE_PITCH = 1.2
WIRE = 0.32


# schematic

def read_subckts(paths):
    subckts, current = {}, None
    for path in paths:
        lines = []
        for raw in open(os.path.join(ROOT, path)):
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = subckts[words[1]] = {"ports": words[2:], "lines": []}
            elif key == ".ends":
                current = None
            elif current is not None and not key.startswith("."):
                current["lines"].append(words)
    return subckts


def flatten(subckts, name, prefix="", mapping=None):
    mapping = mapping or {}
    devices = {}
    for words in subckts[name]["lines"]:
        if words[0][0] not in "xX":
            continue
        model_at = next(i for i, w in enumerate(words) if "=" not in w and i > 0
                        and (w.startswith("sky130_fd_pr__") or w in subckts))
        model = words[model_at]
        nodes = [mapping.get(n, prefix + n) for n in words[1:model_at]]
        params = dict(w.split("=") for w in words[model_at + 1:] if "=" in w)
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], nodes))
            devices.update(flatten(subckts, model, prefix + words[0] + ".", inner))
        else:
            devices[prefix + words[0]] = {"model": model, "nodes": nodes,
                                          "w": float(params.get("w", 0)), "l": float(params.get("l", 0))}
    return devices


# drawing

def s(v):
    return round(v / 0.005) * 0.005


class Sheet:
    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)
        self.x = self.y = 0.0
        self.terms = []

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(s(min(x0, x1)), s(min(y0, y1)), s(max(x0, x1)), s(max(y0, y1))))

    def square(self, layer, x, y, half):
        x, y = s(x), s(y)
        self.box(layer, x - half, y - half, x + half, y + half)

    def via(self, kind, x, y):
        cut, low, high, size, enc_low, enc_high = {
            1: ("via1", "met1", "met2", 0.15, 0.085, 0.085),
            2: ("via2", "met2", "met3", 0.2, 0.085, 0.085),
            3: ("via3", "met3", "met4", 0.2, 0.09, 0.09),
        }[kind]
        self.square(cut, x, y, size / 2)
        self.square(low, x, y, size / 2 + enc_low)
        self.square(high, x, y, size / 2 + enc_high)

    def contact_column(self, x, y0, y1):
        count = max(1, int((y1 - y0 - 0.29) / 0.36) + 1)
        start = s((y0 + y1) / 2 - (count - 1) * 0.18)
        for k in range(count):
            y = start + k * 0.36
            self.square("licon", x, y, 0.085)
            self.square("mcon", x, y, 0.085)
        top, bottom = start + (count - 1) * 0.36, start
        self.box("li", x - 0.085, bottom - 0.2, x + 0.085, top + 0.2)
        self.box("met1", x - 0.115, bottom - 0.145, x + 0.115, top + 0.145)
        return top + 0.145


def mosfet(sheet, x0, device, width, tap_height):
    pmos = "pfet" in device["model"]
    drain, gate, source, body = device["nodes"]
    w, l = width, device["l"]
    gap = max(0.2, 0.5 - l / 2)
    tap_x1 = x0 + 0.41
    diff_x0 = tap_x1 + 0.3
    xs = diff_x0 + 0.145
    gate_x0 = xs + 0.085 + gap
    gate_x1 = gate_x0 + l
    xd = gate_x1 + gap + 0.085
    diff_x1 = xd + 0.145
    split = (tap_x1 + diff_x0) / 2
    diff_implant = "psdm" if pmos else "nsdm"

    terminals = [well_tap(sheet, x0, tap_height, body, pmos, split)]
    sheet.box("diff", diff_x0, 0, diff_x1, w)
    sheet.box(diff_implant, split, -0.125, diff_x1 + 0.175, w + 0.125)
    if "lvt" in device["model"]:
        sheet.box("lvtn", gate_x0 - 0.18, -0.18, gate_x1 + 0.18, w + 0.18)

    yc = w + 0.33
    xg = s((gate_x0 + gate_x1) / 2)
    sheet.box("poly", gate_x0, -0.13, gate_x1, yc + 0.165)
    sheet.square("licon", xg, yc, 0.085)
    sheet.square("npc", xg, yc, 0.185)
    sheet.box("li", xg - 0.085, yc - 0.2, xg + 0.085, yc + 0.2)
    sheet.square("mcon", xg, yc, 0.085)
    sheet.box("met1", xg - 0.115, yc - 0.145, xg + 0.115, yc + 0.145)

    terminals.append((gate, xg, yc, 1))
    for net, x in ((source, xs), (drain, xd)):
        terminals.append((net, x, sheet.contact_column(x, 0, w), 1))
    return terminals, diff_x1 + 0.3


def well_tap(sheet, x0, w, net, pmos, split=None):
    sheet.box("tap", x0, 0, x0 + 0.41, w)
    sheet.box("nsdm" if pmos else "psdm", x0 - 0.125, -0.125, split or x0 + 0.535, w + 0.125)
    return (net, x0 + 0.205, sheet.contact_column(x0 + 0.205, 0, w), 1)


def resistor(sheet, x, length, top_net, bottom_net):
    end = 2.08
    total = length + 2 * end
    sheet.box("poly", x - 0.175, 0, x + 0.175, total)
    sheet.box("polyres", x - 0.175, end, x + 0.175, end + length)
    for edge, out in ((end, -1), (end + length, 1)):
        sheet.box("licon", x - 0.095, edge, x + 0.095, edge + out * 2.0)
        sheet.box("li", x - 0.175, edge - out * 0.08, x + 0.175, edge + out * 2.08)
        sheet.box("met1", x - 0.125, edge - out * 0.05, x + 0.125, edge + out * 2.055)
        for k in range(6):
            sheet.square("mcon", x, edge + out * (0.095 + 0.36 * k), 0.085)
    return [(top_net, x, total - 0.03, 1), (bottom_net, x, 0.03, -1)], total


def resistor_array(sheet, devices):
    terminals, x = [], 0.5
    order, total = {}, 0
    unit = devices[next(n for n in RES_COLUMNS if n != "dummy")]["l"]
    for name in RES_COLUMNS:
        if name == "dummy":
            top, bottom = "VSS", "VSS"
        else:
            device = devices.pop(name)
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
                emitters[(i, j)] = devices.pop(name)["nodes"][2]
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


def mim(sheet, x0, device):
    top, bottom = device["nodes"]
    w, l = device["w"], device["l"]
    sheet.box("capm", x0, 0, x0 + w, l)
    sheet.box("met3", x0 - 0.2, -0.2, x0 + w + 0.2, l + 0.2)
    sheet.box("met4", x0 + 0.195, 0.195, x0 + w - 0.195, l - 0.195)
    count_x, count_y = int((w - 0.8) / 1.0) + 1, int((l - 0.8) / 1.0) + 1
    for i in range(count_x):
        for j in range(count_y):
            x = x0 + w / 2 + (i - (count_x - 1) / 2) * 1.0
            y = l / 2 + (j - (count_y - 1) / 2) * 1.0
            sheet.square("via3", x, y, 0.1)
    land = l + 0.2 + 1.2 + 0.6
    xt, xb = x0 + w / 2 - 1.0, x0 + w / 2 + 1.0
    sheet.box("met4", xt - 0.3, l - 1.0, xt + 0.3, land + 0.2)
    sheet.via(3, xt, land)
    sheet.square("met3", xt, land, 0.25)
    sheet.box("met3", xb - 0.3, l, xb + 0.3, land + 0.2)
    for x in (xt, xb):
        sheet.via(2, x, land)
        sheet.via(1, x, land)
    return [(top, xt, land, 1), (bottom, xb, land, 1)], x0 + w + 2.5


def mos_rows(devices):
    # entries the schematic no longer holds are skipped
    table = [(group, [e for e in row if e.partition("/")[0] in devices]) for group, row in MOS_ROWS]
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
        devices.pop(name)
    return rows


# channels

def assign_tracks(terminals, spines):
    nets = {}
    for net, x, y, _ in terminals:
        nets.setdefault(net, []).append(x)
    spans = []
    for net, xs in nets.items():
        if net in spines:
            xs = xs + [spines[net]]
        if len(xs) < 2:
            continue
        spans.append((min(xs), max(xs), net))
    spans.sort()
    ends, tracks = [], {}
    for x0, x1, net in spans:
        for k, end in enumerate(ends):
            if end + 1.0 < x0:
                ends[k] = x1
                tracks[net] = k
                break
        else:
            tracks[net] = len(ends)
            ends.append(x1)
    return tracks, len(ends)


def draw_channel(sheet, terminals, spines, tracks, y_base, direction, reach):
    spans = {}
    for net, x, y, _ in terminals:
        if net not in tracks:
            continue
        yt = y_base + direction * (0.6 + tracks[net] * TRACK_PITCH)
        sheet.box("met1", x - WIRE / 2, y, x + WIRE / 2, yt)
        sheet.via(1, x, yt)
        spans.setdefault(net, [yt, []])[1].append(x)
    for net, (yt, xs) in spans.items():
        if net in spines:
            xs = xs + [spines[net]]
            sheet.via(2, spines[net], yt)
            reach.setdefault(net, []).append(yt)
        sheet.box("met2", min(xs) - 0.16, yt - WIRE / 2, max(xs) + 0.16, yt + WIRE / 2)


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
        found, x = mim(caps, x, devices.pop(name))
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
    label = layout.layer(*LAYERS["met3_label"])
    for net, x in spines.items():
        low, high = min(reach[net]), max(reach[net])
        if net in PORTS:
            high = y
            top.cell.shapes(label).insert(db.DText(net, db.DTrans(x, high - 0.3)))
        top.box("met3", x - 0.2, low - 0.2, x + 0.2, high)

    box = top.cell.dbbox()
    print(f"bgr_core {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, "
          f"{len(spines)} spines")
    print("  " + ", ".join(f"{group} {area:.0f} um2" for group, area in areas.items()))
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)


if __name__ == "__main__":
    main()
