"""Device probes of a bench (@m.PATH.mMODEL[PARAMETER]) mapped onto the flat extracted netlists.

An extracted cell keeps the schematic's net names but numbers its devices, and may draw one
schematic device as several fingers. A probe into such a cell is resolved through the cell's
schematic to the device's nets, model and length, and replaced by the extracted devices that
carry the same terminals; their widths must add up to the schematic's.
"""

import re
from pathlib import Path

from measure.spice_runs import NUMBER, MeasureError

PROBE = re.compile(r"@m\.([\w.]+)\.m(sky130_fd_pr__\w+)\[(\w+)\]", re.I)
KIT = "sky130_fd_pr__"


def cards(text):
    """Lines of a netlist with '+' continuations joined, comments and '$' remarks dropped."""
    lines = []
    for raw in text.split("\n"):
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def subcircuits(text, scope=None):
    """{name: {'ports': [...], 'lines': [[words], ...]}} of a netlist, and the top-level lines under scope."""
    found, current = {}, None
    for line in cards(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = found.setdefault(words[1].lower(), {"ports": [w.lower() for w in words[2:] if "=" not in w],
                                                          "lines": []})
        elif key == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
        elif scope is not None:
            scope.append(words)
    return found


def instance(words):
    """(name, nodes, subcircuit, parameters) of an X line."""
    positional = [w for w in words[1:] if "=" not in w]
    if not positional:
        raise MeasureError(f"instance {words[0]} names no subcircuit")
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
    return words[0].lower(), [n.lower() for n in positional[:-1]], positional[-1].lower(), params


def value(text):
    """A device size in um, as the kit's netlists give it (scale 1e-6)."""
    if not re.fullmatch(NUMBER, text):
        raise MeasureError(f"unreadable size {text!r}")
    return float(text)


def schematic_device(cells, cell, path):
    """Nodes (in the cell's flat net names), model and sizes of the device at path inside cell."""
    scope, names, prefix = cells[cell], {}, ""
    parts = path.split(".")
    for depth, part in enumerate(parts):
        lines = [instance(w) for w in scope["lines"] if w[0].lower() == part]
        if len(lines) != 1:
            raise MeasureError(f"{cell} schematic has {len(lines)} instances {part} on the path {path}")
        name, nodes, model, params = lines[0]
        nodes = [names.get(n, prefix + n) for n in nodes]
        if depth == len(parts) - 1:
            if not model.startswith(KIT):
                raise MeasureError(f"{path} in {cell} is a {model}, not a kit device")
            return nodes, model, value(params.get("w", "0")), value(params.get("l", "0"))
        if model not in cells:
            raise MeasureError(f"no schematic of {model} on the path {path}")
        scope = cells[model]
        names = dict(zip(scope["ports"], nodes))
        prefix = prefix + name + "_"
    raise MeasureError(f"empty probe path in {cell}")


def extracted_devices(subckt, nodes, model, length, known=None):
    """Names and widths of the extracted devices with the schematic device's terminals, drain and source either way.

    A net outside known (an inner net of a repeated cell, which the extraction names by position)
    matches any net of the extracted device.
    """
    drain, gate, source, body = nodes

    def same(extracted, schematic):
        return extracted == schematic or (known is not None and schematic not in known)

    found = []
    for words in subckt["lines"]:
        if not words[0].lower().startswith("x"):
            continue
        name, terminals, kind, params = instance(words)
        if kind != model or len(terminals) != 4 or abs(value(params.get("l", "0")) - length) > 1e-3:
            continue
        ends = [(terminals[0], terminals[2]), (terminals[2], terminals[0])]
        if same(terminals[1], gate) and same(terminals[3], body) and any(
                same(a, drain) and same(b, source) for a, b in ends):
            found.append((name, value(params.get("w", "0"))))
    return found


def nets(subckt):
    return {n for words in subckt["lines"] if words[0].lower().startswith("x") for n in instance(words)[1]} | set(subckt["ports"])


def resolve(path, model, top, cells, schematics, used=None):
    """Extracted probe paths for one schematic probe path, or [path] where no extracted cell lies on it."""
    parts = path.lower().split(".")
    scope, walked = top, []
    for depth, part in enumerate(parts):
        lines = [instance(w) for w in scope if w[0].lower() == part]
        if len(lines) != 1:
            return [path]
        _, _, kind, _ = lines[0]
        walked.append(part)
        if kind not in cells:
            return [path]
        if kind in schematics and depth + 1 < len(parts):
            rest = ".".join(parts[depth + 1:])
            if any(w[0].lower() == parts[depth + 1] for w in cells[kind]["lines"]):
                break
            nodes, device_model, width, length = schematic_device(schematics, kind, rest)
            if device_model != model.lower():
                raise MeasureError(f"probe {path} names {model}, the schematic has {device_model}")
            fingers = extracted_devices(cells[kind], nodes, device_model, length)
            if not fingers and used is not None:
                # an inner net named by position: the next device of the same terminals that no
                # earlier probe took, so that the probes of a repeated cell each get their own
                known = nets(cells[kind])
                if sum(n in known for n in nodes) < 2:
                    raise MeasureError(f"{rest} of {kind} has too few named terminals to be found")
                signature = (".".join(walked), device_model, tuple(n if n in known else "*" for n in nodes), length)
                free = [(n, w) for n, w in extracted_devices(cells[kind], nodes, device_model, length, known)
                        if n not in used.setdefault(signature, {}).values() and abs(w - width) <= 0.01 * width]
                if path in used[signature]:
                    fingers = [f for f in extracted_devices(cells[kind], nodes, device_model, length, known)
                               if f[0] == used[signature][path]]
                elif free:
                    used[signature][path] = free[0][0]
                    fingers = [free[0]]
            total = sum(w for _, w in fingers)
            if not fingers or abs(total - width) > 0.01 * width:
                raise MeasureError(f"{rest} of {kind} ({width} um wide) matches extracted devices of {total} um in all")
            return [".".join(walked + [name]) for name, _ in fingers]
        scope = cells[kind]["lines"]
    return [path]


def read_schematic(path, seen=()):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no schematic {path}")
    text = []
    for line in path.read_text().split("\n"):
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match and (path.parent / match[1]).resolve() not in seen:
            text.append(read_schematic(path.parent / match[1], (*seen, path.resolve())))
        elif not match:
            text.append(line)
    return "\n".join(text)


def map_probes(body, netlist_text, root):
    """The bench text with every probe into an extracted cell replaced by its extracted devices."""
    top = []
    cells = subcircuits(netlist_text)
    for name, cell in subcircuits(body, top).items():
        cells.setdefault(name, cell)
    # flat cells with a schematic of their own: extracted, or a schematic of kit devices only,
    # which resolve() leaves alone because its device names stand
    flat = [name for name, cell in cells.items()
            if not any(instance(w)[2] in cells for w in cell["lines"] if w[0].lower().startswith("x"))
            and Path(root, "spice", f"{name}.spice").is_file()]
    schematics = {}
    for name in flat:
        for key, cell in subcircuits(read_schematic(Path(root, "spice", f"{name}.spice"))).items():
            schematics.setdefault(key, cell)

    used = {}

    def replace_line(line):
        probes = list(PROBE.finditer(line))
        if not probes:
            return line
        mapped = []
        for probe in probes:
            paths = resolve(probe[1], probe[2], top, cells, schematics, used)
            mapped.append((probe, [f"@m.{p}.m{probe[2]}[{probe[3]}]" for p in paths]))
        if all(len(paths) == 1 for _, paths in mapped):
            for probe, paths in reversed(mapped):
                line = line[:probe.start()] + paths[0] + line[probe.end():]
            return line
        if line.lstrip().lower().startswith("save"):
            for probe, paths in reversed(mapped):
                line = line[:probe.start()] + " ".join(paths) + line[probe.end():]
            return line
        if line.lstrip().lower().startswith("alter"):
            if len(mapped) != 1:
                raise MeasureError(f"an alter of several split devices: {line.strip()}")
            probe, paths = mapped[0]
            return "\n".join(line[:probe.start()] + p + line[probe.end():] for p in paths)
        for probe, paths in reversed(mapped):
            line = line[:probe.start()] + "(" + " + ".join(paths) + ")" + line[probe.end():]
        return line

    return "\n".join(replace_line(line) for line in body.split("\n"))
