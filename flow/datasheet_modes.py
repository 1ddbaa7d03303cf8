"""Modes section of the datasheet: off, wake-up and power-up, with the receiver's sequence record."""

from flow.datasheet_io import (DatasheetError, figure_text, markdown_table, number_in, read_csv, record_status,
                               row_table)

MODE_ROWS = ("off_current", "off_current_corners", "wakeup", "rx_off_current", "rx_off_current_printed",
             "rx_startup_oxide", "rx_startup_ready", "rx_bias_pm", "rx_guard_pm", "rx_guard_ratio")
SEQUENCE_COLUMNS = ["corner", "run", "phase", "oxide_v", "wake_us", "oxide_limit_v", "wake_limit_us", "status"]
PHASES = {"powerup": "power-up from 0 V, en high", "en_low": "after en falls", "en_high": "after en rises",
          "start": "off, from the operating point with en low"}


def section(sheet):
    rows = [sheet.by_name[name] for name in MODE_ROWS if name in sheet.by_name]
    if not rows:
        raise DatasheetError(f"{sheet.config_path}: no row of the modes ({', '.join(MODE_ROWS)})")
    return "\n\n".join([
        "Pin `en` (static CMOS at vdd, high = on) turns TICAL and the receiver off between packets while the "
        "radio's LO divider keeps running. With en low the bias block pulls every bias node to its off rail "
        "and takes the reference current to vss through a switch of its own, two small pull-ups hold the "
        "outputs and, through Rf, the inputs at vdd, each LO driver's first stage holds its coupling "
        "capacitor's driven plate low, and `tical_lobias` holds vlo, and so the switch gates, at vcm, "
        "vdd - vcm below the mixer nodes. When en rises the block wakes as it starts from a supply ramp, and "
        "the gates restart from vcm while the channel comes down from vdd. `tical_lobias` keeps vlo at or "
        "below 1.294 times the sensed average of the four mixer nodes, so that the gates' swing follows a "
        "channel that is still low; at power-up with the LO running from the start the TIAs' common mode "
        "leads vlo, and the switches' oxide stays within its limit with the receiver's pins driven and loaded "
        "as its pin table gives them.",
        row_table(sheet, rows),
        sheet.attempt(lambda: sequence_record(sheet)),
    ])


def sequence_record(sheet):
    path = sheet.sequence_path
    rows, worst = [], []
    for number, entry in enumerate(read_csv(path, SEQUENCE_COLUMNS), 1):
        if not entry["corner"] or not entry["run"]:
            raise DatasheetError(f"{path}: row {number} names no corner or run")
        status = record_status(path, entry, number, ("pass", "fail"))
        if status.startswith("failed:"):
            rows.append([entry["corner"], entry["run"], "", "", "", status])
            continue
        if entry["phase"] not in PHASES:
            raise DatasheetError(f"{path}: row {number} names phase '{entry['phase']}', not one of {', '.join(PHASES)}")
        oxide = number_in(path, entry["oxide_v"], f"the oxide of row {number}")
        wake = number_in(path, entry["wake_us"], f"the wake-up time of row {number}") if entry["wake_us"] else None
        worst.append((oxide, entry["corner"], PHASES[entry["phase"]]))
        rows.append([entry["corner"], entry["run"].removeprefix("rx_sequence_").replace("_", " "),
                     PHASES[entry["phase"]], figure_text(oxide), "" if wake is None else figure_text(wake), status])
    if worst:
        oxide, corner, phase = max(worst)
        summary = f"The largest oxide voltage is {figure_text(oxide)} V, at {corner} ({phase})."
    else:
        summary = "No run of the record gave a figure."
    return "\n\n".join([
        "### Sequence record\n\n"
        "`make rx-record` runs the whole sequence with the LO running throughout, outside CI: power-up from "
        "0 V with en high, en low and en high again, and the en cycle from the operating point with en low, "
        "so that every node starts at its off level. The record gives the largest gate-to-source or "
        "gate-to-drain voltage of the eight switches over each phase, against 1.98 V, and the time from en's "
        "rise until both channels' outputs settle as in the start-up row, against 1 us. "
        f"{summary} The record is `{sheet.shown(path)}`.",
        markdown_table(["corner", "run", "phase", "oxide (V)", "wake-up (us)", "status"], rows),
    ])
