"""Decks assembled from the project's benches and run in ngspice for command benches."""

import os
import re
import subprocess
from pathlib import Path

COSIM = "trim_cosim.vvp"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


def expand(path, root, parents=()):
    """The deck's text with the project's .include files read in and $ROOT filled, less titles and .end cards."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no file {path}")
    if path.resolve() in parents:
        raise MeasureError(f"{path} includes itself")
    lines = path.read_text().replace("$ROOT", str(root)).split("\n")
    if path.suffix == ".sp":
        lines = lines[1:]
    out = []
    for line in lines:
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            target = Path(match[1]) if Path(match[1]).is_absolute() else path.parent / match[1]
            out.append(expand(target, root, (*parents, path.resolve())))
        elif line.strip().lower() != ".end":
            out.append(line)
    return "\n".join(out)


def deck(title, header, netlist, kit_cells, body, extra=""):
    """The deck of a command bench, with its device probes mapped onto the extracted cells of the netlist."""
    from measure.probes import map_probes
    body = map_probes(body, Path(netlist).read_text(), Path.cwd())
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', f'.include "{kit_cells}"', body, extra, ".end", ""])


def with_local_cosim(text, root):
    """ngspice lowers the case of a path in sim_args, so the compiled logic is linked beside the deck."""
    return text.replace(f"{root}/build/rtl/{COSIM}", COSIM)


def simulate(folder, name, text):
    path = Path(folder, f"{name}.sp")
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    Path(folder, f"{name}.log").write_text(log)
    problems = [line for line in log.split("\n") if re.match(r"\s*(Error|ERROR|Fatal|FATAL)\b|\s*error:", line)]
    if done.returncode != 0 or problems:
        raise MeasureError(f"ngspice failed on {name} (exit {done.returncode}): {problems[:1]}; see {folder}/{name}.log")
    return log


def signoff_environment():
    """Run folder, project root, header, netlist and kit standard cells of a command bench; KeyError names a missing variable."""
    return (Path(os.environ["SIGNOFF_DIR"]), Path.cwd(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            Path(os.environ["PDK_ROOT"], KIT_CELLS))
