"""Spread of the untrimmed master current over mismatch samples, read from the logs of signoff runs.

Each sample of a run with --samples leaves CORNER_sample_N/run.log under the bench's folder. The
sensitivity bench leaves CORNER/run.log with one sens_DEVICE_pct figure for each device.
"""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
SENSITIVITY = re.compile(r"^sens_(\w+?)_pct\s*=\s*(\S+)\s*$", re.M)
WINDOW = (0.80, 1.20)


class MeasureError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: unreadable value {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: value {text!r} is not finite")
    return value


def figure(text, name, where):
    """The last value that a log prints as 'name = number'."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S*)\s*$", text, re.M)
    if not values:
        raise MeasureError(f"{where}: no {name}")
    return number(values[-1], where)


def samples(folder, name, corners):
    """{corner: {sample: value}} from the sample logs of one bench."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder} is not a folder")
    found = {corner: {} for corner in corners}
    for path in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.match(path.name)
        if not match or match["corner"] not in found:
            continue
        log = path / "run.log"
        if not log.is_file():
            raise MeasureError(f"{path}: no run.log")
        found[match["corner"]][int(match["sample"])] = figure(log.read_text(errors="replace"), name, log)
    return found


def spread(values):
    """Mean, sigma in % of the mean, and the lowest and highest (sample, value), from {sample: value}."""
    if len(values) < 2:
        raise MeasureError(f"{len(values)} samples, at least 2 are needed")
    mean = statistics.fmean(values.values())
    if mean <= 0:
        raise MeasureError(f"mean {mean:g} is not positive")
    sigma_pct = 100 * statistics.stdev(values.values()) / mean
    lowest = min(values.items(), key=lambda item: (item[1], item[0]))
    highest = max(values.items(), key=lambda item: (item[1], -item[0]))
    return mean, sigma_pct, lowest, highest


def outside(values, window=WINDOW):
    return sum(1 for value in values.values() if not window[0] <= value <= window[1])


def sensitivities(folder, corners):
    """{corner: {device: % change for +1 mV}} from the sensitivity logs, devices in printed order."""
    table = {}
    for corner in corners:
        log = Path(folder) / corner / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log}: missing")
        text = log.read_text(errors="replace")
        rows = SENSITIVITY.findall(text)
        if not rows:
            raise MeasureError(f"{log}: no sens_*_pct figures")
        table[corner] = {device: number(value, log) for device, value in rows}
    devices = list(table[corners[0]])
    for corner in corners[1:]:
        if list(table[corner]) != devices:
            raise MeasureError(f"{corner}: devices differ from {corners[0]}")
    return table


def report(found, expected, table=None):
    lines = [f"{'corner':<10}{'samples':>8}{'mean uA':>10}{'sigma %':>9}{'lowest uA':>18}{'highest uA':>18}{'outside':>9}"]
    for corner, values in found.items():
        if len(values) != expected:
            raise MeasureError(f"{corner}: {len(values)} samples, expected {expected}")
        mean, sigma_pct, lowest, highest = spread(values)
        lines.append(f"{corner:<10}{len(values):>8}{mean:>10.4f}{sigma_pct:>9.2f}"
                     f"{lowest[1]:>10.4f} ({lowest[0]}){highest[1]:>10.4f} ({highest[0]}){outside(values):>9}")
    if table:
        corners = list(table)
        lines += ["", "untrimmed master change for +1 mV of delvto, %", f"{'device':<18}" + "".join(f"{c:>10}" for c in corners)]
        for device in table[corners[0]]:
            lines.append(f"{device:<18}" + "".join(f"{table[c][device]:>10.3f}" for c in corners))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", help="the sample folders of one bench, e.g. build/mismatch/spec/untrimmed")
    parser.add_argument("--figure", default="untrimmed_ua")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--samples", type=int, default=30, help="samples expected at each corner")
    parser.add_argument("--sensitivity", help="the sensitivity bench's folder, one CORNER/run.log each")
    args = parser.parse_args(argv)
    try:
        found = samples(args.folder, args.figure, args.corners)
        table = sensitivities(args.sensitivity, args.corners) if args.sensitivity else None
        print(report(found, args.samples, table))
    except MeasureError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
