"""Analysis time of every ngspice run that a signoff run left, read from its logs."""

import argparse
import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = +([0-9.eE+-]+)\s*$", re.M)
LOG_NAMES = ("run.log", "command.log")


class MissingTime(Exception):
    pass


def analysis_seconds(text):
    """Sum of the analysis times that one log reports; a log with none is an error."""
    found = ANALYSIS.findall(text)
    if not found:
        raise MissingTime("no 'Total analysis time' line")
    return sum(float(value) for value in found)


def collect(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise MissingTime(f"{folder} is not a folder")
    times = {}
    for log in sorted(path for name in LOG_NAMES for path in folder.rglob(name)):
        try:
            times[str(log.parent.relative_to(folder))] = analysis_seconds(log.read_text(errors="replace"))
        except MissingTime as error:
            raise MissingTime(f"{log}: {error}") from None
    if not times:
        raise MissingTime(f"no run logs under {folder}")
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a signoff output folder, e.g. build/signoff/revtrim")
    args = parser.parse_args(argv)
    try:
        times = collect(args.folder)
    except MissingTime as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    for run, seconds in sorted(times.items(), key=lambda item: -item[1]):
        print(f"{seconds:9.1f} s  {run}")
    longest = max(times, key=times.get)
    print(f"runs = {len(times)}")
    print(f"total_s = {sum(times.values()):.1f}")
    print(f"longest_s = {times[longest]:.1f}  ({longest})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
