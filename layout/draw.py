import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13), "met3_label": (70, 5),
}

TRACK_PITCH = 0.7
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


def take(devices, name):
    # a plan name that the schematic does not hold is a slip, never a skip
    if name not in devices:
        raise SystemExit(f"plan names {name}, which the schematic does not hold")
    return devices.pop(name)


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


def guarded_tracks(terminals, spines, quiet):
    # as assign_tracks, but a quiet net keeps the tracks on either side empty
    nets = {}
    for net, x, y, _ in terminals:
        nets.setdefault(net, []).append(x)
    spans = []
    for net, xs in nets.items():
        if net in spines:
            xs = xs + [spines[net]]
        if len(xs) > 1:
            spans.append((min(xs) - 1.0, max(xs) + 1.0, net))
    spans.sort(key=lambda span: (span[2] not in quiet, span[0]))
    used, tracks = [], {}

    def free(k, x0, x1):
        return k < 0 or k >= len(used) or all(b < x0 or a > x1 for a, b in used[k])

    for x0, x1, net in spans:
        k = 0
        while not (free(k, x0, x1) and (net not in quiet or (free(k - 1, x0, x1) and free(k + 1, x0, x1)))):
            k += 1
        need = k + (2 if net in quiet else 1)
        used += [[] for _ in range(need - len(used))]
        for j in ([k - 1, k, k + 1] if net in quiet else [k]):
            if j >= 0:
                used[j].append((x0, x1))
        tracks[net] = k
    return tracks, len(used)


def port_spines(top, spines, reach, ports, edge):
    """Each spine on met3 over the tracks it joins; a port's runs on to the top edge, labelled there."""
    label = top.layout.layer(*LAYERS["met3_label"])
    for net, x in spines.items():
        if net not in reach and net not in ports:
            raise SystemExit(f"spine {net} reaches nothing")
        low, high = min(reach.get(net, [edge - 2.0])), max(reach.get(net, [edge]))
        if net in ports:
            high = edge
            top.cell.shapes(label).insert(db.DText(net, db.DTrans(x, high - 0.3)))
        top.box("met3", x - 0.2, low - 0.2, x + 0.2, high)


def report(name, top, spines, areas=None):
    box = top.cell.dbbox()
    print(f"{name} {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, {len(spines)} spines")
    if areas:
        print("  " + ", ".join(f"{group} {area:.0f} um2" for group, area in areas.items()))


def write(layout, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
