"""Gain-step section of the datasheet: every code over the corners of the sign-off run."""

import re
from typing import NamedTuple

from flow.datasheet_io import DatasheetError, figure_text, folder_name, markdown_table, measure

CODES = range(4)
STEP_FIGURES = ["zt_{code}_db", "in_{code}_pa", "power_{code}_mw"]


class CodeColumn(NamedTuple):
    heading: str
    worst: str          # least, greatest, range, or tt and greatest
    rows: tuple = ()    # the row of code 0 (None where the second row has code 0 too) and that of codes 1 to 3
    step: str = ""      # or a figure of the step testbench at each corner, by code
    source: str = ""    # how a figure worked out from the step testbench's is made
    codes: range = CODES


BANDWIDTH = CodeColumn("bandwidth (MHz)", "least", ("bandwidth", "bandwidth_codes"))

# columns of the gain-step table; next_step and next_error are worked out in step_runs
CODE_COLUMNS = [
    CodeColumn("Zt at 1 MHz (dBohm)", "range", step="zt_{code}_db"),
    CodeColumn("step to the next code (dB)", "range", step="next_step_{code}", codes=range(3),
               source="`zt_N_db` minus `zt_N+1_db`"),
    CodeColumn("step error (dB)", "greatest", step="next_error_{code}", codes=range(3),
               source="that step against 6 dB"),
    BANDWIDTH,
    CodeColumn("Zin at 20 MHz (ohm)", "greatest", ("input_impedance", "input_impedance_codes")),
    CodeColumn("differential phase margin (deg)", "least", ("phase_margin", "phase_margin_codes")),
    CodeColumn("common-mode phase margin (deg)", "least", ("cm_phase_margin", "cm_phase_margin_codes")),
    CodeColumn("HD3 at full scale (dBc)", "greatest", (None, "fullscale_hd3")),
    CodeColumn("input noise at 1 MHz (pA/rtHz)", "greatest", step="in_{code}_pa"),
    CodeColumn("power (mW)", "tt and greatest", step="power_{code}_mw"),
]


def step_runs(sheet):
    """The step testbench's figures at each corner, from its post log, with each code's step to the next."""
    names = [name.format(code=code) for code in CODES for name in STEP_FIGURES]
    runs = {}
    for corner in sheet.corner_names:
        path = sheet.spec / "step" / folder_name(corner) / "post.log"
        figures = dict(zip(names, measure.read_values(path, names)))
        steps, error = measure.gain_steps([figures[f"zt_{code}_db"] for code in CODES])
        sheet.agrees(path, "a step error", error, "gain_step", corner)
        for code, step in enumerate(steps):
            figures[f"next_step_{code}"] = step
            figures[f"next_error_{code}"] = abs(step - measure.STEP_DB)
        runs[corner] = figures
    return runs


def code_place(sheet, rows, corner, code):
    """The row and values.csv place of a figure at a corner and gain code.

    signoff names the places of a row's codes 'tt code=1', and signoff sim --at names them 'tt code=1.0'.
    """
    first, rest = rows
    if code == 0 and first:
        return first, corner
    for where in sheet.values.get(rest, {}):
        found = re.fullmatch(rf"{re.escape(corner)} code=(\d+)(\.0)?", where)
        if found and int(found[1]) == code:
            return rest, where
    raise DatasheetError(f"{sheet.spec / 'values.csv'}: no value of row {rest} at {corner} code={code}")


def code_figures(sheet, column, code, runs):
    """A column's figure at a gain code at every corner, as (value, corner)."""
    if column.step:
        return [(runs[corner][column.step.format(code=code)], corner) for corner in sheet.corner_names]
    return [(sheet.figure(*code_place(sheet, column.rows, corner, code)), corner) for corner in sheet.corner_names]


def worst_cell(sheet, figures, worst):
    if worst == "range":
        (low, low_corner), (high, high_corner) = min(figures), max(figures)
        return f"{figure_text(low)} ({low_corner}) to {figure_text(high)} ({high_corner})"
    if worst == "tt and greatest":
        typical = [value for value, corner in figures if corner == "tt"]
        if not typical:
            raise DatasheetError(f"{sheet.config_path}: no corner tt")
        return f"{figure_text(typical[0])} at tt, {worst_cell(sheet, figures, 'greatest')}"
    value, corner = (min if worst == "least" else max)(figures)
    return f"{figure_text(value)} ({corner})"


def code_runs(sheet, corner):
    """The ac run folder of every gain code at a corner, each with the bandwidth row and place it gave."""
    found = []
    for code in CODES:
        row, where = code_place(sheet, BANDWIDTH.rows, corner, code)
        found.append((code, sheet.spec / "ac" / folder_name(where), row, where))
    return found


def least_bandwidth(sheet):
    """The corner of the least bandwidth at any gain code."""
    return min(figure for code in CODES for figure in code_figures(sheet, BANDWIDTH, code, {}))[1]


def code_source(sheet, column):
    """Where a column of the gain-step table comes from at code 0 and at codes 1 to 3, and its netlist."""
    if column.step:
        text = "step testbench, " + (column.source or f"`{column.step.format(code='N')}`")
        return [text, text, sheet.netlist(sheet.row("gain_step"))]
    first, rest = column.rows
    names = [first or rest, rest]
    bench = sheet.row(rest)["figure"].split(".")[0]
    netlists = [sheet.netlist(sheet.row(name)) for name in names]
    netlist = netlists[0] if netlists[0] == netlists[1] else f"{netlists[0]} at code 0, {netlists[1]} after"
    return [f"row `{name}`, {bench} testbench" for name in names] + [netlist]


def section(sheet):
    runs = step_runs(sheet)
    rows = []
    for code in CODES:
        cells = [str(code)]
        for column in CODE_COLUMNS:
            if code in column.codes:
                cells.append(worst_cell(sheet, code_figures(sheet, column, code, runs), column.worst))
            else:
                cells.append("none")
        rows.append(cells)
    headings = [f"{column.heading}, {column.worst}" for column in CODE_COLUMNS]
    sources = [[column.heading] + code_source(sheet, column) for column in CODE_COLUMNS]
    return "\n\n".join([
        "Two static CMOS inputs, `att0` and `att1`, set the gain code, 2 att1 + att0. Code n turns the first n "
        "switched legs of each feedback network on beside Rf, which lowers the transimpedance by 6n dB, from "
        "66 dBohm at code 0 to 48 dBohm at code 3. The legs hold one, two and four unit slices, each a "
        "939 ohm resistor with 1 pF across it and a pfet_01v8_lvt switch at the virtual ground, and Rf "
        "carries no switch, so the steps take up the switches' spread (the largest step error is in the "
        "table). At code 3 the decoder also switches in a second set of stage-2 current sources "
        "(`tical_sink`), so that stage 2 can sink the current of the 125 ohm feedback at full scale, and the "
        "supply power rises there. At codes 2 and 3 the leg-2 enable also switches 0.8 pF more Miller "
        "capacitance into each side of the op-amp, because the legs raise the loop's feedback factor at "
        "crossover by about half. The specification's noise and power limits are judged at code 0. At codes "
        "2 and 3 the input noise is over 12 pA/rtHz, because the feedback resistance's own noise current "
        "grows as the resistance falls, and code 3 takes more than 9 mW for its class-A sinks.",
        "The table gives each code over the corners of the sign-off run, each worst with its corner. The "
        "transimpedance and the step to the next code are given as their range.",
        markdown_table(["code"] + headings, rows),
        "The step testbench runs every code one after the other in one simulation at each corner, so that "
        "the steps share every device. Its figures are not rows of the specification, so they are read from "
        "the post log of each corner's run (`spec/step/CORNER/post.log` in the run folder), and the largest "
        "step error worked out from them must agree with row `gain_step`. Its power is the quiescent power at "
        "the operating point, where row `power` takes it from a transient, so the two differ a little at "
        "code 0. Rows named below are judged with their limits in the table of electrical characteristics.",
        markdown_table(["figure", "code 0", "codes 1 to 3", "netlist"], sources),
    ])
