"""Table of every row's figure at each corner, for the datasheet, from the spec tables of signoff runs.

This script generated the table of figures in doc/datasheet.md and, with --summary, the results
table of README.md. It reads values.csv of a run on
the schematic and of a run on the extracted blocks, the model bench's own figures from the latter's
model/CORNER/command.log, and the limits from the configurations, and prints the table in markdown.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
CONFIGURATIONS = "signoff/*.toml"

# rows that the model bench predicts, with the model figure that stands for each; the model searches at 27 C,
# so it stands for the rows trimmed at 27 C
MODEL_FIGURES = {
    "function_typical": "model_trim_error_pct",
    "trim_accuracy": "model_trim_error_pct",
    "untrimmed_window": "model_untrimmed_ua",
    "trim_reach_down": "model_range_low",
    "trim_reach_up": "model_range_high",
    "trim_step": "model_step_max_pct",
    "model_agreement": "model_error_pct",
}


class TableError(Exception):
    pass


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is None and high == 0:
        text = "0"
    elif low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"{high:g} or less"
    elif low is not None:
        text = f"{low:g} or more"
    else:
        raise TableError(f"row {spec.get('name')} has no limit")
    unit = spec.get("unit", "")
    return f"{text} {unit}".strip() + (" (stretch)" if spec.get("stretch") else "")


def read_limits(root):
    limits = {}
    paths = sorted(Path(root).glob(CONFIGURATIONS))
    if not paths:
        raise TableError(f"no configuration {Path(root, CONFIGURATIONS)}")
    for path in paths:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            limits[spec["name"]] = limit_text(spec)
    return limits


def read_values(path):
    """{row: {corner: [values]}} in the order the rows first appear, from a spec table's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no spec table {path}")
    rows = {}
    with path.open(newline="") as table:
        reader = csv.DictReader(table)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a spec table (columns {reader.fieldnames})")
        for line in reader:
            corner = re.split(r"[ ,]", line["where"].strip(), maxsplit=1)[0]
            if corner not in CORNERS:
                raise TableError(f"{path}: row {line['row']} at unknown corner {line['where']!r}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {line['row']} has value {line['value']!r}") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: row {line['row']} has value {line['value']!r}")
            rows.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def read_model(folder):
    """{corner: {figure: value}} from the model bench's command.log in each corner folder."""
    figures = {}
    for corner in CORNERS:
        path = Path(folder, corner, "command.log")
        if not path.is_file():
            raise TableError(f"no model run {path}")
        found = dict(re.findall(r"(?m)^(model_\w+) = (\S+)$", path.read_text()))
        missing = sorted(set(MODEL_FIGURES.values()) - set(found))
        if missing:
            raise TableError(f"{path}: no {', '.join(missing)}")
        figures[corner] = {name: float(value) for name, value in found.items()}
    return figures


def shown(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    if low == high:
        return f"{low:.4g}"
    return f"{low:.4g} to {high:.4g}"


def judged_corners(name, schematic, extracted):
    """Corners at which the whole run judged the row; signoff sim runs a row at every corner it is given."""
    source = extracted.get(name) or schematic.get(name, {})
    return [corner for corner in CORNERS if corner in source]


def row_names(limits, schematic, extracted):
    """Rows in the whole run's order, then those only the schematic run has; each must have a limit."""
    names = list(extracted) + [name for name in schematic if name not in extracted]
    for name in names:
        if name not in limits:
            raise TableError(f"row {name} is in no configuration")
    return names


def table(limits, schematic, extracted, model):
    """One line a row and corner; the schematic column only where a schematic run is given."""
    columns = ["Row", "Limit", "Corner", "Model"] + (["Schematic"] if schematic else []) + ["Extracted"]
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for name in row_names(limits, schematic, extracted):
        for corner in judged_corners(name, schematic, extracted):
            cells = [name, limits[name], corner, shown([model[corner][MODEL_FIGURES[name]]]) if name in MODEL_FIGURES else ""]
            if schematic:
                cells.append(shown(schematic.get(name, {}).get(corner, [])))
            cells.append(shown(extracted.get(name, {}).get(corner, [])))
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def summary(limits, schematic, extracted, model):
    """One line a row, each column the range over every corner and sample."""
    columns = ["Row", "Limit", "Model"] + (["Schematic"] if schematic else []) + ["Extracted"]
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for name in row_names(limits, schematic, extracted):
        corners = judged_corners(name, schematic, extracted)
        predicted = [model[corner][MODEL_FIGURES[name]] for corner in corners] if name in MODEL_FIGURES else []
        cells = [name, limits[name], shown(predicted)]
        if schematic:
            cells.append(shown([value for corner in corners for value in schematic.get(name, {}).get(corner, [])]))
        cells.append(shown([value for corner in corners for value in extracted.get(name, {}).get(corner, [])]))
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--schematic", nargs="*", default=[], help="spec folders of the runs on the schematic, a later one's rows replacing an earlier one's")
    parser.add_argument("--extracted", required=True, help="spec folder of the run on the extracted blocks")
    parser.add_argument("--block-schematic", nargs="*", default=[], help="spec folders of the drawn blocks' own runs on their schematics")
    parser.add_argument("--block-extracted", nargs="*", default=[], help="spec folders of the drawn blocks' own runs on their layouts")
    parser.add_argument("--summary", action="store_true", help="one line a row, over every corner")
    args = parser.parse_args(argv)
    try:
        limits = read_limits(Path.cwd())
        schematic = {}
        for folder in args.schematic:
            schematic.update(read_values(Path(folder, "values.csv")))
        extracted = read_values(Path(args.extracted, "values.csv"))
        for folders, rows in ((args.block_schematic, schematic), (args.block_extracted, extracted)):
            for folder in folders:
                rows.update(read_values(Path(folder, "values.csv")))
        model = read_model(Path(args.extracted, "model"))
        print((summary if args.summary else table)(limits, schematic, extracted, model))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"figures_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
