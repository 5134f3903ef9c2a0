# ------------------------------------------------------------------------------
# results.py
# Datasheet results table from a sign-off run
# ------------------------------------------------------------------------------
"""Writes the results table of README.md, between its two marker lines, from
the spec/values.csv that a sign-off run leaves, and from the configuration's
rows for the limits. Run as `python3 doc/results.py RUN_FOLDER [SCHEMATIC_FOLDER]`;
the second folder adds the worst figure of a run on the schematic core. The
model table comes from the model bench's model.json at each corner of the
same run, from the values of the two-tone record at both spacings and from
the settled single-tone record."""

import csv
import json
import math
import os
import re
import sys
import tomllib

CONFIG = "signoff/lna.toml"
README = "README.md"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
BEGIN = "<!-- results table, written by doc/results.py -->"
END = "<!-- end of results table -->"
MODEL_BEGIN = "<!-- model table, written by doc/results.py -->"
MODEL_END = "<!-- end of model table -->"
TWO_TONE = "benches/linearity/results/values.csv"
TWO_TONE_ROW = "two_tone_iip3"
SETTLED = "benches/linearity/settled/values.csv"
SETTLED_ROWS = {"settled_iip3_dbm": "settled_tone_iip3", "settled_p1db_dbm": "settled_tone_p1db"}

# where each bench's figures come from, and figures that differ from their bench
SOURCES = {"model": "model"}
FIGURE_SOURCES = {"model.gain_error_db": "model against extracted"}
EXTRACTED = "extracted"


class ResultsError(Exception):
    pass


class NoValues(ResultsError):
    """A record that holds none of the values looked for, as a failed run's does."""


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


def read_records(path):
    """The records of a signoff values.csv, which must have its columns."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} has no row, where and value columns")
        return list(reader)


def read_values(path):
    values = {}
    for record in read_records(path):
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
    lines = ["| Figure | Limit | Unit | From | " + " | ".join(CORNERS) + " |" + extra,
             "|---|---|---|---|" + "---|" * (len(CORNERS) + bool(extra))]
    for row in rows:
        low, high = row.get("min"), row.get("max")
        measured = values.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            found = measured.get(corner)
            cells.append(f"{worst(found, low, high):.4g}" if found else "")
        if not any(cells):
            cells = ["no figure"] + [""] * (len(CORNERS) - 1)
        about = row.get("about", row["name"])
        if row.get("samples"):
            about += f" ({row['samples']} samples, worst)"
        if row.get("stretch"):
            about += " (stretch)"
        if schematic is not None:
            found = [value for corner in schematic.get(row["name"], {}).values() for value in corner]
            cells.append(f"{worst(found, low, high):.4g}" if found else "")
        source = FIGURE_SOURCES.get(row["figure"],
                                    SOURCES.get(row["figure"].split(".")[0], EXTRACTED))
        lines.append(f"| {about} | {limit_text(low, high)} | {row.get('unit', '')} | {source} | "
                     + " | ".join(cells) + " |")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Model table
# ------------------------------------------------------------------------------

# figure of model.json, what it is, unit, source
MODEL_ROWS = [
    ("gain_db", "Gain at 1 GHz", "dB", "model"),
    ("macro_gain_db", "Gain at 1 GHz, whole macro", "dB", EXTRACTED),
    ("iip3_dbm", "IIP3 at 1 GHz, cubic", "dBm", "model"),
    ("settled_iip3_dbm", "IIP3 at 1 GHz, cubic of settled tones on the whole macro", "dBm",
     EXTRACTED),
    ("two_tone", "IIP3 at 1 GHz, two tones on the whole macro, design before T2's own sink, "
     "1 / 10 MHz apart", "dBm", EXTRACTED),
    ("p1db_dbm", "Input 1 dB compression at 1 GHz, cubic", "dBm", "model"),
    ("settled_p1db_dbm", "Input 1 dB compression at 1 GHz, cubic of settled tones on the whole "
     "macro", "dBm", EXTRACTED),
    ("pair_p1db_dbm", "Input 1 dB compression at 1 GHz, pair alone, single tone", "dBm",
     EXTRACTED),
    ("nf_db", "Noise figure at 1 GHz", "dB", "model"),
    ("nf_max_db", "Noise figure, worst of 0.3 to 3 GHz", "dB", "model"),
    ("macro_nf_max_db", "Noise figure, worst of 0.3 to 3 GHz, whole macro", "dB", EXTRACTED),
    ("cascade_nf_db", "Noise figure at 1 GHz with the mixer", "dB", "model"),
    ("rejection_db", "Supply rejection, worst of 1 to 100 MHz", "dB", "model"),
    ("macro_rejection_db", "Supply rejection, worst of 1 to 100 MHz, whole macro", "dB",
     EXTRACTED),
]


def read_model_records(run_folder):
    """model.json of each corner that the run holds, by corner."""
    records = {}
    for corner in CORNERS:
        path = os.path.join(run_folder, "spec", "model", corner, "model.json")
        if not os.path.exists(path):
            continue
        try:
            with open(path) as handle:
                record = json.load(handle)
            figures = record["figures"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise ResultsError(f"{path}: {error}") from None
        if not isinstance(figures, dict):
            raise ResultsError(f"{path}: figures is not a table")
        records[corner] = record
    if not records:
        raise ResultsError(f"{run_folder} holds no model.json")
    return records


def read_two_tone(path):
    """IIP3 of the two-tone record by corner, as a table of spacing in MHz to
    value."""
    iip3 = {}
    for record in read_records(path):
        if record["row"] != TWO_TONE_ROW:
            continue
        match = re.fullmatch(r"(\w+) spacing=([0-9.eE+]+)", record["where"].strip())
        try:
            value = float(record["value"])
            spacing_mhz = float(match.group(2)) / 1e6
        except (AttributeError, ValueError):
            raise ResultsError(f"{path}: {record['where']!r}, {record['value']!r}") from None
        iip3.setdefault(match.group(1), {})[spacing_mhz] = value
    if not iip3:
        raise ResultsError(f"{path} holds no {TWO_TONE_ROW} values")
    return iip3


def read_settled(path):
    """IIP3 and compression of the settled single-tone record, by figure and
    corner."""
    settled = {}
    for record in read_records(path):
        for name, row in SETTLED_ROWS.items():
            if record["row"] != row:
                continue
            corner = record["where"].strip()
            try:
                value = float(record["value"])
            except ValueError:
                raise ResultsError(f"{path}: {row} at {corner} is {record['value']!r}") from None
            if corner not in CORNERS:
                raise ResultsError(f"{path}: {row} at {corner!r}, not a corner")
            settled.setdefault(name, {})[corner] = value
    if not settled:
        raise NoValues(f"{path} holds no settled single-tone values")
    return settled


def settled_or_none(path):
    """The settled record's values, or None where its run left none. The
    record of a failed run is committed as well, and the model table then
    leaves the settled rows out, with a note."""
    try:
        return read_settled(path)
    except NoValues as error:
        print(f"results.py: {error}, so the model table leaves out its rows", file=sys.stderr)
        return None


def model_table(records, two_tone=None, settled=None):
    """The model's figures by corner, with the two-tone record, and with the
    settled record's rows where settled is given."""
    two_tone = two_tone or {}
    lines = ["| Figure | Unit | From | " + " | ".join(CORNERS) + " |",
             "|---|---|---|" + "---|" * len(CORNERS)]
    for name, about, unit, source in MODEL_ROWS:
        if name in SETTLED_ROWS and settled is None:
            continue
        cells = []
        for corner in CORNERS:
            if name == "two_tone":
                spacings = two_tone.get(corner, {})
                for value in spacings.values():
                    if not math.isfinite(value):
                        raise ResultsError(f"two-tone IIP3 at {corner} is not finite")
                cells.append(" / ".join(f"{spacings[key]:.4g}" for key in sorted(spacings)))
                continue
            mark = ""
            if name in SETTLED_ROWS:
                value = settled.get(name, {}).get(corner)
            else:
                figures = records.get(corner, {}).get("figures", {})
                value = figures.get(name)
                if value is None and name == "pair_p1db_dbm" and "pair_p1db_above_dbm" in figures:
                    cells.append(f"above {figures['pair_p1db_above_dbm']:.4g}")
                    continue
            if value is not None and not math.isfinite(value):
                raise ResultsError(f"{name} at {corner} is not finite")
            cells.append("" if value is None else f"{value:.4g}{mark}")
        lines.append(f"| {about} | {unit} | {source} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def replace_between(text, block, begin=BEGIN, end=END):
    if begin not in text or end not in text:
        raise ResultsError(f"{README} lacks the marker lines {begin}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{begin}\n{block}\n{end}{tail}"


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
        models = model_table(read_model_records(argv[1]), read_two_tone(TWO_TONE),
                             settled_or_none(SETTLED))
        with open(README) as handle:
            text = handle.read()
        text = replace_between(text, block)
        text = replace_between(text, models, MODEL_BEGIN, MODEL_END)
        with open(README, "w") as handle:
            handle.write(text)
    except (ResultsError, OSError, tomllib.TOMLDecodeError, json.JSONDecodeError) as error:
        print(f"results.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
