"""Trim logic through the stock OpenROAD flow at sky130hd: routing violations of the final route, and the worst
setup and hold slacks of the routed database at the slow and fast corners, one corner's Liberty at a time.

The slacks are timed on 6_final.odb with the flow's own 6_final.spef (OpenRCX, the platform's one set of rules)
and the project's SDC, derate included. Setup counts recovery checks and hold counts removal checks.
"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from measure.spice_runs import NUMBER, MeasureError

DERATE = {"early": 0.95, "late": 1.05}
CORNERS = ("slow", "fast")
STAGE = Path("sky130hd", "trim_logic", "base")

TIMING_TCL = r"""
read_liberty $liberty
read_db $odb
set ::clock_tree_built 1
read_sdc $sdc
read_spef $spef
write_sdc -no_timestamp $sdc_as_read

puts "== check_setup"
check_setup -verbose
puts "== end check_setup"

sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
foreach line [split $annotation "\n"] {
    if {![regexp {^ (\S+)$} $line -> name]} continue
    set driver [get_pins -quiet $name]
    if {$driver eq ""} { set driver [get_ports $name] }
    set net [get_nets -quiet -of_objects $driver]
    set loads 0
    if {$net ne "" && $net ne "NULL"} {
        set loads [expr {[llength [get_pins -quiet -of_objects $net -filter direction==input]] + [llength [get_ports -quiet -of_objects $net]]}]
    }
    puts "unannotated $name loads $loads"
}

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -digits 4 > $paths

# cells with signal pins, so no fill, tap or decap
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    foreach mterm [[$inst getMaster] getMTerms] {
        if {[$mterm getSigType] eq "SIGNAL"} { incr cells; break }
    }
}
puts "cells $cells"
puts "registers [llength [all_registers -cells]]"
"""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no report {path}")
    return path.read_text()


def last_count(pattern, text, what):
    found = re.findall(pattern, text)
    if not found:
        raise MeasureError(f"the route log gives no {what}")
    return int(found[-1])


def parse_drc(report, route_log):
    """Violations in the detailed router's final DRC report, which must agree with the last count in its log."""
    if "Complete detail routing" not in route_log:
        raise MeasureError("detailed routing did not complete")
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (count and re.match(r"\s+(srcs:|bbox\s*=)", line)):
            raise MeasureError(f"unreadable DRC report line: {line!r}")
    logged = last_count(r"Number of violations = (\d+)\.", route_log, "violation count")
    if logged != count:
        raise MeasureError(f"the DRC report lists {count} violations, the route log {logged}")
    return count


def parse_antennas(report, route_log):
    """Nets with an antenna violation in the report of check_antennas, which must agree with its count in the route log."""
    nets = set()
    net = None
    for line in report.splitlines():
        if match := re.fullmatch(r"Net: (\S+)", line):
            net = match[1]
        elif net is None and line.strip():
            raise MeasureError(f"antenna report line outside a net: {line!r}")
        elif re.fullmatch(rf"\s+Required ratio:\s+{NUMBER} \([\w ]+\) \(VIOLATED\)", line):
            nets.add(net)
        elif line.strip() and not re.fullmatch(
                rf"\s+(Pin:\s+\S+ \(\S+\)|Layer: \S+|(Partial|Cumulative) area ratio:\s+{NUMBER}|Required ratio:\s+{NUMBER} \([\w ]+\))\s*",
                line):
            raise MeasureError(f"unreadable antenna report line: {line!r}")
    logged = last_count(r"Found (\d+) net violations\.", route_log, "antenna count")
    if logged != len(nets):
        raise MeasureError(f"the antenna report lists {len(nets)} nets, the route log {logged}")
    return len(nets)


def parse_liberty(log):
    """{corner: Liberty file} from the read_liberty lines of a flow step's log."""
    found = {}
    for corner, path in re.findall(r"(?m)^read_liberty -corner (\S+) (\S+)$", log):
        if corner in found:
            raise MeasureError(f"corner {corner} reads more than one Liberty file")
        found[corner] = path
    if sorted(found) != sorted(CORNERS):
        raise MeasureError(f"the flow ran corners {sorted(found)}, not {list(CORNERS)}")
    return found


def parse_derate(sdc):
    """The early and late derates of the constraints as the timer holds them, which must be the 5% of the SDC."""
    values = {"early": set(), "late": set()}
    for line in re.findall(r"(?m)^set_timing_derate\b.*$", sdc):
        words = line.split()
        sides = [side for side in values if f"-{side}" in words]
        if len(sides) != 1 or not re.fullmatch(NUMBER, words[-1]):
            raise MeasureError(f"unreadable derate: {line!r}")
        values[sides[0]].add(float(words[-1]))
    for side, wanted in DERATE.items():
        if values[side] != {wanted}:
            raise MeasureError(f"{side} derate {sorted(values[side]) or 'missing'}, not {wanted}")


def parse_timing(log):
    """Worst setup and hold slack in ns, and cell and register counts, from the log of one corner's timing session."""
    if problems := re.findall(r"(?m)^(?:\[ERROR.*|\[WARNING.*|Error:.*)$", log):
        raise MeasureError(f"the timing session reported {problems[0]!r}")

    setup_check = re.search(r"(?ms)^== check_setup\n(.*?)^== end check_setup$", log)
    if not setup_check:
        raise MeasureError("the timing session has no check_setup section")
    if setup_check[1].strip():
        raise MeasureError(f"check_setup: {setup_check[1].strip().splitlines()[0]}")

    counts = re.findall(r"(?m)^Found (\d+) (partially )?unannotated drivers\.$", log)
    whole = [int(count) for count, partly in counts if not partly]
    partial = [int(count) for count, partly in counts if partly]
    if len(whole) != 1 or len(partial) != 1:
        raise MeasureError("the timing session has no parasitic annotation report")
    if partial[0]:
        raise MeasureError(f"{partial[0]} drivers are partially annotated")
    drivers = re.findall(r"(?m)^unannotated (\S+) loads (\d+)$", log)
    if len(drivers) != whole[0]:
        raise MeasureError(f"{whole[0]} unannotated drivers reported, {len(drivers)} checked for loads")
    if loaded := [name for name, loads in drivers if int(loads)]:
        raise MeasureError(f"no parasitics on the loaded net of {loaded[0]}")

    result = {}
    for side, name in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"(?m)^worst slack {side} (\S+)$", log)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
            raise MeasureError(f"no single finite {name} slack in the timing session: {found}")
        result[name] = float(found[0])
    for name in ("cells", "registers"):
        found = re.findall(rf"(?m)^{name} (\d+)$", log)
        if len(found) != 1:
            raise MeasureError(f"no single count of {name} in the timing session")
        result[name] = int(found[0])
    return result


def worst(slacks):
    return min(slacks["setup"], slacks["hold"])


def run_flow(root, work, log_path):
    """Runs flow/run.sh into work; returns its CPU seconds, user and system."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        done = subprocess.run(["bash", str(root / "flow/run.sh"), str(work)], cwd=root, stdout=log,
                              stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise MeasureError(f"flow/run.sh failed (exit {done.returncode}); see {log_path}")
    return after.ru_utime - before.ru_utime, after.ru_stime - before.ru_stime


def time_corner(folder, root, results, corner, liberty):
    settings = {"liberty": liberty, "odb": results / "6_final.odb", "sdc": root / "flow/constraint.sdc",
                "spef": results / "6_final.spef", "sdc_as_read": folder / f"timing_{corner}.sdc",
                "paths": folder / f"timing_{corner}_paths.rpt"}
    for name in ("odb", "spef"):
        if not settings[name].is_file():
            raise MeasureError(f"no {settings[name]}")
    script = folder / f"timing_{corner}.tcl"
    script.write_text("".join(f"set {name} {{{value}}}\n" for name, value in settings.items()) + TIMING_TCL)
    done = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(script)], cwd=folder,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"timing_{corner}.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"the {corner} timing session failed (exit {done.returncode}); see {folder}/timing_{corner}.log")
    parse_derate(read(settings["sdc_as_read"]))
    return parse_timing(log)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"flow: {missing} is not set", file=sys.stderr)
        return 2
    root = Path.cwd()
    work = folder / "flow"
    try:
        user, system = run_flow(root, work, folder / "flow.log")
        results, reports, logs = (work / kind / STAGE for kind in ("results", "reports", "logs"))
        route_log = read(logs / "5_2_route.log")
        drc = parse_drc(read(reports / "5_route_drc.rpt"), route_log)
        antennas = parse_antennas(read(reports / "drt_antennas.log"), route_log)
        libraries = parse_liberty(read(logs / "6_report.log"))
        timing = {corner: time_corner(folder, root, results, corner, libraries[corner]) for corner in CORNERS}
    except (MeasureError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {drc + antennas}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {worst(timing[corner]):.4f}")
    for corner in CORNERS:
        print(f"setup_{corner}_ns = {timing[corner]['setup']:.4f}")
        print(f"hold_{corner}_ns = {timing[corner]['hold']:.4f}")
    print(f"cell_count = {timing['slow']['cells']}")
    print(f"register_count = {timing['slow']['registers']}")
    print(f"flow CPU time: {user + system:.1f} s (user {user:.1f} s, system {system:.1f} s)")
    print(f"Total tool time (seconds) = {user + system:.1f}")
    print("parasitics: 6_final.spef of the flow")
    return 0


if __name__ == "__main__":
    sys.exit(main())
