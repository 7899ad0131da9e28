"""Datasheet plots of revtrim, drawn from the printed output of signoff runs.

This script generated every doc/datasheet_*.png, and each PNG names it as its Software, with its
caption as its Description. The plots read these lines of the runs:

| Plot | Bench and run folder | Lines read |
|---|---|---|
| datasheet_temperature | model, CORNER/command.log at tt, ss_cold and ff_hot | point TEMP_C TRANSISTORS_UA MODEL_UA, code = N, model_error_pct = X |
| datasheet_untrimmed | untrimmed (make mismatch), CORNER_sample_N/run.log | untrimmed_ua = X |
| datasheet_trim_transfer | trim_sweep at tt | sweep CODE MASTER_UA COPY_UA |
| datasheet_dac | dac at tt | dac NAME CODE CURRENT_UA |
| datasheet_startup | datasheet_startup at tt | startup.txt from wrdata, startup_us = X |
| datasheet_loop | datasheet_loop at tt | loop.txt from wrdata, ugf_hz = X, phase_margin_deg = X |

A bench read at one corner uses its nominal run where the run has one, and otherwise its lowest
mismatch sample. The caption says which, and whether a curve comes from the schematic or an
extracted cell, as the run's cells.spice lists them. Every input is read before the first plot is
drawn, so a missing or incomplete input writes nothing.
"""

import argparse
import math
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = 64
TEMPERATURES = tuple(range(0, 71, 10))
DACS = ("cc", "ota", "fb")
PLOTS = ("temperature", "untrimmed", "trim_transfer", "dac", "startup", "loop")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
CELL_COMMENT = re.compile(r"^\* (?P<cell>\w+)(?P<extracted>, extracted\b.*)?$", re.M)

SIZE_IN = (6.4, 4.0)
DPI = 100
MAX_BYTES = 80_000
SOFTWARE = "revtrim doc/plots.py"
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
RAMP_END_US = 10
LOOP_TOP_HZ = 1e6


class PlotError(Exception):
    pass


# printed lines

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: unreadable value {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: value {text!r} is not finite")
    return value


def code_number(text, where):
    value = number(text, where)
    if value != int(value) or not 0 <= value < CODES:
        raise PlotError(f"{where}: {text!r} is not a code from 0 to {CODES - 1}")
    return int(value)


def figure(text, name, where):
    """The last value that a log prints as 'name = number'."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S*)\s*$", text, re.M)
    if not values:
        raise PlotError(f"{where}: no {name}")
    return number(values[-1], where)


def rows(text, word, fields, where):
    """The words after `word` on every line that starts with it, each line exactly `fields` words."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != word:
            continue
        if len(words) != fields + 1:
            raise PlotError(f"{where}: garbled line {line.strip()!r}")
        found.append(words[1:])
    if not found:
        raise PlotError(f"{where}: no '{word}' lines")
    return found


def by_code(pairs, where):
    """An array of CODES values from (code, value) pairs, each code exactly once."""
    values = [None] * CODES
    for code, value in pairs:
        if values[code] is not None:
            raise PlotError(f"{where}: code {code} printed twice")
        values[code] = value
    missing = [code for code, value in enumerate(values) if value is None]
    if missing:
        raise PlotError(f"{where}: codes {missing} missing")
    return np.array(values)


def sweep_lines(text, where):
    """Master (SEARCH low) and copy (SEARCH high) in uA at each code, from 'sweep CODE MASTER COPY'."""
    found = [(code_number(code, where), number(master, where), number(copy, where))
             for code, master, copy in rows(text, "sweep", 3, where)]
    master = by_code([(code, value) for code, value, _ in found], where)
    copy = by_code([(code, value) for code, _, value in found], where)
    return master, copy


def dac_lines(text, dac, where):
    """One DAC's pin current in uA at each code, from 'dac NAME CODE CURRENT'."""
    pairs = []
    for name, code, current in rows(text, "dac", 3, where):
        if name not in DACS:
            raise PlotError(f"{where}: unknown dac {name!r}")
        if name == dac:
            pairs.append((code_number(code, where), number(current, where)))
    if not pairs:
        raise PlotError(f"{where}: no lines of dac {dac}")
    return by_code(pairs, where)


def dnl(current):
    """Step of each code from 1 to 63 against the end-point LSB, minus one, in LSB."""
    lsb = (current[-1] - current[0]) / (len(current) - 1)
    if not lsb > 0:
        raise PlotError(f"end-point LSB {lsb:g} is not positive")
    return np.diff(current) / lsb - 1


def model_lines(text, where):
    """Code, model error and (temperatures, transistors, model) from the model bench's log."""
    points = {}
    for temp, transistors, model in rows(text, "point", 3, where):
        temp = number(temp, where)
        if temp in points:
            raise PlotError(f"{where}: temperature {temp:g} C printed twice")
        points[temp] = (number(transistors, where), number(model, where))
    if sorted(points) != list(TEMPERATURES):
        raise PlotError(f"{where}: points at {sorted(points)} C, expected {list(TEMPERATURES)}")
    code = figure(text, "code", where)
    if code != int(code) or not 0 <= code < CODES:
        raise PlotError(f"{where}: code {code:g} is not a trim code")
    table = np.array([(temp, *points[temp]) for temp in TEMPERATURES])
    return int(code), figure(text, "model_error_pct", where), table


def wrdata(path, names):
    """{name: array} from a file that ngspice wrdata wrote with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != list(names):
        raise PlotError(f"{path}: columns {lines[0] if lines else []}, expected {list(names)}")
    table = []
    for count, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise PlotError(f"{path}: line {count} has {len(words)} columns, expected {len(names)}")
        table.append([number(word, f"{path}: line {count}") for word in words])
    if len(table) < 2:
        raise PlotError(f"{path}: {len(table)} rows")
    table = np.array(table)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: {names[0]} does not rise")
    return {name: table[:, index] for index, name in enumerate(names)}


# run folders

def read(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    return path.read_text(errors="replace")


def folder(path):
    path = Path(path)
    if not path.is_dir():
        raise PlotError(f"{path}: no such folder")
    return path


def corner_run(bench, corner):
    """The nominal run of a bench at a corner, else its lowest mismatch sample, with a label."""
    bench = folder(bench)
    if (bench / corner).is_dir():
        return bench / corner, "nominal"
    samples = sorted(int(match["sample"]) for match in map(SAMPLE_FOLDER.match, (p.name for p in bench.iterdir()))
                     if match and match["corner"] == corner)
    if not samples:
        raise PlotError(f"{bench}: no run at {corner}")
    return bench / f"{corner}_sample_{samples[0]}", f"mismatch sample {samples[0]}"


def untrimmed_samples(bench, corners, expected):
    """{corner: array of untrimmed_ua over the samples} from CORNER_sample_N/run.log."""
    bench = folder(bench)
    found = {corner: [] for corner in corners}
    for path in sorted(bench.iterdir()):
        match = SAMPLE_FOLDER.match(path.name)
        if match and match["corner"] in found:
            log = path / "run.log"
            found[match["corner"]].append(figure(read(log), "untrimmed_ua", log))
    for corner, values in found.items():
        if len(values) != expected:
            raise PlotError(f"{bench}: {len(values)} samples at {corner}, expected {expected}")
    return {corner: np.array(values) for corner, values in found.items()}


def netlist(run):
    """'schematic', or the extracted cells with the rest schematic, from the run's cells.spice."""
    path = Path(run) / "cells.spice"
    cells = CELL_COMMENT.findall(read(path))
    if not cells:
        raise PlotError(f"{path}: no cell comments")
    extracted = [cell for cell, mark in cells if mark]
    if not extracted:
        return "schematic"
    return f"extracted {', '.join(extracted)}, other blocks schematic"


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


# inputs of each plot

def read_temperature(args):
    bench = folder(args.model)
    curves, kinds = {}, set()
    for corner in CORNERS:
        log = bench / corner / "command.log"
        curves[corner] = model_lines(read(log), log)
        kinds.add(netlist(bench / corner))
    if len(kinds) != 1:
        raise PlotError(f"{bench}: corners differ in netlist {sorted(kinds)}")
    caption = (f"{shown(bench)}, model bench at {', '.join(CORNERS)}. Markers: transistors, {kinds.pop()}. "
               "Lines: real-number model.")
    return curves, caption


def read_untrimmed(args):
    bench = folder(args.untrimmed)
    values = untrimmed_samples(bench, CORNERS, args.samples)
    first = next(path for path in sorted(bench.iterdir()) if SAMPLE_FOLDER.match(path.name))
    caption = f"{shown(bench)}, untrimmed bench, {args.samples} mismatch samples a corner, {netlist(first)}."
    return values, caption


def read_trim_transfer(args):
    run, label = corner_run(args.trim_sweep, "tt")
    log = run / "run.log"
    master, copy = sweep_lines(read(log), log)
    caption = f"{shown(run)}, trim_sweep at tt, {label}, {netlist(run)}."
    return (master, copy), caption


def read_dac(args):
    run, label = corner_run(args.dac, "tt")
    log = run / "run.log"
    current = dac_lines(read(log), "cc", log)
    caption = f"{shown(run)}, dac at tt, {label}, {netlist(run)}. Conveyor DAC into its channel mirror."
    return (current, dnl(current)), caption


def read_startup(args):
    run, label = corner_run(Path(args.datasheet) / "datasheet_startup", "tt")
    table = wrdata(run / "startup.txt", ("time", "supply_v", "master_ua"))
    startup_us = figure(read(run / "run.log"), "startup_us", run / "run.log")
    caption = f"{shown(run)}, datasheet_startup at tt, {label}, {netlist(run)}. Trim code 25, SEARCH low."
    return (table, startup_us), caption


def read_loop(args):
    run, label = corner_run(Path(args.datasheet) / "datasheet_loop", "tt")
    table = wrdata(run / "loop.txt", ("frequency", "gain_db", "phase_deg"))
    log = read(run / "run.log")
    figures = {name: figure(log, name, run / "run.log") for name in ("ugf_hz", "phase_margin_deg")}
    caption = f"{shown(run)}, datasheet_loop at tt, {label}, {netlist(run)}. Trim code 25, SEARCH low."
    return (table, figures), caption


# drawing

def canvas(rows_count=1):
    fig, axes = plt.subplots(rows_count, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)
    return fig, list(axes[:, 0])


def save(fig, caption, path):
    fig.text(0.01, 0.015, "\n".join(textwrap.wrap(caption, 120)), fontsize=6.5, color="0.3", va="bottom")
    fig.savefig(path, dpi=DPI, metadata={"Software": SOFTWARE, "Description": caption})
    plt.close(fig)
    if Path(path).stat().st_size > MAX_BYTES:
        raise PlotError(f"{path}: {Path(path).stat().st_size} bytes, more than {MAX_BYTES}")


def layout(fig, bottom=0.2):
    fig.subplots_adjust(left=0.11, right=0.89, top=0.91, bottom=bottom, hspace=0.12)


def draw_temperature(curves, caption, path):
    fig, (axis,) = canvas()
    for corner, (code, error_pct, table) in curves.items():
        color = COLORS[corner]
        axis.plot(table[:, 0], table[:, 1], "o", color=color, markersize=4,
                  label=f"{corner}, code {code}, model error {error_pct:.2f}%")
        axis.plot(table[:, 0], table[:, 2], "-", color=color, linewidth=1.2)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("master current (uA)")
    axis.set_title("Trimmed master current against temperature", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    layout(fig)
    save(fig, caption, path)


def draw_untrimmed(values, caption, path):
    fig, (axis,) = canvas()
    low = min(v.min() for v in values.values())
    high = max(v.max() for v in values.values())
    bins = np.arange(math.floor(low / 0.005) * 0.005, high + 0.005, 0.005)
    for corner, samples in values.items():
        axis.hist(samples, bins=bins, color=COLORS[corner], alpha=0.6,
                  label=f"{corner}, mean {samples.mean():.3f} uA, sigma {100 * samples.std(ddof=1) / samples.mean():.2f}%")
    axis.set_xlabel("untrimmed master current, code 25 (uA)")
    axis.set_ylabel("samples")
    axis.set_title("Untrimmed master current over mismatch", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    layout(fig)
    save(fig, caption, path)


def draw_trim_transfer(data, caption, path):
    master, copy = data
    codes = np.arange(CODES)
    fig, (axis,) = canvas()
    axis.plot(codes, master, "-", color="tab:blue", linewidth=1.2, label="master, SEARCH low")
    axis.plot(codes, copy, ".", color="tab:orange", markersize=4, label="copy, SEARCH high")
    axis.axhline(1.0, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("current (uA)")
    axis.set_xlim(0, CODES - 1)
    axis.set_title("Master and copy current against trim code", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    layout(fig)
    save(fig, caption, path)


def draw_dac(data, caption, path):
    current, steps = data
    codes = np.arange(CODES)
    fig, (top, bottom) = canvas(2)
    top.plot(codes, current, ".-", color="tab:blue", markersize=3, linewidth=0.8)
    top.set_ylabel("current (uA)")
    top.set_title("Conveyor DAC output current and DNL", fontsize=10)
    bottom.bar(codes[1:], steps, color="tab:blue", width=0.7)
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("DAC code")
    bottom.set_xlim(-0.5, CODES - 0.5)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    layout(fig)
    save(fig, caption, path)


def draw_startup(data, caption, path):
    table, startup_us = data
    time_us = table["time"] * 1e6
    fig, (axis,) = canvas()
    axis.plot(time_us, table["master_ua"], color="tab:blue", linewidth=1.2, label="master current")
    axis.axvline(RAMP_END_US + startup_us, color="0.5", linestyle="--", linewidth=0.8,
                 label=f"within 5% from {startup_us:.1f} us after the ramp")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("master current (uA)", color="tab:blue")
    axis.set_xlim(time_us[0], time_us[-1])
    axis.set_title("Start-up through a 10 us supply ramp", fontsize=10)
    axis.grid(alpha=0.3)
    supply = axis.twinx()
    supply.plot(time_us, table["supply_v"], color="tab:gray", linewidth=1.0, label="VDD")
    supply.set_ylabel("VDD (V)", color="tab:gray")
    lines = axis.get_lines() + supply.get_lines()
    axis.legend(lines, [line.get_label() for line in lines], fontsize=7, loc="lower right")
    layout(fig)
    save(fig, caption, path)


def draw_loop(data, caption, path):
    table, figures = data
    shown_range = table["frequency"] <= LOOP_TOP_HZ
    frequency = table["frequency"][shown_range]
    fig, (gain, phase) = canvas(2)
    gain.semilogx(frequency, table["gain_db"][shown_range], color="tab:blue", linewidth=1.2)
    gain.axhline(0, color="0.5", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title(f"Core loop gain, crossover {figures['ugf_hz'] / 1e3:.1f} kHz, "
                   f"phase margin {figures['phase_margin_deg']:.1f} deg", fontsize=10)
    phase.semilogx(frequency, table["phase_deg"][shown_range], color="tab:red", linewidth=1.2)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(frequency[0], frequency[-1])
    for axis in (gain, phase):
        axis.axvline(figures["ugf_hz"], color="0.5", linestyle="--", linewidth=0.8)
        axis.grid(alpha=0.3, which="both")
    layout(fig)
    save(fig, caption, path)


READERS = {"temperature": read_temperature, "untrimmed": read_untrimmed, "trim_transfer": read_trim_transfer,
           "dac": read_dac, "startup": read_startup, "loop": read_loop}
DRAWERS = {"temperature": draw_temperature, "untrimmed": draw_untrimmed, "trim_transfer": draw_trim_transfer,
           "dac": draw_dac, "startup": draw_startup, "loop": draw_loop}


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--signoff", default="build/signoff/revtrim/spec",
                        help="spec folder of a whole signoff run of signoff/revtrim.toml")
    parser.add_argument("--datasheet", default="build/datasheet/plots/spec",
                        help="spec folder of the datasheet decks' run")
    parser.add_argument("--mismatch", default="build/mismatch/samples/spec", help="spec folder of make mismatch")
    parser.add_argument("--model", help="model bench folder, default SIGNOFF/model")
    parser.add_argument("--trim-sweep", help="trim_sweep bench folder, default SIGNOFF/trim_sweep")
    parser.add_argument("--dac", help="dac bench folder, default SIGNOFF/dac")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples expected at each corner")
    parser.add_argument("--plots", nargs="+", choices=PLOTS, default=list(PLOTS))
    parser.add_argument("--out", default="doc", help="folder of the PNGs")
    args = parser.parse_args(argv)
    args.model = args.model or str(Path(args.signoff) / "model")
    args.trim_sweep = args.trim_sweep or str(Path(args.signoff) / "trim_sweep")
    args.dac = args.dac or str(Path(args.signoff) / "dac")
    args.untrimmed = str(Path(args.mismatch) / "untrimmed")
    return args


def main(argv=None):
    args = arguments(argv)
    try:
        out = folder(args.out)
        inputs = {name: READERS[name](args) for name in args.plots}
        for name, (data, caption) in inputs.items():
            path = out / f"datasheet_{name}.png"
            DRAWERS[name](data, caption, path)
            print(f"{path}: {caption}")
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
