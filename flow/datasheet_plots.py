"""Plots of the datasheet, each drawn from the run folders of a Datasheet."""

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from flow import datasheet_gain_step as gain_step  # noqa: E402
from flow.datasheet_io import DatasheetError, measure, number_in, read_csv, read_numbers  # noqa: E402

COMPARE_COLUMNS = ["frequency_hz", "transistor_db", "model_db"]
RECORD_COLUMNS = ["corner", "blocker_ua", "level_db", "im3_dbc"]
# plots of about 640 x 400 px
FIGURE_SIZE = (6.4, 4.0)
DPI = 100
STARTUP_SHOWN = 0.4e-6
AGREEMENT_BAND = (100e3, 20e6)
# the receiver's gates over the last LO periods of the rx testbench, with its on-time and overlap levels
RX_PHASES = 4
RX_LO_FREQUENCY = 2.4e9
RX_SHOWN_PERIODS = 2
RX_GATE_CORNERS = ("tt", "ss_cold")
RX_ON_ABOVE_VCM = 0.6
RX_OVERLAP_ABOVE_VCM = 0.5
RX_OXIDE_LIMIT = 1.98


def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=FIGURE_SIZE, dpi=DPI, **options)


def save(figure, path, *gridded):
    for axes in gridded:
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    # no software tag, so that a rerun on the same data writes the same bytes
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def loop_phase(gain):
    """Unwrapped phase in degrees, started within (-270, 90] as measure.phase_margin reads it."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return phase - 360 * np.floor((phase[0] + 270) / 360)


def ac(sheet, path):
    figure, (left, right) = new_figure(1, 2)
    for corner in sheet.corner_names:
        data = sheet.spec / "ac" / corner / "ac.dat"
        freq, output, across, sense_p, sense_n = measure.read_table(
            data, ["frequency", "v(outp,outn)", "v(inp,inn)", "vsense_p#branch", "vsense_n#branch"])
        zin = across / ((sense_p - sense_n) / 2)
        sheet.agrees(data, "Zt at 1 MHz", measure.db(measure.at_frequency(freq, output, 1e6)), "transimpedance", corner)
        sheet.agrees(data, "Zin at 20 MHz", abs(measure.at_frequency(freq, zin, 20e6)), "input_impedance", corner)
        left.semilogx(freq, 20 * np.log10(np.abs(output)), color=sheet.colors[corner], label=corner)
        right.loglog(freq, np.abs(zin), color=sheet.colors[corner], label=corner)
    limit_lines(sheet, left, "transimpedance", horizontal=True)
    limit_lines(sheet, right, "input_impedance", horizontal=True)
    left.axvline(10e6, color="gray", linestyle=":", linewidth=0.8)
    right.axvline(20e6, color="gray", linestyle=":", linewidth=0.8)
    left.set(xlabel="frequency (Hz)", ylabel="transimpedance (dBohm)", title="Zt")
    right.set(xlabel="frequency (Hz)", ylabel="input impedance (ohm)", title="Zin")
    left.legend(fontsize=7)
    save(figure, path, left, right)


def codes(sheet, path):
    least = gain_step.least_bandwidth(sheet)
    corners = ["tt"] if least == "tt" else ["tt", least]
    figure, axes = new_figure()
    for style, corner in zip(("-", "--"), corners):
        for code, folder, row, where in gain_step.code_runs(sheet, corner):
            data = folder / "ac.dat"
            freq, output = measure.read_table(data, ["frequency", "v(outp,outn)"])
            sheet.agrees(data, "a bandwidth", measure.bandwidth(freq, output) / 1e6, row, where)
            axes.semilogx(freq, 20 * np.log10(np.abs(output)), color=f"C{code}", linestyle=style,
                          label=f"code {code}, {corner}")
    axes.axvline(10e6, color="gray", linestyle=":", linewidth=0.8)
    axes.set(xlabel="frequency (Hz)", ylabel="transimpedance (dBohm)",
             title=" (solid) and ".join(corners) + (" (dashed)" if len(corners) > 1 else ""))
    axes.legend(fontsize=6, ncol=2)
    save(figure, path, axes)


def limit_lines(sheet, axes, name, horizontal):
    row = sheet.by_name.get(name)
    if row is None:
        return
    for key in ("min", "max"):
        if key in row:
            (axes.axhline if horizontal else axes.axvline)(row[key], color="gray", linestyle="--", linewidth=0.8)


def noise(sheet, path):
    figure, axes = new_figure()
    for corner in sheet.corner_names:
        data = sheet.spec / "noise" / corner / "noise.dat"
        freq, current = measure.read_table(data, ["frequency", "inoise_spectrum"])
        sheet.agrees(data, "noise at 1 MHz", abs(measure.at_frequency(freq, current, 1e6)) * 1e12, "noise", corner)
        axes.semilogx(freq, np.abs(current) * 1e12, color=sheet.colors[corner], label=corner)
    limit_lines(sheet, axes, "noise", horizontal=True)
    axes.axvline(1e6, color="gray", linestyle=":", linewidth=0.8)
    axes.set(xlabel="frequency (Hz)", ylabel="input noise current (pA/rtHz)",
             title="input-referred noise from .noise, Rg not in it")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7)
    save(figure, path, axes)


def loop_gains(folder):
    freq, drive, load = measure.read_table(folder / "dm_voltage.dat", ["frequency", "v(outp_amp,outn_amp)", "v(outp,outn)"])
    freq_i, probe_p, probe_n = measure.read_table(folder / "dm_current.dat",
                                                  ["frequency", "vprobe_p#branch", "vprobe_n#branch"])
    measure.same_sweep(folder / "dm_current.dat", freq, freq_i)
    freq_c, cmo, cmc = measure.read_table(folder / "cm_voltage.dat", ["frequency", "v(cmo)", "v(cmc)"])
    freq_ci, probe_cm = measure.read_table(folder / "cm_current.dat", ["frequency", "vprobe_cm#branch"])
    measure.same_sweep(folder / "cm_current.dat", freq_c, freq_ci)
    return ((freq, measure.tian_loop_gain(drive, load, (probe_p - probe_n) / 2)),
            (freq_c, measure.tian_loop_gain(cmo, cmc, probe_cm)))


def loop(sheet, path):
    figure, axes = new_figure(2, 2, sharex=True)
    for corner in sheet.corner_names:
        folder = sheet.spec / "loop" / corner
        for column, ((freq, gain), row) in enumerate(zip(loop_gains(folder), ("phase_margin", "cm_phase_margin"))):
            margin = measure.phase_margin(freq, gain)
            sheet.agrees(folder, f"a {row.replace('_', ' ')}", margin, row, corner)
            color = sheet.colors[corner]
            axes[0][column].semilogx(freq, 20 * np.log10(np.abs(gain)), color=color,
                                     label=f"{corner}, {margin:.1f} deg")
            axes[1][column].semilogx(freq, loop_phase(gain), color=color)
    for column, title in enumerate(("differential loop", "common-mode loop")):
        axes[0][column].set(title=title, ylabel="loop gain (dB)")
        axes[0][column].axhline(0, color="gray", linewidth=0.8)
        axes[0][column].legend(fontsize=6, title="phase margin", title_fontsize=6)
        axes[1][column].set(xlabel="frequency (Hz)", ylabel="phase (deg)")
        axes[1][column].axhline(-180, color="gray", linewidth=0.8)
    save(figure, path, *axes.flat)


def startup(sheet, path):
    figure, (left, right) = new_figure(1, 2)
    names = ["time", "v(outp)", "v(outn)", "v(vcm)", "v(supply)"]
    for corner in sheet.corner_names:
        folder = sheet.spec / "startup" / corner
        ramp_end, = measure.read_values(folder / "ramp.txt", ["ramp_end"])
        time, outp, outn, vcm, supply = measure.read_table(folder / "startup.dat", names)
        common_mode, differential = (outp + outn) / 2, outp - outn
        settle = measure.settle_time(time, common_mode, differential, vcm, ramp_end)
        sheet.agrees(folder / "startup.dat", "a settling time", settle * 1e6, "startup", corner)
        shown = time <= ramp_end + STARTUP_SHOWN
        if corner == "tt":
            left.plot(time[shown] * 1e6, supply[shown], label="supply", linewidth=1)
            left.plot(time[shown] * 1e6, vcm[shown], label="vcm", color="black", linestyle="--", linewidth=0.8)
            left.plot(time[shown] * 1e6, outp[shown], label="outp", linewidth=1)
            left.plot(time[shown] * 1e6, outn[shown], label="outn", linewidth=1, linestyle=":")
        error = np.maximum(np.abs(common_mode - vcm), np.abs(differential))
        right.semilogy(time[shown] * 1e6, error[shown] * 1e3, color=sheet.colors[corner],
                       label=f"{corner}, {settle * 1e6:.2f} us", linewidth=1)
    if not left.lines:
        raise DatasheetError(f"{sheet.spec / 'startup'}: no tt run to show")
    right.axhline(10, color="gray", linestyle="--", linewidth=0.8)
    right.set_ylim(0.1, 3000)
    for axes in (left, right):
        axes.axvline(ramp_end * 1e6, color="gray", linestyle=":", linewidth=0.8)
    left.set(xlabel="time (us)", ylabel="voltage (V)", title="tt, from all nodes at 0 V")
    right.set(xlabel="time (us)", ylabel="output error (mV)", title="settling after the ramp")
    left.legend(fontsize=7)
    right.legend(fontsize=6)
    save(figure, path, left, right)


def model(sheet, path):
    figure, (left, right) = new_figure(1, 2)
    for corner in sheet.corner_names:
        data = sheet.spec / "model" / corner / "zt_compare.csv"
        freq, transistor, model = read_numbers(data, COMPARE_COLUMNS)
        color = sheet.colors[corner]
        left.semilogx(freq, transistor, color=color, label=corner)
        left.semilogx(freq, model, color=color, linestyle="--")
        band = (freq >= AGREEMENT_BAND[0]) & (freq <= AGREEMENT_BAND[1])
        if not band.any():
            raise DatasheetError(f"{data}: no frequency from 100 kHz to 20 MHz")
        right.semilogx(freq[band], model[band] - transistor[band], color=color, label=corner)
    row = sheet.by_name.get("model_agreement")
    if row and "max" in row:
        for sign in (1, -1):
            right.axhline(sign * row["max"], color="gray", linestyle="--", linewidth=0.8)
    left.set(xlabel="frequency (Hz)", ylabel="transimpedance (dBohm)", title="transistors (solid), model (dashed)")
    right.set(xlabel="frequency (Hz)", ylabel="model - transistors (dB)", title="error, 100 kHz to 20 MHz")
    left.legend(fontsize=7)
    save(figure, path, left, right)


def im3_record(sheet, path):
    rows = read_csv(sheet.record_path, RECORD_COLUMNS)
    series = {}
    for index, row in enumerate(rows, 1):
        if not row["corner"]:
            raise DatasheetError(f"{sheet.record_path}: row {index} names no corner")
        point = [number_in(sheet.record_path, row[name], f"{name} in row {index}")
                 for name in ("blocker_ua", "im3_dbc")]
        series.setdefault(row["corner"], []).append(point)
    figure, axes = new_figure()
    for index, (corner, points) in enumerate(series.items()):
        points = np.array(sorted(points))
        axes.semilogx(points[:, 0], points[:, 1], marker="o", markersize=3,
                      color=sheet.colors.get(corner, f"C{len(sheet.colors) + index}"), label=corner)
    blockers = sorted({point[0] for points in series.values() for point in points})
    axes.set_xticks(blockers, [f"{blocker:g}" for blocker in blockers])
    axes.minorticks_off()
    limit_lines(sheet, axes, "im3", horizontal=True)
    axes.set(xlabel="each blocker (uA), at 20 and 39 MHz", ylabel="IM3 at 1 MHz (dBc)",
             title="two-tone record, model")
    axes.legend(fontsize=7)
    save(figure, path, axes)


def rx_gates(sheet, path):
    figure, axes = new_figure(1, 2, sharey=True)
    names = ["time"] + [f"v(xrx.g{phase})" for phase in range(RX_PHASES)] + ["v(vcm_bench)"]
    for panel, corner in zip(axes, RX_GATE_CORNERS):
        data = sheet.spec / "rx" / corner / "rx.dat"
        time, *gates, vcm = measure.read_table(data, names)
        shown = time >= time[-1] - RX_SHOWN_PERIODS / RX_LO_FREQUENCY
        if shown.sum() < 10:
            raise DatasheetError(f"{data}: too few points in the last {RX_SHOWN_PERIODS} LO periods")
        start = time[shown][0]
        for phase, gate in enumerate(gates):
            panel.plot((time[shown] - start) * 1e12, gate[shown], linewidth=1, label=f"g{phase}")
        level = float(np.mean(vcm[shown]))
        panel.axhline(level + RX_ON_ABOVE_VCM, color="gray", linestyle="--", linewidth=0.8)
        panel.axhline(level + RX_OVERLAP_ABOVE_VCM, color="gray", linestyle=":", linewidth=0.8)
        panel.set(xlabel="time (ps)", title=corner)
    axes[0].set(ylabel="switch gate (V)")
    axes[0].legend(fontsize=7, loc="upper right")
    save(figure, path, *axes)


def rx_powerup(sheet, path):
    data = sheet.spec / "rx_startup" / "tt" / "rx_startup.dat"
    nodes = [f"v(xrx.{node})" for node in ("ip", "in", "qp", "qn")]
    names = ["time"] + [f"v(xrx.g{phase})" for phase in range(RX_PHASES)] + ["v(xrx.vlo)"] + nodes
    time, *columns = measure.read_table(data, names)
    gates, vlo, common_mode = columns[:RX_PHASES], columns[RX_PHASES], np.mean(columns[RX_PHASES + 1:], axis=0)
    figure, axes = new_figure()
    for phase, gate in enumerate(gates):
        axes.plot(time * 1e9, gate, linewidth=0.3, alpha=0.6, color=f"C{phase}", label=f"g{phase}")
    axes.plot(time * 1e9, vlo, color="black", linewidth=1.2, label="vlo")
    axes.plot(time * 1e9, common_mode, color="C4", linewidth=1.5, label="mixer nodes' average")
    axes.plot(time * 1e9, common_mode + RX_OXIDE_LIMIT, color="gray", linestyle="--", linewidth=0.8)
    axes.set(xlabel="time (ns)", ylabel="voltage (V)", title="power-up at tt, LO running")
    axes.legend(fontsize=7, loc="lower right")
    save(figure, path, axes)
