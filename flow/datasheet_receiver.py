"""Receiver section of the datasheet: tical_rx's design, pins and rows, and the records of make rx-record."""

import re

from flow import datasheet_modes as modes
from flow.datasheet_io import (DatasheetError, figure_text, markdown_table, measure, number_in, read_csv,
                               record_status, row_table, rx_record, word_list)

RX_PINS = {
    "rfp": ("input", "positive RF current input, from the low-noise transconductor through its coupling capacitor; "
                     "in the oxide rows the transconductor is 1 kohm and 0.3 pF a side to ground through 10 pF"),
    "rfn": ("input", "negative RF current input"),
    "lo0": ("input", "LO phase at 0 degrees, a rail-to-rail 25% pulse at 2.4 GHz from the radio's divider; in the "
                     "oxide rows each lo pin is driven through 100 ohm with 50 ps edges from 20 to 80%, referred to "
                     "the board's ground"),
    "lo1": ("input", "LO phase at 90 degrees, driven as lo0"),
    "lo2": ("input", "LO phase at 180 degrees, driven as lo0"),
    "lo3": ("input", "LO phase at 270 degrees, driven as lo0"),
    "att0": ("input", "gain code of both channels, low bit, as on tical"),
    "att1": ("input", "gain code of both channels, high bit, as on tical"),
    "en": ("input", "enable of both channels, tical_lobias and the four LO drivers, static CMOS, high = on"),
    "vcm": ("input", "output common-mode reference of both channels, from which tical_lobias also sets vlo"),
    "iref_i": ("input", "bias reference current of the I channel, sunk by the pin"),
    "iref_q": ("input", "bias reference current of the Q channel, sunk by the pin"),
    "iref_lo": ("input", "reference current of the LO gate bias (tical_lobias), sunk by the pin"),
    "outip": ("output", "I channel, positive output"),
    "outin": ("output", "I channel, negative output"),
    "outqp": ("output", "Q channel, positive output"),
    "outqn": ("output", "Q channel, negative output"),
    "vdd": ("supply", "supply of the two channels and of tical_lobias"),
    "vss": ("supply", "ground of the two channels, the mixer and tical_lobias"),
    "vdd_lo": ("supply", "supply of the four LO drivers, on pins of its own"),
    "vss_lo": ("supply", "ground of the four LO drivers, on pins of its own; in the oxide rows it meets vss only "
                         "through the package"),
}
SWITCH_MODEL = "sky130_fd_pr__nfet_01v8_lvt"

# columns of the records of make rx-record, as benches/rx_record.py writes them
BLOCKER_COLUMNS = ["corner", "im3_i_dbc", "im3_q_dbc", "im3_dbc", "product_i_uv", "wanted_i_mv", "limit_dbc", "status"]
IMAGE_COLUMNS = ["sample", "iq_gain_db", "iq_phase_deg", "irr_db", "iq_gain_20_db", "iq_phase_20_deg", "irr_20_db",
                 "status"]
FULLSCALE_COLUMNS = ["corner", "code", "row", "rf_ua", "out_peak_v", "hd3_dbc", "found_by", "status"]
FULLSCALE_KINDS = {"level": ("",), "at_0.4V": ("pass", "fail"), "at_-40dBc": ("printed",)}
# the records keep four decimals
RECORD_AGREEMENT = 2e-4


def section(sheet):
    rows = [row for row in sheet.rows if row["name"].startswith("rx_") and row["name"] not in modes.MODE_ROWS]
    if not rows:
        raise DatasheetError(f"{sheet.config_path}: no row whose name starts with rx_")
    return "\n\n".join([
        sheet.attempt(lambda: design(sheet)),
        sheet.attempt(lambda: pins(sheet)),
        "The receiver's rows are judged in the sign-off run with the rest, at gain code 0, and are described "
        "in the table of electrical characteristics.",
        row_table(sheet, rows),
        "The blocker, image and full-scale figures need microsecond windows or mismatch samples, which take "
        "too long for the sign-off run. `make rx-record` simulates them outside CI with transistor-level TIAs "
        "and the extracted core, judges them against the limits below and writes the three records. A figure "
        "that the record had to extrapolate beyond its two levels, or a run that failed, is marked in the "
        "tables.",
        sheet.attempt(lambda: blockers_record(sheet)),
        sheet.attempt(lambda: image_record(sheet)),
        sheet.attempt(lambda: fullscale_record(sheet)),
    ])


def netlists(sheet):
    mixer = sheet.rx_top.with_name("tical_mixer.spice")
    cells, _ = measure.read_netlists([sheet.rx_top, mixer])
    for name, path in (("tical_rx", sheet.rx_top), ("tical_mixer", mixer)):
        if name not in cells:
            raise DatasheetError(f"{path}: no subcircuit {name}")
    return cells, mixer


def design(sheet):
    cells, mixer = netlists(sheet)
    switches = [parameters for _, _, cell, parameters in cells["tical_mixer"][1] if cell == SWITCH_MODEL]
    sizes = {tuple(dict(re.findall(r"(\w+)=(\S+)", parameters)).get(key) for key in ("w", "l"))
             for parameters in switches}
    if len(sizes) != 1 or None in min(sizes):
        raise DatasheetError(f"{mixer}: the {SWITCH_MODEL} switches of tical_mixer do not share one W and L")
    width, length = sizes.pop()
    return (
        "The receiver baseband, `tical_rx`, puts a quadrature passive mixer with 25% LO phases in front of two "
        "TICAL channels, I and Q. The RF current of the low-noise transconductor enters `rfp` and `rfn`, and "
        f"the {len(switches)} nfet_01v8_lvt switches of `tical_mixer` ({width}/{length} um) steer it in turn to "
        "the I and Q channels' inputs. Phase k (pins `lo0` to `lo3`, 0 to 270 degrees at 2.4 GHz) joins rfp "
        "to ip, qp, in and qn in turn and rfn to the opposite input of the same channel. Each of the four "
        "baseband nodes carries a 5 pF MIM capacitor, which shunts the LO harmonics of the switched current "
        "and is the mixer source's capacitance that each TIA input sees.\n\n"
        "The switches sit at the TIAs' input common mode of 0.9 V, where a gate driven only to vdd would leave "
        "them near threshold. Their gates are therefore AC-coupled. Each phase's driver, `tical_lo`, is a NAND "
        "of its lo pin and en followed by an inverter, on its own supply (`vdd_lo`, `vss_lo`), that drives the "
        "gate through a coupling capacitor Cc of 0.45 pF, and a resistor Rb of about 18 kohm holds the gate's "
        "average at vlo. `tical_lobias` sets vlo to 1.222 vcm, about vcm + 0.2 V, with an error amplifier and a "
        "divider read from its sense pin at the far end of the Rb lines, so that an on switch sees about 1.2 to "
        "1.5 V from gate to source over the supply range. A guard amplifier holds vlo at or below 1.294 times "
        "the average of the four mixer nodes, so that the gates' swing follows the channel while the TIAs come "
        "up. The receiver runs at gain code 0 in sign-off."
    )


def pins(sheet):
    cells, _ = netlists(sheet)
    ports = cells["tical_rx"][0]
    unknown = [port for port in ports if port not in RX_PINS]
    if unknown:
        raise DatasheetError(f"{sheet.rx_top}: port {', '.join(unknown)} of tical_rx has no description in "
                             "flow.datasheet_receiver")
    rows = [[f"`{port}`", *RX_PINS[port]] for port in ports]
    return ("The receiver's pins are the ports of the `tical_rx` subcircuit.\n\n"
            + markdown_table(["pin", "direction", "description"], rows)
            + "\n\nThe switches' oxide figures hold with the lo pins, the transconductor at rfp and rfn, and "
            "vss_lo as this table gives them. With a transconductor that has no resistive path to ground, the "
            "oxide at the LO's start goes above 1.98 V at fs_hot, and further with a stiffer and faster LO drive "
            "of 50 ohm with 50 ps full-swing edges from vss_lo.")


def blockers_record(sheet):
    path = sheet.blockers_path
    limit = rx_record.IM3_LIMIT_DBC
    rows, measured = [], []
    for number, entry in enumerate(read_csv(path, BLOCKER_COLUMNS), 1):
        corner = entry["corner"]
        if not corner:
            raise DatasheetError(f"{path}: row {number} names no corner")
        if number_in(path, entry["limit_dbc"], f"the limit of row {number}") != limit:
            raise DatasheetError(f"{path}: row {number} was judged against {entry['limit_dbc']} dBc, where "
                                 f"benches/rx_record.py holds {limit} dBc")
        status = record_status(path, entry, number, ("pass", "fail"))
        if status.startswith("failed:"):
            rows.append([corner, "", "", "", status])
            continue
        i, q, wanted = (number_in(path, entry[name], f"{name} of row {number}")
                        for name in ("im3_i_dbc", "im3_q_dbc", "wanted_i_mv"))
        measured.append((max(i, q), corner))
        rows.append([corner, figure_text(i), figure_text(q), figure_text(wanted), status])
    if measured:
        worst, corner = max(measured)
        summary = (f"IM3 of the blockers is at worst {figure_text(worst)} dBc, at {corner}, against at most "
                   f"{limit} dBc.")
    else:
        summary = "No corner of the record gave a figure."
    return "\n\n".join([
        "### Blockers\n\n"
        "Two 200 uA RF blockers at LO + 20 and LO + 39 MHz put their third-order product at 1 MHz, which is "
        "compared with the output of a 200 uA wanted tone at LO + 3 MHz in the same run, in I and in Q. "
        f"{summary} The record is `{sheet.shown(path)}`.",
        markdown_table(["corner", "IM3 in I (dBc)", "IM3 in Q (dBc)", "wanted tone in I (mV peak)", "status"],
                       rows),
    ])


def image_record(sheet):
    path = sheet.image_path
    limit = rx_record.IRR_LIMIT_DB
    *samples, last = read_csv(path, IMAGE_COLUMNS)
    if last["sample"] != "worst" or not samples:
        raise DatasheetError(f"{path}: the last row is not the worst of the samples")
    rows, measured = [], []
    for number, entry in enumerate(samples, 1):
        sample = entry["sample"]
        if not sample.isdigit():
            raise DatasheetError(f"{path}: row {number} names sample '{sample}', where a number belongs")
        if entry["status"]:
            rows.append([sample] + [""] * (len(IMAGE_COLUMNS) - 2) + [record_status(path, entry, number, ())])
            continue
        figures = [number_in(path, entry[name], f"{name} of row {number}") for name in IMAGE_COLUMNS[1:7]]
        measured += [(figures[2], sample, 10), (figures[5], sample, 20)]
        rows.append([sample] + [figure_text(figure) for figure in figures] + [""])
    status = record_status(path, last, len(samples) + 1, ("pass", "fail"))
    if status.startswith("failed:"):
        summary = f"The record gives no worst figure ({status})."
    else:
        worst = number_in(path, last["irr_20_db"], "the worst image rejection")
        if not measured:
            raise DatasheetError(f"{path}: a worst image rejection of {worst} dB with no sample measured")
        least, sample, tone = min(measured)
        if abs(worst - least) > RECORD_AGREEMENT:
            raise DatasheetError(f"{path}: gives the worst image rejection as {worst} dB, where its samples' "
                                 f"least is {least} dB")
        summary = (f"The worst image rejection is {figure_text(worst)} dB, in sample {sample} at the {tone} MHz "
                   f"tone, against at least {limit} dB ({status}).")
    return "\n\n".join([
        "### Image rejection\n\n"
        f"The image rejection is worked out from the gain and phase of Q against I in {len(samples)} mismatch "
        "samples of the rx testbench at tt, with tones at LO + 10 and LO + 20 MHz. "
        f"{summary} The record is `{sheet.shown(path)}`.",
        markdown_table(["sample", "gain at 10 MHz (dB)", "phase at 10 MHz (deg)", "rejection at 10 MHz (dB)",
                        "gain at 20 MHz (dB)", "phase at 20 MHz (deg)", "rejection at 20 MHz (dB)", "failure"],
                       rows),
    ])


def fullscale_record(sheet):
    path = sheet.fullscale_path
    groups = {}
    for number, entry in enumerate(read_csv(path, FULLSCALE_COLUMNS), 1):
        kind, code = entry["row"], entry["code"]
        if not entry["corner"] or not code.isdigit():
            raise DatasheetError(f"{path}: row {number} names no corner or gain code")
        if kind not in FULLSCALE_KINDS:
            raise DatasheetError(f"{path}: row {number} is of kind '{kind}', not one of "
                                 f"{', '.join(FULLSCALE_KINDS)}")
        status = record_status(path, entry, number, FULLSCALE_KINDS[kind])
        if kind != "level" and not status.startswith("failed:"):
            if entry["found_by"] not in ("interpolated", "extrapolated"):
                raise DatasheetError(f"{path}: row {number} was found by '{entry['found_by']}'")
            for name in ("rf_ua", "hd3_dbc"):
                entry[name] = number_in(path, entry[name], f"{name} of row {number}")
        groups.setdefault((entry["corner"], int(code)), {})[kind] = entry

    def shown(entry, figure):
        if entry["status"].startswith("failed:"):
            return entry["status"]
        text = figure_text(entry[figure])
        return text + (" (extrapolated)" if entry["found_by"] == "extrapolated" else "")

    rows = []
    for (corner, code), found in groups.items():
        at_limit = found.get("at_-40dBc")
        if at_limit is None:
            raise DatasheetError(f"{path}: no at_-40dBc row of {corner} at code {code}")
        if code in rx_record.FULL_SCALE_CODES:
            at_full_scale = found.get("at_0.4V")
            if at_full_scale is None and not at_limit["status"].startswith("failed:"):
                raise DatasheetError(f"{path}: no at_0.4V row of {corner} at code {code}")
            hd3 = shown(at_full_scale or at_limit, "hd3_dbc")
            judged = at_full_scale["status"] if at_full_scale else ""
        else:
            hd3, judged = "not judged", ""
        rows.append([corner, str(code), hd3, judged, shown(at_limit, "rf_ua")])
    return "\n\n".join([
        "### Full scale\n\n"
        "One tone at LO + 3 MHz is run at two RF levels a code, 6 dB apart, at ss_hot and ss_cold, and its "
        "third harmonic at 9 MHz is read in I and Q, the worse of the two. At codes "
        f"{word_list(map(str, rx_record.FULL_SCALE_CODES))}, HD3 at {rx_record.FULL_SCALE_V:g} V peak "
        f"differential output must be at most {rx_record.HD3_LIMIT_DBC} dBc. At every code the RF current "
        f"that gives {rx_record.HD3_LIMIT_DBC} dBc is printed. Above code 1 the switches set that range, "
        "and the radio steps its transconductor down first. Both figures are interpolated linearly in dB "
        "between the two levels, or extrapolated beyond them where the table says so. The record is "
        f"`{sheet.shown(path)}`.",
        markdown_table(["corner", "code", f"HD3 at {rx_record.FULL_SCALE_V:g} V peak (dBc)", "status",
                        f"RF current at {rx_record.HD3_LIMIT_DBC} dBc (uA peak)"], rows),
    ])
