import os
import statistics
import sys

import klayout.db as db

from draw import (ROOT, TRACK_PITCH, Sheet, draw_channel, flatten, guarded_tracks, mim, mosfet, port_spines,
                  read_subckts, report, resistor, s, take, well_tap, write)

SCHEMATIC = ["spice/comparator.spice"]
OUT = os.path.join(ROOT, "build/gds/comparator.gds")
PORTS = ["VDD", "VSS", "itest", "itest_sense", "icopy", "idle", "search", "cmp", "vc", "vc_gate"]

# sink stacks: each level of the input stack pairs with the same level of the mirror
# stack in a 2 x 2 cross-coupled quad, quads side by side under the pin capacitor
STACK_LEVELS = [("xms1", "xmc1"), ("xms2", "xmc2"), ("xms3", "xmc3")]
STACK_FINGERS = 2

# other rows, NAME/N draws N fingers of W/N; the amplifier pair and its loads are
# common centroid and kept whole, the others wrap at the capacitor width
MATCHED = ("amp",)
MOS_ROWS = [
    ("amp", ["xa1/2", "xa2/2", "xa2/2", "xa1/2"]),
    ("amp", ["xa3/2", "xa4/2", "xa4/2", "xa3/2"]),
    ("pmos", ["xob", "xpb", "xpn", "xpf/2", "xpf/2", "xat", "xis"]),
    ("nmos", ["xns", "xsb", "xnb", "xvo", "xcas/2", "xcas/2", "xidle"]),
    ("follower", ["xfol/2", "xfol/2"]),
    ("gain", ["xon"]),
    ("gain", ["xop", "xmo", "xip1", "xip2", "xgs", "xga"]),
    ("gain", ["xcp"]),
    ("gain", ["xcn", "xgo", "xgl", "xin2", "xin1"]),
]

# The gain stage, its clamps, its sink and both inverters share a shelf of their own, so
# out1 and mid stay inside one channel with no spine. Drawn across the pmos and nmos rows,
# out1 carried 87 fF of wiring against 20 fF of gates and the clamp loop rang for
# microseconds after each trim step.
GAIN = "gain"

PIN_CAP = "xcin"
LOOP_CAP = "xcc"

# bias resistor, folded into equal segments in two sheets of an even count each
BIAS_RES = "xrb"
RES_SHEETS = 2
RES_SEGMENTS = 40
RES_PITCH = 1.0

SPINE_PITCH = 1.2
GAP = 3.0

# The comparison node and the regulated cascode's nodes move by millivolts, and a few fF
# from the gain stage or cmp kicked the node across its trip, so cmp oscillated at a 10 nA
# overdrive. Their tracks keep an empty track on each side and their spines keep clear.
# The sink gate ng and out1 are kept quiet too. With out1 on the next track ng took 8 fF,
# which at the trip closes a positive loop through the mirror stack and the gain stage and
# cost the ITEST and cascode loops all their phase margin at ss_cold, and every fF on out1
# slows the clamp loop.
QUIET = {"icopy", "vc", "vc_gate", "k3", "ng", "out1"}


def finger_entries(devices, row):
    entries = []
    for entry in row:
        name, _, fingers = entry.partition("/")
        if name not in devices:
            raise SystemExit(f"plan names {name}, which the schematic does not hold")
        device = devices[name]
        width = device["w"] / int(fingers or 1)
        assert width >= 0.42, f"{name}: fingers narrower than 0.42 um"
        entries.append((name, device, width))
    return entries


def step(device):
    return device["l"] + 2 * max(0.2, 0.5 - device["l"] / 2) + 1.47


def stack_rows(devices, limit):
    quads = []
    for first, second in STACK_LEVELS:
        for name in (first, second):
            if name not in devices:
                raise SystemExit(f"plan names {name}, which the schematic does not hold")
        tag = f"/{STACK_FINGERS}"
        quads.append(([first + tag, second + tag], [second + tag, first + tag]))
    quad_width = 2 * step(devices[STACK_LEVELS[0][0]])
    per_row = max(1, int(limit // quad_width))
    rows = []
    for start in range(0, len(quads), per_row):
        group = quads[start:start + per_row]
        rows.append(("stack", [e for quad in group for e in quad[0]]))
        rows.append(("stack", [e for quad in group for e in quad[1]]))
    return rows


def mos_rows(devices, limit):
    table = stack_rows(devices, limit) + MOS_ROWS
    rows = []
    for group, row in table:
        current, width = [], 0.0
        for entry in finger_entries(devices, row):
            if current and width + step(entry[1]) > limit and group not in MATCHED + ("stack",):
                rows.append((group, current))
                current, width = [], 0.0
            current.append(entry)
            width += step(entry[1])
        if current:
            rows.append((group, current))
    entries = [entry for _, row in table for entry in row]
    for entry in set(entries):
        name, _, fingers = entry.partition("/")
        assert entries.count(entry) == int(fingers or 1), f"{name}: {entries.count(entry)} fingers drawn"
        take(devices, name)
    return rows


def check_junctions(subckts, rows):
    # ad, as, pd and ps of the schematic against the diffusion that mosfet() draws
    given = {}
    for words in subckts["comparator"]["lines"]:
        given[words[0]] = dict(w.split("=") for w in words if "=" in w)
    drawn = {}
    for _, row in rows:
        for name, device, width in row:
            end = 0.23 + max(0.2, 0.5 - device["l"] / 2)
            area, perimeter = drawn.get(name, (0.0, 0.0))
            drawn[name] = (area + end * width, perimeter + 2 * (end + width))
    wrong = []
    for name, (area, perimeter) in sorted(drawn.items()):
        params = given[name]
        for key, value in (("ad", area), ("as", area), ("pd", perimeter), ("ps", perimeter)):
            if abs(float(params[key]) - value) > 0.001:
                wrong.append(f"{name} {key}={params[key]} drawn {value:.6g}")
    if wrong:
        sys.exit("junctions differ from the drawing:\n  " + "\n  ".join(wrong))


def bias_resistor(layout, device):
    top, bottom = device["nodes"][:2]
    count = RES_SHEETS * RES_SEGMENTS
    length = s(device["l"] / count)
    assert abs(length * count - device["l"]) < 0.01, f"{BIAS_RES} does not split into {count} segments"
    assert RES_SEGMENTS % 2 == 0, "an odd segment count leaves one end at the bottom"
    nets = [top] + [f"{BIAS_RES}_{k}" for k in range(1, RES_SHEETS)] + [bottom]
    sheets = []
    for part in range(RES_SHEETS):
        sheet = Sheet(layout, f"comparator_resistor{part}")
        sheet.group = "resistor"
        x, ends = 0.5, []
        for _ in range(RES_SEGMENTS):
            _, total = resistor(sheet, x, length, nets[part], nets[part + 1])
            ends.append((x, total))
            x += RES_PITCH
        # series straps, bottom then top, so both ends of the sheet come out at the top
        for k in range(RES_SEGMENTS - 1):
            (xa, total), (xb, _) = ends[k], ends[k + 1]
            y = 1.0 if k % 2 == 0 else total - 1.0
            sheet.box("met1", xa - 0.125, y - 0.15, xb + 0.125, y + 0.15)
        x0, x1 = ends[0][0], ends[-1][0]
        sheet.box("rpm", x0 - 0.635, -0.2, x1 + 0.635, total + 0.2)
        sheet.box("psdm", x0 - 0.285, -0.11, x1 + 0.285, total + 0.11)
        sheet.box("npc", x0 - 0.27, -0.095, x1 + 0.27, total + 0.095)
        sheet.terms = [(nets[part], x0, total - 0.03, 1), (nets[part + 1], x1, total - 0.03, 1)]
        sheets.append(sheet)
    return sheets, length


def row_sheets(layout, rows):
    sheets = []
    for index, (group, row) in enumerate(rows):
        sheet = Sheet(layout, f"comparator_row{index}")
        sheet.group = group
        terms, x = [], 0.0
        height = max(w for _, _, w in row)
        for name, device, w in row:
            found, x = mosfet(sheet, x, device, w, height)
            if device["l"] < 0.27:
                # a short gate is narrower than its contact needs
                _, xg, yc, _ = found[1]
                sheet.box("poly", xg - 0.135, yc - 0.165, xg + 0.135, yc + 0.165)
            terms += found
        wells = {d["nodes"][3] for _, d, _ in row}
        kinds = {"pfet" in d["model"] for _, d, _ in row}
        assert len(wells) == 1 and len(kinds) == 1, f"row {index} mixes wells"
        pmos, well = kinds.pop(), wells.pop()
        terms.append(well_tap(sheet, x, height, well, pmos))
        if pmos:
            sheet.box("nwell", -0.305, -0.18, x + 0.59, height + 0.18)
        sheet.terms = terms
        sheets.append(sheet)
    return sheets


def main():
    subckts = read_subckts(SCHEMATIC)
    devices = flatten(subckts, "comparator")
    layout = db.Layout()
    layout.dbu = 0.001
    top = Sheet(layout, "comparator")

    # capacitors
    pin_cap = Sheet(layout, "comparator_pin_mim")
    pin_terms, _ = mim(pin_cap, 0.0, take(devices, PIN_CAP))
    loop_cap = Sheet(layout, "comparator_loop_mim")
    loop_terms, _ = mim(loop_cap, 0.0, take(devices, LOOP_CAP))
    limit = pin_cap.cell.dbbox().width()

    # transistor rows and resistor
    rows = mos_rows(devices, limit)
    check_junctions(subckts, rows)
    sheets = row_sheets(layout, rows)
    stacks = [sheet for sheet in sheets if sheet.group == "stack"]
    resistors, _ = bias_resistor(layout, take(devices, BIAS_RES))
    if devices:
        sys.exit("not placed: " + " ".join(sorted(devices)))

    # bands under the pin capacitor: one a stack row, then the other rows shelved and the
    # gain shelf on its own, with the resistor sheets to the right of the capacitor
    bands = [[sheet] for sheet in stacks]
    width, group = 0.0, None
    for sheet in [sheet for sheet in sheets if sheet.group != "stack"]:
        box = sheet.cell.dbbox()
        opens = (sheet.group == GAIN) != (group == GAIN)
        group = sheet.group
        if len(bands) == len(stacks) or opens or width + box.width() > limit:
            bands.append([])
            width = 0.0
        bands[-1].append(sheet)
        width += box.width() + GAP
    for band in bands:
        x = 0.0
        for sheet in band:
            sheet.x = x - sheet.cell.dbbox().left
            x += sheet.cell.dbbox().width() + GAP
    right_x = limit + GAP
    for band, sheet in zip(bands, resistors):
        sheet.x = right_x - sheet.cell.dbbox().left
        band.append(sheet)
    pin_cap.x = 0.0
    loop_cap.x = right_x - loop_cap.cell.dbbox().left
    cap_band = [pin_cap, loop_cap]

    def placed(members):
        return [(n, x + sheet.x, y + sheet.y, d) for sheet in members for n, x, y, d in sheet.terms]

    pin_cap.terms, loop_cap.terms = pin_terms, loop_terms
    channels = bands + [cap_band]

    # spines for nets that leave their channel, and for ports, clear of the capacitors
    seen = {}
    for index, members in enumerate(channels):
        for net, x, _, _ in placed(members):
            seen.setdefault(net, {}).setdefault(index, []).append(x)
    keep_out = [(-10.0, limit + 1.0),
                (loop_cap.x - 1.0, loop_cap.x + loop_cap.cell.dbbox().right + 1.0)]
    slots = [s(right_x + k * SPINE_PITCH) for k in range(200)]
    slots = [x for x in slots if not any(a <= x <= b for a, b in keep_out)]
    spines = {}
    for net in sorted((n for n in seen if len(seen[n]) > 1 or n in PORTS),
                      key=lambda n: (n not in QUIET, -sum(len(v) for v in seen[n].values()))):
        want = statistics.median(x for xs in seen[net].values() for x in xs)
        spines[net] = min(slots, key=lambda x: abs(x - want))
        slots.remove(spines[net])
        if net in QUIET:
            slots = [x for x in slots if abs(x - spines[net]) > 2.5 * SPINE_PITCH]
    plans = [guarded_tracks(placed(members), spines, QUIET) for members in channels]

    def depth(index):
        return 1.2 + plans[index][1] * TRACK_PITCH

    # vertical plan: bands up from the capacitor's lower edge, the capacitor band
    # above its land, and any band that would reach the land above that
    cap_box = pin_cap.cell.dbbox()
    land = cap_box.top - 1.2
    pin_cap.y = -cap_box.bottom
    loop_cap.y = pin_cap.y + cap_box.top - loop_cap.cell.dbbox().top
    cap_top = pin_cap.y + cap_box.top + depth(len(bands)) + 1.5
    y, above = 0.0, False
    for index, band in enumerate(bands):
        height = max(sheet.cell.dbbox().height() for sheet in band) + depth(index)
        if not above and y + height > pin_cap.y + land - 1.0:
            y, above = max(y, cap_top), True
        for sheet in band:
            sheet.y = y - sheet.cell.dbbox().bottom
        y += height + 1.5
    y = max(y, cap_top)
    areas = {}
    for index, band in enumerate(bands):
        height = max(sheet.cell.dbbox().height() for sheet in band) + depth(index)
        for sheet in band:
            areas[sheet.group] = areas.get(sheet.group, 0.0) + sheet.cell.dbbox().width() * height

    # blocks and channels
    reach = {}
    for sheet in sheets + resistors + cap_band:
        top.cell.insert(db.DCellInstArray(sheet.cell.cell_index(), db.DTrans(sheet.x, sheet.y)))
    for index, members in enumerate(channels):
        base = max(sheet.y + sheet.cell.dbbox().top for sheet in members)
        draw_channel(top, placed(members), spines, plans[index][0], base, 1, reach)

    # spines, ports to the top edge
    port_spines(top, spines, reach, PORTS, y)
    report("comparator", top, spines, areas)
    write(layout, OUT)


if __name__ == "__main__":
    main()
