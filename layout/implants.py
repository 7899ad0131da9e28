"""Implant enclosure of diffusion and tap in a drawn block.

SKY130 periphery rules nsd.5a and psd.5a: nsdm and psdm enclose every diffusion or tap they
select by 0.125 um, except along a butting edge, where the diffusion runs on under the other
implant. The kit's KLayout deck that signoff's drc runs holds no implant enclosure rule, and
signoff's drc passed a trim mirror whose tap corners its nsdm did not enclose. This script
checks both rules on diffusion and tap together:

    python layout/implants.py build/gds/CELL.gds CELL

It prints one line for each short edge and exits 1 if there is any; a file it cannot read, a
missing cell or a cell with no diffusion or tap is an error (exit 2), never a pass.
"""
import sys

import klayout.db as db

from draw import LAYERS

ENCLOSURE = 0.125  # um, nsd.5a and psd.5a
RULES = (("nsd.5a", "nsdm", "psdm"), ("psd.5a", "psdm", "nsdm"))


class LayoutError(Exception):
    pass


def regions(path, cell):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from error
    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"{path}: no cell named {cell}")
    found = {}
    for name in ("diff", "tap", "nsdm", "psdm"):
        index = layout.find_layer(*LAYERS[name])
        found[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        found[name].merge()
    if (found["diff"] + found["tap"]).is_empty():
        raise LayoutError(f"{path}: cell {cell} holds no diffusion or tap")
    return found, layout.dbu


def short_edges(found, dbu):
    """(rule, enclosure in um, edge pair in um) for every edge closer than ENCLOSURE."""
    active = (found["diff"] + found["tap"]).merged()
    distance = round(ENCLOSURE / dbu)
    shorts = []
    for rule, implant_name, other_name in RULES:
        implant, other = found[implant_name], found[other_name]
        selected = active & implant
        # a butting edge: the same diffusion goes on across it under the other implant
        butting = selected.edges() & (active & other).edges()
        pairs = implant.enclosing_check(selected, distance, False, db.Metrics.Euclidian)
        for pair in pairs.each():
            inner = db.Edges(pair.second)
            if (inner - butting).is_empty():
                continue
            shorts.append((rule, pair.distance() * dbu, pair.to_dtype(dbu)))
    return sorted(shorts, key=lambda item: item[1])


def main(argv):
    if len(argv) != 3:
        print("usage: implants.py LAYOUT.gds CELL", file=sys.stderr)
        return 2
    path, cell = argv[1], argv[2]
    try:
        found, dbu = regions(path, cell)
    except LayoutError as error:
        print(f"implants: {error}", file=sys.stderr)
        return 2
    shorts = short_edges(found, dbu)
    for rule, enclosure, pair in shorts:
        print(f"{cell}: {rule} enclosure {enclosure:.3f} um < {ENCLOSURE} um at {pair}")
    if shorts:
        print(f"{cell}: {len(shorts)} short implant edges, smallest {shorts[0][1]:.3f} um")
        return 1
    print(f"{cell}: nsd.5a and psd.5a met on every diffusion and tap")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
