"""Start-up bench on the schematic or the extracted core: benches/startup.sp with its OTA offset cases.

The offset cases alter the threshold of the OTA input pair. An extracted core has the pair as
numbered fingers, so the pair's devices are found by their gate nets in the netlist that signoff
hands over, and every finger of a side gets the same shift.
"""

import re
import sys
from pathlib import Path

from measure.spice_runs import MeasureError, deck, expand, signoff_environment, simulate

PAIR_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
# the core feeds vb to the OTA's first input (xmi1)
GATES = {"first": "vb"}
SCHEMATIC_PAIR = {"first": ["xota.xmi1"], "second": ["xota.xmi2"]}
OFFSET_ALTER = re.compile(r"^(\s*)alter @m\.xcore\.xota\.xmi(1|2)\.m" + PAIR_MODEL + r"\[delvto\] = (\S+)\s*$", re.M)


def subcircuit(text, name):
    """Instance lines of one .subckt in a netlist, with '+' lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            return lines
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    raise MeasureError(f"no subcircuit {name} in the netlist")


def pair_devices(text):
    """{'first': [instance path under xcore], 'second': [...]} of the OTA input pair.

    An extraction need not keep the schematic's net names, so the pair is taken as the core's
    lvt PMOS devices, which split into two equal sides by their gate nets. Sides are ordered by
    gate net name (vb before va where names are kept); the bench runs both signs of the offset.
    """
    core = subcircuit(text, "bgr_core")
    if any(line.split()[0].lower() == "xota" for line in core):
        return SCHEMATIC_PAIR
    by_gate = {}
    for line in core:
        words = [word for word in line.split() if "=" not in word]
        if len(words) == 6 and words[5] == PAIR_MODEL:
            by_gate.setdefault(words[2], []).append(words[0].lower())
    gates = sorted(by_gate, key=lambda gate: (gate != GATES["first"], gate))
    if len(gates) != 2 or len(by_gate[gates[0]]) != len(by_gate[gates[1]]):
        raise MeasureError(f"OTA input pair not found in the extracted core: lvt PMOS by gate net {by_gate}")
    return {"first": by_gate[gates[0]], "second": by_gate[gates[1]]}


def with_pair(body, devices):
    """The bench text with each alter of xmi1 or xmi2 repeated for every device of that side."""
    sides = {"1": "first", "2": "second"}

    def repeat(match):
        indent, side, value = match[1], sides[match[2]], match[3]
        return "\n".join(f"{indent}alter @m.xcore.{path}.m{PAIR_MODEL}[delvto] = {value}" for path in devices[side])

    changed, count = OFFSET_ALTER.subn(repeat, body)
    if count == 0 or count % 2:
        raise MeasureError(f"the bench has {count} pair alters, not pairs of them")
    return changed


def main():
    try:
        folder, root, header, netlist, kit_cells = signoff_environment()
    except KeyError as missing:
        print(f"startup: {missing} is not set", file=sys.stderr)
        return 2
    try:
        devices = pair_devices(Path(netlist).read_text())
        body = with_pair(expand(root / "benches/startup.sp", root), devices)
        log = simulate(folder, "startup", deck("startup with the OTA offset cases", header, netlist, kit_cells, body))
    except (MeasureError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"pair_fingers = {len(devices['first'])}")
    print("".join(re.findall(r"(?m)^\S+ = \S+\n|^Total analysis time.*\n", log)), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
