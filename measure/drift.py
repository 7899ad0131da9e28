"""Held-code drift: the whole macro trims itself at 27 C, then the code is held from 0 to 70 C and 1.62 to 1.98 V.

The search needs the co-simulated logic, which serves one analysis a run, so it runs apart from the
held points. Those run on the blocks alone with the code on the trim mirror's inputs.
"""

import re
import sys
from pathlib import Path

from measure.spice_runs import COSIM, NUMBER, MeasureError, deck, expand, signoff_environment, simulate, with_local_cosim

TEMPERATURES = (0.0, 27.0, 70.0)
SUPPLIES = (1.62, 1.80, 1.98)
TARGET = 1.00


def parse_code(text):
    """The code that the search chose, from the line 'code = N' of the search run."""
    found = re.findall(rf"(?m)^code\s*=\s*({NUMBER})\s*$", text)
    if len(found) != 1:
        raise MeasureError(f"the search run printed {len(found)} codes, not one")
    code = float(found[0])
    if code != int(code) or not 0 <= code <= 63:
        raise MeasureError(f"code {found[0]} is not a trim code")
    return int(code)


def parse_held(text):
    """{(temperature, supply): master current in uA} from the lines 'held T V I' of the held run."""
    held = {}
    for line in re.findall(r"(?m)^held\b.*$", text):
        words = line.split()
        if len(words) != 4 or not all(re.fullmatch(NUMBER, word) for word in words[1:]):
            raise MeasureError(f"unreadable line: {line!r}")
        point = (float(words[1]), float(words[2]))
        if point in held:
            raise MeasureError(f"point {point} is printed twice")
        held[point] = float(words[3])
    wanted = {(temperature, supply) for temperature in TEMPERATURES for supply in SUPPLIES}
    if missing := sorted(wanted - set(held)):
        raise MeasureError(f"no held current at {missing}")
    if extra := sorted(set(held) - wanted):
        raise MeasureError(f"held current at unplanned points {extra}")
    if low := [point for point, current in held.items() if not current > TARGET / 2]:
        raise MeasureError(f"master current below half its value at {low}, a zero or failed operating point")
    return held


def figures(held):
    """Worst deviation from 1.00 uA, and the largest spread over supply at one temperature and over temperature at one supply, in %."""
    deviation = max(abs(current / TARGET - 1) * 100 for current in held.values())
    supply_share = max(max(held[(t, v)] for v in SUPPLIES) - min(held[(t, v)] for v in SUPPLIES) for t in TEMPERATURES) / TARGET * 100
    temp_share = max(max(held[(t, v)] for t in TEMPERATURES) - min(held[(t, v)] for t in TEMPERATURES) for v in SUPPLIES) / TARGET * 100
    return {"drift_pct": deviation, "supply_share_pct": supply_share, "temp_share_pct": temp_share, "held_points": len(held)}


def main():
    try:
        folder, root, header, netlist, kit_cells = signoff_environment()
    except KeyError as missing:
        print(f"drift: {missing} is not set", file=sys.stderr)
        return 2
    try:
        link = folder / COSIM
        link.unlink(missing_ok=True)
        link.symlink_to(root / "build/rtl" / COSIM)
        search = expand(root / "benches/macro.sp", root).replace("\n.control\n", "\n.control\noption temp = 27\n", 1)
        search_log = simulate(folder, "search", with_local_cosim(deck("drift search at 27 C", header, netlist, kit_cells, search), root))
        code = parse_code(search_log)
        bits = " ".join(f"trim{bit} = {code >> bit & 1}" for bit in range(6))
        held_body = expand(root / "benches/drift_held.sp", root)
        held_log = simulate(folder, "held", deck("drift held code", header, netlist, kit_cells, held_body, f".param {bits}"))
        values = figures(parse_held(held_log))
    except (MeasureError, OSError, ValueError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for log in (search_log, held_log):
        print("".join(re.findall(r"(?m)^Total analysis time.*\n", log)), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
