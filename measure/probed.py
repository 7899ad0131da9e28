"""A deck of benches/ run as a command bench, so that its device probes reach the extracted cells.

Usage: python3 -m measure.probed BENCH (runs benches/BENCH.sp in $SIGNOFF_DIR and prints its figures)
"""

import re
import sys

from measure.spice_runs import COSIM, MeasureError, deck, expand, signoff_environment, simulate, with_local_cosim


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m measure.probed BENCH", file=sys.stderr)
        return 2
    name = argv[0]
    try:
        folder, root, header, netlist, kit_cells = signoff_environment()
    except KeyError as missing:
        print(f"{name}: {missing} is not set", file=sys.stderr)
        return 2
    try:
        path = root / "benches" / f"{name}.sp"
        title = path.read_text().split("\n")[0] if path.is_file() else name
        body = expand(path, root)
        if COSIM in body:
            link = folder / COSIM
            link.unlink(missing_ok=True)
            link.symlink_to(root / "build/rtl" / COSIM)
            body = with_local_cosim(body, root)
        log = simulate(folder, name, deck(title, header, netlist, kit_cells, body))
    except (MeasureError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("".join(re.findall(r"(?m)^\S+ = \S+\n|^Total analysis time.*\n", log)), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
