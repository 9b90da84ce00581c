#!/usr/bin/env python3
"""The results table of one signoff run, by row and corner, as Markdown."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")
BEGIN = "<!-- results table: written by scripts/results_table.py; do not edit by hand -->"
END = "<!-- end of results table -->"
STATUS_LINE = re.compile(r"^\|(.*)\|\s*$")


class TableError(ValueError):
    pass


def load_rows(config):
    """Rows of a signoff configuration and the files it includes, in order, by name."""
    config = Path(config)
    try:
        text = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {config}: {error}") from error
    rows = {}
    included = text.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        rows.update(load_rows(ROOT / path if not Path(path).is_absolute() else path))
    for row in text.get("spec", []):
        rows[row["name"]] = row
    return rows


def load_values(path):
    """{row: {corner: [values]}} and {row: netlist} from a run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no values file at {path}")
    values, netlists = {}, {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or ())
        if missing:
            raise TableError(f"{path}: no column {', '.join(sorted(missing))}")
        for line, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}, line {line}: unreadable value {record['value']!r}") from None
            if not math.isfinite(value):
                raise TableError(f"{path}, line {line}: value {record['value']!r} is not a number")
            where = (record["where"] or "").split()
            if not where:
                raise TableError(f"{path}, line {line}: no corner")
            # a three-sigma row's where reads "tt, 3sigma of 10 samples"
            values.setdefault(record["row"], {}).setdefault(where[0].rstrip(","), []).append(value)
            netlists[record["row"]] = record["netlist"]
    if not values:
        raise TableError(f"{path} holds no values")
    return values, netlists


def load_status(path):
    """{about text: status} from a run's spec/table.md."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table at {path}")
    lines = [line for line in path.read_text().splitlines() if STATUS_LINE.match(line)]
    if len(lines) < 2:
        raise TableError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise TableError(f"{path}: no Row or Status column")
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: a line with {len(cells)} cells where the header has {len(header)}")
        status[cells[header.index("Row")]] = cells[header.index("Status")]
    return status


def limit_text(row):
    parts = []
    if "min" in row and "max" in row:
        parts.append(f"{row['min']:g} to {row['max']:g}")
    elif "min" in row:
        parts.append(f"at least {row['min']:g}")
    elif "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " ".join(parts + ([row["unit"]] if row.get("unit") else []))
    return text + (", stretch" if row.get("stretch") else "")


def worst(row, values):
    """The figure of one corner as the row judges it, as text."""
    if row.get("statistic") == "3sigma":
        # sign-off writes the two bounds, mean minus and plus three sigma, as the corner's two values
        if len(values) != 2:
            raise TableError(f"{row['name']}: {len(values)} values at a corner where a three-sigma row has its "
                             "two bounds")
        return f"{min(values):.3g} to {max(values):.3g}"
    if "min" in row and "max" in row:
        low, high = min(values), max(values)
        return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
    if "min" in row:
        return f"{min(values):.4g}"
    return f"{max(values):.4g}"


def table(config, spec_folder, run, commit):
    rows = load_rows(config)
    values, netlists = load_values(Path(spec_folder) / "values.csv")
    status = load_status(Path(spec_folder) / "table.md")
    unknown = sorted(set(values) - set(rows))
    if unknown:
        raise TableError(f"values for rows the configuration lacks: {', '.join(unknown)}")

    lines = [BEGIN, "",
             f"Every figure below is from {run}, the clean-clone `.ci/run` of {commit}, as its sign-off wrote it. "
             "A sampled row gives the worst sample at each corner, and the tuned code's spread gives mean minus "
             "and plus three sigma.", "",
             "| Row (limit) | tt | ss_hot | ff_cold | Netlist | Status |", "|---|---|---|---|---|---|"]
    for name, row in rows.items():
        if name not in values:
            continue
        cells = [worst(row, values[name][corner]) if corner in values[name] else "" for corner in CORNERS]
        label = f"{row.get('about', name)} ({limit_text(row)})"
        lines.append(f"| {label} | {' | '.join(cells)} | {netlists[name]} | {status.get(row.get('about', ''), '')} |")
    absent = [name for name in rows if name not in values]
    lines += ["", "Rows without a value in this run: " + (", ".join(absent) if absent else "none") + ".", "", END]
    return "\n".join(lines)


def replace_section(text, section):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError("the file must hold the table's two markers once each, in order")
    return text[:text.index(BEGIN)] + section + text[text.index(END) + len(END):]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folder", type=Path, help="the run's spec folder, with values.csv and table.md")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "omera.toml")
    parser.add_argument("--run", required=True, help="the run's name, as the documents cite it")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--write", type=Path, help="a file whose marked section is replaced")
    options = parser.parse_args(argv)
    try:
        section = table(options.config, options.spec_folder, options.run, options.commit)
        if options.write:
            options.write.write_text(replace_section(options.write.read_text(), section))
        else:
            print(section)
    except TableError as error:
        print(f"results table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
