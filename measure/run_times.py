"""Analysis time of every ngspice run, and CPU time of every other tool run, that a signoff run left, read from its logs."""

import argparse
import re
import sys
from pathlib import Path

TIME_LINE = re.compile(r"^Total (?:analysis|tool) time.*$", re.M)
ANALYSIS = re.compile(r"^Total (analysis|tool) time \(seconds\) = +([0-9.eE+-]+)\s*$")
FINISHED = "Note: Simulation executed from .control section"
LOG_NAMES = ("run.log", "command.log")
# A fault's folder holds signoff's own report of the faulty run under the name run.log; its
# ngspice runs lie below it in run/ and are read there.
REPORT_START = "signoff "


class MissingTime(Exception):
    pass


def analysis_seconds(text, kinds=("analysis", "tool")):
    """Sum of the ngspice analysis and other tool times that one log reports, or None for a run that never ended."""
    lines = TIME_LINE.findall(text)
    if not lines:
        if FINISHED in text:
            raise MissingTime("the run ended with no 'Total analysis time' line")
        return None
    total = 0.0
    for line in lines:
        match = ANALYSIS.match(line)
        if not match:
            raise MissingTime(f"unreadable line {line!r}")
        if match[1] in kinds:
            total += float(match[2])
    return total


def collect(folder, kinds=("analysis", "tool")):
    """{run: seconds, or None where the run was cut before it ended}."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MissingTime(f"{folder} is not a folder")
    times = {}
    for log in sorted(path for name in LOG_NAMES for path in folder.rglob(name)):
        text = log.read_text(errors="replace")
        if text.startswith(REPORT_START):
            continue
        try:
            times[str(log.parent.relative_to(folder))] = analysis_seconds(text, kinds)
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
    ended = {run: seconds for run, seconds in times.items() if seconds is not None}
    for run, seconds in sorted(ended.items(), key=lambda item: -item[1]):
        print(f"{seconds:9.1f} s  {run}")
    for run in sorted(set(times) - set(ended)):
        print(f"  unfinished  {run}  (cut before it ended, so no time)")
    print(f"runs = {len(times)}")
    print(f"unfinished = {len(times) - len(ended)}")
    if ended:
        longest = max(ended, key=ended.get)
        tools = collect(args.folder, ("tool",))
        print(f"total_s = {sum(ended.values()):.1f}")
        print(f"tool_s = {sum(seconds for seconds in tools.values() if seconds is not None):.1f}")
        # the time alone: the list's first line names the run, and a second mention read as a double listing
        print(f"longest_s = {ended[longest]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
