"""Trim logic benches in Icarus: the self-checking bench around the real-number model, and the reset test of trim_logic alone.

Both are compiled and run in the run folder. A failed check is a figure for the specification table,
so the script still exits 0 when checks fail. It exits non-zero only when a bench could not be built
or run, or its log cannot be read.
"""

import os
import resource
import re
import shutil
import subprocess
import sys
from pathlib import Path

from measure.spice_runs import MeasureError

BENCHES = {
    "logic_tb": ("rtl/trim_logic.sv", "model/revtrim_model.sv", "benches/logic_tb.sv"),
    "logic_reset_tb": ("rtl/trim_logic.sv", "benches/logic_reset_tb.sv"),
}
OUTPUT_BITS = 13
FAILED_CHECK = re.compile(r"^check failed: ")
UNKNOWN_BITS = re.compile(r"^unknown output bits: (\d+) ")
# $error and $fatal print ERROR: and FATAL: at the start of a line, the compiler "file:line: error:" or "sorry:"
TROUBLE = re.compile(r"^\s*(?:ERROR|FATAL|Error|error|sorry)\b|:\s*(?:error|fatal|sorry)\b|\b(?:syntax|internal|VVP) error\b"
                     r"|\bElaboration failed\b|\bI give up\b")


def problems(text):
    """Raise on any line of an Icarus log that reports an error, a $fatal or an unsupported construct."""
    for line in text.splitlines():
        if FAILED_CHECK.match(line) or UNKNOWN_BITS.match(line):
            continue
        if TROUBLE.search(line):
            raise MeasureError(f"Icarus reported: {line.strip()!r}")


def counts(text, names):
    """{name: N} from the lines 'name = N' of a testbench log, each printed exactly once as a whole number."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^[ \t]*{name}[ \t]*=(.*)$", text)
        if not lines:
            raise MeasureError(f"no summary line for {name}")
        if len(lines) > 1:
            raise MeasureError(f"the summary line for {name} is printed {len(lines)} times")
        value = lines[0].strip()
        if not re.fullmatch(r"\d+", value):
            raise MeasureError(f"the summary line for {name} reads {value!r}, not a whole number")
        found[name] = int(value)
    return found


def parse_bench(text):
    """Failure and check counts of logic_tb, and the lines that name each failed check."""
    problems(text)
    found = counts(text, ("failures", "checks"))
    if found["checks"] == 0:
        raise MeasureError("the logic bench ran no checks")
    if found["failures"] > found["checks"]:
        raise MeasureError(f"{found['failures']} failures of only {found['checks']} checks")
    listed = [line for line in text.splitlines() if FAILED_CHECK.match(line)]
    if len(listed) != found["failures"]:
        raise MeasureError(f"{found['failures']} failures counted but {len(listed)} failed checks listed")
    return found, listed


def parse_reset(text):
    """Unknown output bits and check counts of logic_reset_tb, and the lines that report unknown bits."""
    problems(text)
    found = counts(text, ("reset_unknowns", "reset_checks"))
    if found["reset_checks"] == 0:
        raise MeasureError("the reset test ran no checks")
    if found["reset_unknowns"] > OUTPUT_BITS * found["reset_checks"]:
        raise MeasureError(f"{found['reset_unknowns']} unknown bits in only {found['reset_checks']} checks of {OUTPUT_BITS} bits")
    listed = [line for line in text.splitlines() if UNKNOWN_BITS.match(line)]
    if sum(int(UNKNOWN_BITS.match(line)[1]) for line in listed) != found["reset_unknowns"]:
        raise MeasureError(f"{found['reset_unknowns']} unknown bits counted, but the listed checks add up to another number")
    return found, listed


def run(folder, name, sources):
    """Compile and run one bench in folder with iverilog and vvp; the run's log text."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")
    for source in sources:
        if not Path(source).is_file():
            raise MeasureError(f"no file {source}")
    compiled = Path(folder, f"{name}.vvp")
    compiled.unlink(missing_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", compiled.name, *map(str, sources)],
                           cwd=folder, capture_output=True, text=True)
    build_log = build.stdout + build.stderr
    Path(folder, f"{name}.build.log").write_text(build_log)
    if build.returncode != 0 or not compiled.is_file():
        first = build_log.strip().splitlines()[:1]
        raise MeasureError(f"iverilog failed on {name} (exit {build.returncode}): {first}; see {folder}/{name}.build.log")
    problems(build_log)
    for line in build_log.splitlines():
        print(f"logic: {name}: {line}", file=sys.stderr)

    done = subprocess.run(["vvp", "-n", compiled.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    Path(folder, f"{name}.log").write_text(log)
    if done.returncode != 0:
        lines = log.strip().splitlines()
        first = [line for line in lines if TROUBLE.search(line)][:1] or lines[-1:]
        raise MeasureError(f"vvp failed on {name} (exit {done.returncode}): {first}; see {folder}/{name}.log")
    return log


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    root = Path.cwd()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        logs = {name: run(folder, name, [root / path for path in sources]) for name, sources in BENCHES.items()}
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        bench, failed = parse_bench(logs["logic_tb"])
        reset, unknown = parse_reset(logs["logic_reset_tb"])
    except (MeasureError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for line in failed + unknown:
        print(line)
    for name, value in {**bench, **reset}.items():
        print(f"{name} = {value}")
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    print(f"Total tool time (seconds) = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
