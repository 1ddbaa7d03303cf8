"""Readers and formatting helpers of the datasheet generator."""

import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402,F401
import rx_record  # noqa: E402,F401


class DatasheetError(Exception):
    pass


# reading

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: can't read it ({error.strerror})") from None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML ({error})") from None


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not valid JSON ({error})") from None


def read_csv(path, columns):
    """Rows of a CSV file as dicts, after any leading '#' lines, with exactly the columns given."""
    lines = read_text(path).split("\n")
    while lines and lines[0].startswith("#"):
        lines = lines[1:]
    rows = list(csv.reader(filter(str.strip, lines)))
    if not rows:
        raise DatasheetError(f"{path}: no header line")
    header = [word.strip() for word in rows[0]]
    if header[:len(columns)] != columns:
        raise DatasheetError(f"{path}: header is '{','.join(header)}', where '{','.join(columns)}' belongs")
    found = []
    for number, row in enumerate(rows[1:], 1):
        if len(row) != len(header):
            raise DatasheetError(f"{path}: row {number} has {len(row)} fields, the header {len(header)}")
        found.append(dict(zip(header, (word.strip() for word in row))))
    if not found:
        raise DatasheetError(f"{path}: no rows under the header")
    return found


def number_in(path, text, what):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}: {what} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {what} is {text}")
    return value


def read_numbers(path, columns):
    """Numeric columns of a CSV file, each as an array."""
    rows = read_csv(path, columns)
    if len(rows) < 2:
        raise DatasheetError(f"{path}: fewer than two rows of data")
    return [np.array([number_in(path, row[name], f"{name} in row {index}") for index, row in enumerate(rows, 1)])
            for name in columns]


def read_markdown_table(path, columns):
    """Rows of the first Markdown table in a file, as lists of cell texts."""
    lines = [line.strip() for line in read_text(path).split("\n") if line.strip().startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != columns:
        raise DatasheetError(f"{path}: table columns are {header}, where {columns} belong")
    rows = []
    for number, line in enumerate(lines[2:], 1):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(columns):
            raise DatasheetError(f"{path}: table row {number} has {len(cells)} cells, the header {len(columns)}")
        rows.append(cells)
    return rows


# formatting

def figure_text(value, digits=4):
    text = f"{value:.{digits}g}"
    return "0" if text in ("0", "-0") else text


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def folder_name(where):
    """The run folder of a values.csv place, e.g. 'tt sample 3' in tt_sample_3 and 'tt vdd=1.62' in tt_vdd_1.62."""
    return re.sub(r"[ =]", "_", where)


def cell_label(name):
    return name.removeprefix("tical_")


def word_list(words):
    """Words joined as in a sentence, e.g. 'bias, feedback and gain'."""
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def row_table(sheet, rows):
    """Rows of the sign-off run with their limit, typical and worst figures and netlist, from a Datasheet."""
    cells = []
    for row in rows:
        name = row["name"]
        entry = sheet.table[name]
        if entry["state"] == "not measured" or name not in sheet.values:
            cells.append([f"`{name}`", sheet.limit_text(row), "not measured", "not measured", entry["Unit"],
                          "not run"])
            continue
        # a row that fails here has already failed the characteristics table
        try:
            shown = sheet.shown_figures(row)
        except DatasheetError:
            cells.append([f"`{name}`", sheet.limit_text(row), "not available", "", entry["Unit"], ""])
            continue
        cells.append([f"`{name}`", sheet.limit_text(row), shown.typical, shown.worst, entry["Unit"],
                      shown.netlist])
    return markdown_table(["row", "limit", "typical", "worst", "unit", "netlist"], cells)


def record_status(path, entry, number, allowed):
    """A record row's status, which is one of allowed or a failure that the collector wrote."""
    status = entry["status"]
    if status.startswith("failed:") or status in allowed:
        return status
    raise DatasheetError(f"{path}: status '{status}' of row {number} is not understood")
