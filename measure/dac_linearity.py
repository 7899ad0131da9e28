"""DNL and INL of the three output DACs from the unit currents of one mismatch sample.

The unit currents come from one operating point at code 63. The current at code k is the
sum of the unit currents of the set bits, and the LSB is the full-scale current over 63.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.probes import map_probes
from measure.spice_runs import MeasureError as RunError

DACS = ("cc", "ota", "fb")
BITS = 6
CODES = 2 ** BITS
# each unit read at its cascode, whose gate is its bit line, so that a drawn DAC's units are found
UNIT_MODEL = "msky130_fd_pr__nfet_01v8_lvt"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


def unit_names():
    """(bit, index) of every unit cell, as the instances xu<bit>_<index> in bias_dac."""
    return [(bit, index) for bit in range(BITS) for index in range(2 ** bit)]


def transfer(units):
    """Code currents 0 to 63 from units[bit], the list of that bit's unit currents."""
    if len(units) != BITS:
        raise MeasureError(f"expected {BITS} bits, got {len(units)}")
    weights = []
    for bit, currents in enumerate(units):
        if len(currents) != 2 ** bit:
            raise MeasureError(f"bit {bit} has {len(currents)} units, expected {2 ** bit}")
        weights.append(float(np.sum(currents)))
    codes = np.arange(CODES)
    return np.array([sum(weights[bit] for bit in range(BITS) if code >> bit & 1) for code in codes])


def linearity(units):
    """(dnl, inl) in LSB: arrays over the 63 steps and the 64 codes."""
    current = transfer(units)
    lsb = current[-1] / (CODES - 1)
    if not math.isfinite(lsb) or lsb <= 0:
        raise MeasureError(f"full-scale current {current[-1]:g} A gives no LSB")
    dnl = np.diff(current) / lsb - 1
    inl = current / lsb - np.arange(CODES)
    return dnl, inl


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values)
    return float(values[np.argmax(np.abs(values))])


def deck_text(header, netlist, root, pdk_root, vdd):
    lines = [
        "dac unit currents at code 63",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/spice/dac_bias.spice"',
        f'.include "{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"',
        "",
        f"vsupply vdd 0 {vdd}",
        f"vcode code 0 {vdd}",
        "imaster vdd imaster 1u",
        "ibias vdd ibias 0.25u",
        "xbias vdd 0 imaster ibias vbn vcn dac_bias",
    ]
    for dac in DACS:
        bits = " ".join(f"{dac}{bit}" for bit in reversed(range(BITS)))
        lines += [f"xbuf_{dac}{bit} code 0 0 vdd vdd {dac}{bit} sky130_fd_sc_hd__buf_2" for bit in range(BITS)]
        lines.append(f"xdac_{dac} vdd 0 vbn vcn {bits} pin_{dac} bias_dac")
        lines.append(f"xload_{dac} pin_{dac} pin_{dac} vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58")
    lines += ["", ".control", "set num_threads=1", "set numdgt=10", "op"]
    for dac in DACS:
        for bit, index in unit_names():
            name = f"unit_{dac}_{bit}_{index}"
            lines.append(f"let {name} = @m.xdac_{dac}.xu{bit}_{index}.xmc.{UNIT_MODEL}[id]")
            lines.append(f"print {name}")
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_units(text):
    """{dac: units[bit][index]} from the printed lines unit_<dac>_<bit>_<index> = value."""
    found = {}
    for name, value in re.findall(r"(?m)^unit_(\w+?)\s*=\s*(\S+)\s*$", text):
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise MeasureError(f"unit_{name} = {value} is not a number")
        if f"unit_{name}" in found:
            raise MeasureError(f"unit_{name} is printed twice")
        found[f"unit_{name}"] = float(value)
    units = {}
    for dac in DACS:
        units[dac] = [[] for _ in range(BITS)]
        for bit, index in unit_names():
            key = f"unit_{dac}_{bit}_{index}"
            if key not in found:
                raise MeasureError(f"{key} is missing from the simulation output")
            units[dac][bit].append(found[key])
    return units


def figures(units):
    result = {}
    for dac in DACS:
        dnl, inl = linearity(units[dac])
        result[f"dnl_{dac}_lsb"] = abs(worst(dnl))
        result[f"inl_{dac}_lsb"] = abs(worst(inl))
    return result


def simulate(folder, deck):
    path = Path(folder, "dac_linearity.sp")
    path.write_text(deck)
    log = Path(folder, "dac_linearity.log")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    problems = [line for line in text.split("\n") if re.match(r"\s*(Error|ERROR|Fatal|FATAL)\b|\s*error:", line)]
    if done.returncode != 0 or problems:
        raise MeasureError(f"ngspice failed (exit {done.returncode}): {problems[:1]}; see {log}")
    return text


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        deck = deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.getcwd(),
                         os.environ["PDK_ROOT"], float(os.environ["SIGNOFF_VDD"]))
        deck = map_probes(deck, Path(os.environ["SIGNOFF_NETLIST"]).read_text(), Path.cwd())
        text = simulate(folder, deck)
        values = figures(parse_units(text))
    except KeyError as missing:
        print(f"dac_linearity: {missing} is not set", file=sys.stderr)
        return 2
    except (MeasureError, RunError, ValueError, OSError) as error:
        print(f"dac_linearity: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print("".join(re.findall(r"(?m)^Total analysis time.*\n", text)), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
