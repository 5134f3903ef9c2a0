# ------------------------------------------------------------------------------
# results.py
# Datasheet results table from a sign-off run
# ------------------------------------------------------------------------------
"""Writes the results table of README.md, between its two marker lines, from
the spec/values.csv that a sign-off run leaves, and from the configuration's
rows for the limits. Run as `python3 doc/results.py RUN_FOLDER [SCHEMATIC_FOLDER]`;
the second folder adds the worst figure of a run on the schematic core."""

import csv
import os
import re
import sys
import tomllib

CONFIG = "signoff/lna.toml"
README = "README.md"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
BEGIN = "<!-- results table, written by doc/results.py -->"
END = "<!-- end of results table -->"


class ResultsError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_rows(config_path):
    """The [[spec]] rows of a configuration and of the files it includes."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    include = config.get("include")
    if include:
        rows += read_rows(include)
    rows += config.get("spec", [])
    return rows


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise ResultsError(f"{path}: value {record['value']!r} of {record['row']}") from None
            corner = re.split(r"[ ]", record["where"].strip())[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    if not values:
        raise ResultsError(f"{path} holds no values")
    return values


# ------------------------------------------------------------------------------
# Worst figures
# ------------------------------------------------------------------------------

def worst(values, low, high):
    """The value nearest to failing: the least against a minimum, the largest
    against a maximum, and the one farthest from the middle of a range."""
    if low is not None and high is not None:
        middle = (low + high) / 2
        return max(values, key=lambda value: abs(value - middle))
    if low is not None:
        return min(values)
    return max(values)


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"≥ {low:g}" if low is not None else f"≤ {high:g}"


def table(rows, values, schematic=None):
    extra = " Schematic, worst |" if schematic is not None else ""
    lines = ["| Figure | Limit | Unit | " + " | ".join(CORNERS) + " |" + extra,
             "|---|---|---|" + "---|" * (len(CORNERS) + bool(extra))]
    for row in rows:
        low, high = row.get("min"), row.get("max")
        measured = values.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            found = measured.get(corner)
            cells.append(f"{worst(found, low, high):.4g}" if found else "")
        if not any(cells):
            cells = ["not run"] + [""] * (len(CORNERS) - 1)
        about = row.get("about", row["name"])
        if row.get("samples"):
            about += f" ({row['samples']} samples, worst)"
        if row.get("stretch"):
            about += " (stretch)"
        if schematic is not None:
            found = [value for corner in schematic.get(row["name"], {}).values() for value in corner]
            cells.append(f"{worst(found, low, high):.4g}" if found else "")
        lines.append(f"| {about} | {limit_text(low, high)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + " |")
    return "\n".join(lines)


def replace_between(text, block):
    if BEGIN not in text or END not in text:
        raise ResultsError(f"{README} lacks the marker lines")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return f"{head}{BEGIN}\n{block}\n{END}{tail}"


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: results.py RUN_FOLDER [SCHEMATIC_FOLDER]", file=sys.stderr)
        return 2
    try:
        values = read_values(os.path.join(argv[1], "spec", "values.csv"))
        schematic = None
        if len(argv) == 3:
            schematic = read_values(os.path.join(argv[2], "spec", "values.csv"))
        block = table(read_rows(CONFIG), values, schematic)
        with open(README) as handle:
            text = handle.read()
        with open(README, "w") as handle:
            handle.write(replace_between(text, block))
    except (ResultsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
