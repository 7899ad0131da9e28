"""Device area of each revtrim block, summed from its schematic netlist."""

import argparse
import re
import sys
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
BLOCKS = {
    "bgr_core": ("spice/bgr_core.spice", 1),
    "trim_mirror": ("spice/trim_mirror.spice", 1),
    "dac_bias": ("spice/dac_bias.spice", 1),
    "bias_dac": ("spice/bias_dac.spice", 3),
    "comparator": ("spice/comparator.spice", 1),
}
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class NetlistError(Exception):
    pass


def read_lines(path, parents=()):
    """Logical lines of a netlist, with .include files read in and '+' lines joined."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no file {path}")
    if path.resolve() in parents:
        raise NetlistError(f"{path} includes itself")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", text, re.I)
        if match:
            lines += read_lines(path.parent / match[1], (*parents, path.resolve()))
        elif text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation with no line before it")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text.strip())
    return lines


def subcircuits(lines):
    """{name: [instance lines]} of every .subckt in the lines."""
    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} inside {current}")
            current = words[1]
            found[current] = []
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt")
            current = None
        elif current is not None and keyword[0] == "x":
            found[current].append(line)
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return found


def size(words, key, line):
    values = [word.split("=", 1)[1] for word in words if word.lower().startswith(key + "=")]
    if len(values) != 1 or not NUMBER.fullmatch(values[0]):
        raise NetlistError(f"no readable {key}= in {line!r}")
    return float(values[0])


def area(name, cells, stack=()):
    """{'gate': um2, 'mim': um2, 'resistor': um2, 'pnp': count, 'devices': count} of one subcircuit, its children included."""
    if name not in cells:
        raise NetlistError(f"no subcircuit {name}")
    if name in stack:
        raise NetlistError(f"{name} instantiates itself")
    total = {"gate": 0.0, "mim": 0.0, "resistor": 0.0, "pnp": 0, "devices": 0}
    for line in cells[name]:
        words = line.split()
        params = [word for word in words if "=" in word]
        model = [word for word in words[1:] if "=" not in word][-1]
        if model.startswith(KIT_PREFIX + "pnp"):
            total["pnp"] += 1
            total["devices"] += 1
        elif model.startswith(KIT_PREFIX):
            width, length = size(params, "w", line), size(params, "l", line)
            kind = "mim" if "cap_mim" in model else "resistor" if "res_" in model else "gate"
            if kind == "gate" and "fet" not in model:
                raise NetlistError(f"unknown kit device {model}")
            total[kind] += width * length
            total["devices"] += 1
        else:
            if any(word.lower().startswith("m=") for word in params):
                raise NetlistError(f"m= on subcircuit {model} in {name}")
            child = area(model, cells, (*stack, name))
            for key in total:
                total[key] += child[key]
    return total


def block_areas(root):
    table = {}
    for block, (path, copies) in BLOCKS.items():
        cells = subcircuits(read_lines(Path(root, path)))
        one = area(block, cells)
        table[block] = {key: value * copies for key, value in one.items()} | {"copies": copies}
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default=".", help="the project's root")
    args = parser.parse_args(argv)
    try:
        table = block_areas(args.root)
    except (NetlistError, OSError, IndexError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(f"{'block':12s} {'copies':>6s} {'devices':>8s} {'pnp':>4s} {'gate_um2':>10s} {'mim_um2':>10s} {'resistor_um2':>13s}")
    for block, row in table.items():
        print(f"{block:12s} {row['copies']:6d} {row['devices']:8d} {row['pnp']:4d} {row['gate']:10.0f} {row['mim']:10.0f} {row['resistor']:13.0f}")
    for key in ("gate", "mim", "resistor"):
        print(f"total_{key}_um2 = {sum(row[key] for row in table.values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
